# presc bench: the whole grid, the check of its interval assumption

**Why.** The presc bench's default run (CI) simulates 3.0, 3.6, 4.2, 4.8, 5.4 and 6.0 GHz and the
grid's ends, 1.0 and 10.0 GHz, and bisects only where an end fails: it takes the working points of
a TSPC prescaler to form one interval (header of benches/presc.sh). The definition of
presc.fmax_ghz and presc.fmin_ghz asks for a grid no coarser than 0.2 GHz, so the assumption needs
a run of the whole grid.

**What was run.** `make presc-full` (PRESC_FULL=1 on `signoff sim signoff/pll.toml presc` at tt,
ss and ff; each at 0 C and 105 C), 2026-12-21, on the tree of commit 25c3857 (schematic): all 46
grid points from 1.0 to 10.0 GHz, both moduli, at each of the six corner points.

**Result.** Every one of the 46 points worked at every corner point: at least 10 consecutive output
periods of exactly 4 and of exactly 5 clock periods, and no glitch in the 3.0..6.0 GHz points.
fmax_ghz 10, fmin_ghz 1.0 and glitches 0 at all six, as the default run gives. The interval
assumption held; the real range is wider than the grid at both ends.

**Cost.** About 10 to 17 minutes a corner point (ff 0 C the longest, its points start without an
operating point), against about 1 minute for the default run: so CI keeps the default run.

**Since.** The flop's output stage changed (design review R-18, 2026-12-22) and the bench's driver
is now sized as the phase buffer's output stage; the default run now simulates every point of
2.6..6.0 GHz, and the bench judges 4 output periods a modulus (doc/notes/presc-bench-time.md).

**Repeated, 2026-12-22** with the R-18 flop, the phase-buffer driver and the bench of
doc/notes/presc-bench-time.md: `PRESC_FULL=1 signoff sim signoff/pll.toml presc --corner C -j 1`
for tt, ss and ff (what `make presc-full` runs, one job at a time), schematic. Every one of the 46
points from 1.0 to 10.0 GHz worked in both moduli at all six corner points (at least 4
consecutive output periods of exactly 4 and of exactly 5 clock periods, no glitch from 3.0 to 6.0
GHz); fmax_ghz 10, fmin_ghz 1.0, glitches 0, node_droop_pct 8.148 / 7.497 (tt 0 / 105 C),
7.908 / 7.34 (ss), 8.397 / 7.738 (ff), as the default run gives. The interval assumption holds.
Cost: 3.6 (tt), 4.0 (ss) and 4.7 (ff) CPU-minutes a corner point; at ff 0 C twelve runs stalled at
their first step and ran at 4 ps.
