# lpf bench: the two retry starts of the settling run stalled at ss 0 C

**What failed.** The lpf bench's settling run starts from its operating point and has two retries
for a failed operating point (doc/notes/lpf-preset-edge-collapse.md): "opic" (the operating
point alone, its node voltages as .ic lines, then the transient with uic) and "uic" (vctrl and rc
at the VL tap, every other node at 0 V). Run by hand at ss 0 C on the deck as it was and on its
plain-deck form (benches/decks/lpf-settle.sp) with the same values, both retries stopped at a
200 ps largest step: "Timestep too small ... trouble with node vctrl", opic at 0.46 ns and uic at
410 ns. Neither retry is reached at any corner today (the operating-point start runs at tt, ss
and ff, 0 C and 105 C), so no figure came from them; but a retry that cannot finish would have
turned a failed operating point into a failed bench.

**Cause.** Not found. It is the step: at 50 ps both retries finish; gear integration at 200 ps
stalls the same way.

**Fix.** benches/lpf.sh runs both retries at a 50 ps largest step (the operating-point start stays
at 200 ps). At ss 0 C, by hand: opic gives settle_mv 1.3577 against 1.3553 from the operating
point; uic gives 1.0155, lower (its start is not the operating point; why the first steps read
lower from it was not looked into). vl/vm/vh_pct are the same from all three starts.

**Runs.** ngspice by hand in the run folder of `signoff sim signoff/pll.toml lpf --corner ss -j 1`
(schematic, 2026-12-22); the bench itself then ran at ss and ff from its operating point.
