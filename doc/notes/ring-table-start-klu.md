# ring bench: the ring-table deck's start failed at ss 0 C with one set of sizes

**What failed.** A hand run of benches/decks/ring-table.sp at ss, 0 C (signoff's corner header
and cells, the vco of attempt 2 of design note "ring: the band map centred": tails 410 fins, bank
unit 100, Mcf 440, Rdeg 1.1 k) stopped before its first point: "Transient op failed, timestep too
small ... trouble with node vctrl", then "bench error: no mean over the period at band 0, point 0".
The bench would have failed the same way at every time step it tries (5, 2, 1 ps): the failure is
in the operating point, before the first step.

**Cause.** The deck's transient starts from an operating point with .ic on ph0 and ph4 (the two
sides of stage 0 apart), solved with KLU. On every run of the ring bench, first build included,
ngspice's gmin stepping fails there and source stepping finds the point (each run's
ring-table.err: "spice3 gmin stepping failed", "Starting source stepping"). With those sizes
source stepping failed too, at ss 0 C only. The same point without .ic, or with ngspice's default
solver (Sparse) in place of KLU, converged; so did the next sizes (bank unit 104, Mcf 400) at all
seven corner and temperature pairs that the ring and model benches run (tt 0, 25, 105 C; ss 0,
105; ff 0, 105).

**Fix.** None in the deck: the sizes moved on for the band map, and the design's sizes start at
every pair (checked by hand: the deck's initial transient op, KLU, .ic as in the deck; and by the
ring bench at tt, ss, ff, 0 and 105 C). The margin is not known: a later change of sizes can land
on a point where source stepping fails again, and the ring bench then fails (it never passes on a
failed start). If that happens, the remedy belongs in the deck's start (a solver fallback the
model bench would share, or a .nodeset of bias's nodes), not in the sizes.
