# pfd-frac: trials that stall on a reference edge

**What failed.** A first form of the search deck ran two 4 ns cycles a trial. At 93 ps of error,
frac_en high, tt 0 C, ngspice stopped at 7 ns (the second falling reference edge): "Timestep too
small; time = 7e-09, timestep = 2.5e-24" (by hand, signoff's header, working tree on 6d7fe56;
schematic). The same deck with the branch start's pfd stopped in the same place at 93 ps and ran at
92 ps, with a stop time of 8, 9 or 13 ns.

**Cause.** Not the new circuit. The step control fails at that breakpoint for some errors at a 2 ps
largest step, and the node ngspice names differs with the run. The same stall appears in the
three-cycle form at several errors.

**Fix.** benches/decks/pfd-frac.sp runs a trial whose transient ends early again at half the step
(1 ps, then 0.5 ps) and prints a STALL line. benches/pfd.sh accepts the log only if every aborted
transient in it has its STALL line and nothing else failed. The trial at 93 ps ran through at 1 ps.
The deck's short trial (3.8 ns) has not stalled in the runs of the pfd bench on the design.
