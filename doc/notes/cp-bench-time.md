# cp bench: 10 CPU-minutes a point (design review R-12), and its dc run at ss 0 C

**What failed.** The cp bench took about 10 CPU-minutes a point (CI of df5ea0e: 61 CPU-minutes over
six points), against 1.5 (R-17). Rerun at tt 0 C after the junction areas (R-2) it had finished one
level of three in 7 minutes when it was stopped. Later, the first faster dc run (one nested DC
sweep over level, code and steering) failed at ss 0 C: "Timestep too small" at code 63, up alone, VL.

**Cause.** (1) Breakpoints every 2 ps in a 320 ps window of every 4 ns cycle: ngspice cuts its step
to a tenth of the gap after each breakpoint, so a window cost about 600 time points (4913 in eight
windows of a 32 ns test deck). (2) Three cycles a code and a transient a level: 396 cycles with a
window each. (3) 18 separate operating points in the dc run, each through gmin stepping (about 1000
iterations, 1.3 s each). For the later failure: the deck's operating point is hard to find at ss
0 C; from the last state's solution (the nested sweep, or alter and op) and even from scratch
(reset and op: code 40, up alone, VH) some states failed gmin and source stepping alike.

**Fix.** benches/cp.sh:
- No breakpoint windows. The step stall that they were for (doc/notes/cp-step-stall.md, ff 0 C)
  does not occur since every device has junction areas: the new deck without them finished at tt
  0 C and ff 0 C, and the bench has since run at every corner. The sources' PWL corners set the
  steps through the edges. Against a reference at a 2 ps largest step everywhere (old deck, tt 0 C,
  VL, codes 20..23: 1.566 mV) a run without breakpoints reads high, on the safe side: 1.653 mV at a
  50 ps and 1.636 mV at a 10 ps largest step (the 2 ps windows gave 1.570 mV). In the new bench the
  largest step is 200 ps: 50, 100 and 200 ps gave the same per-event figures to 0.001 mV (tt 0 C
  and tt 105 C, codes 20..23), 200 ps with 38 % less CPU than 100 ps. (The fix of design review
  R-12 named 50 ps between the windows; at 50 ps the track run alone takes about 2 CPU-minutes.)
- One transient: the lpf's presets set VL, VM and VH in turn (20 ns, then released, 20 ns for the
  dump amplifier to follow), and each code has one 4 ns cycle whose event holds up alone, both, dn
  alone and none (up then dn first, alternating), so every steering state occurs at every code: 132
  events instead of 396 cycles.
- The dc run is quasi-static: one slow transient from one operating point, the level, code and
  steering changed in turn by sources (120 ns after a code step, 50 ns after a steering change, 150
  ns after a level change); the currents are the means over the last 5 ns of each state. At ss 0 C
  they equal the operating points that converged (17 of 18) to 1e-5 relative; with 60 ns after a
  code step they were 0.07..0.09 % off, and with 100 / 100 / 40 ns every current read 0.15 % high
  (the mismatch figure moved by 0.006 %). Its sources switch in 20 ps with a largest step of 500 ps:
  at ff 0 C, 100 ps and 1 ns edges stopped it ("Timestep too small" at a steering or code change,
  the stall of doc/notes/cp-step-stall.md); 20 ps edges ran at every corner and temperature, with
  the same figures at 200 and at 500 ps to 1e-4 % (and 40 % less CPU at 500 ps).
- The bench's times are integer picoseconds in bash, not one awk call a number (10 s of a run).

**Run.** Hand runs of the bench outside signoff and `signoff sim signoff/pll.toml cp --corner
tt|ss|ff` (schematic), on a machine at a load of 6 to 9 on 8 cores; each run folder's cp.txt holds
its CPU times (the report of the last runs gives them).

## Round 2: 4.8 to 12.4 CPU-minutes a point with the 20 seeds

**What failed.** With the seeds' runs (design review R-20, R-22: 20 quasi-static transients, the
trips from slow ramps) the bench took 4.8 CPU-minutes a point at tt 105 C and 12.4 at ss 0 C (14 of
20 seeds stalled at a clamp's edge and ran again at a 500 ps largest step), against about 2.5.

**Cause.** Each seed repeated the whole 3.4 us transient (10 to 33 s), and the clamp ramps at the
end of it were where the step control stalled.

**Fix.** The figures are operating points (doc/notes/cp-dc-unsettled.md): one nominal transient
gives every state's node voltages, and one ngspice a state finds its nominal and 20 seeds'
operating points from them, each seed from the last one's solution (about 1 s a state, nearly all
of it the 21 operating points, 45 ms each). The trips come from .dc sweeps on a copy of the
clamps alone (on the whole pump each sweep's first point took 2 to 5 s of gmin and source stepping
at tt 0 C, and an operating point after the level source moved did the same). The nominal
transient's largest step went from 500 ps to 1 ns (35 % less CPU, the currents within 1.7e-4) and
the tracking run's from 200 ps to 500 ps (12 % less; 6.8980 against 6.8987 mV at tt 105 C,
5.9385 against 5.9373 at tt 0 C, 9.9528 against 9.9540 at ff 105 C). The transient now holds
each state long enough to settle (400 ns after a code step, 700 ns at VH), 5.4 us in all.

**Runs.** `signoff sim signoff/pll.toml cp --corner tt|ss|ff` (schematic) on commit cdc2817's
bench, the machine shared with other runs (load up to 9 on 8 cores); CPU a point (track + dc +
ops + clamp): tt 0 C 147 s (85 + 25 + 25 + 12), tt 105 C 127 s, ss 0 C 152 s (79 + 35 + 27 + 10),
ss 105 C 128 s, ff 0 C 187 s (115 + 36 + 27 + 9), ff 105 C 143 s. ff again with no other runs on
the machine (load under 2, the bench's own two), twice: 164 and 176 s at 0 C (track 105 and
104 s), 137 and 129 s at 105 C. So 2.1 to 2.5 CPU-minutes a point at tt and ss, and 2.7 to 2.9 at
ff 0 C, over the 2.5 even on a quiet machine.

**Left.** The tracking run (57 to 115 s a point), unchanged but for its largest step: 132 steering
events with 20 ps edges set its steps. A cheaper run would have to keep every code at VL, VM and VH.
