# presc and div benches: parent blocks included as written do not simulate

**What failed.** The decks first included spice/presc45.sp as written. ngspice read its `M...`
device lines as built-in MOSFETs, reported a model type mismatch for pmos_lvt/nmos_lvt (compiled
BSIM-CMG models) and ran nothing.

**Cause.** The compiled models need the `N` instance prefix. signoff gives it to the leaf cells in
$SIGNOFF_NETLIST, but a level above the leaf cells is `.include`d by the deck and keeps `M`.

**Fix.** The presc and div benches write a copy of each parent block (presc45, divider) into the run
folder with the same prefix the leaf netlist gets (`M1` becomes `NM1`) and include that copy.

**Run.** `signoff sim signoff/pll.toml presc --corner tt` (schematic).
