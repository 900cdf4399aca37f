# presc bench: every 0.2 GHz point of 2.6..6.0 GHz, a dead output, the step, the hold levels

**What was wrong (design review R-11).** The default run simulated only 3.0, 3.6, 4.2, 4.8, 5.4
and 6.0 GHz, and a point whose output had no edge stopped the bench: the deck's `meas ... when`
on the output failed, ngspice logged an error, every finer retry failed the same way and the bench
exited as if the simulator had crashed.

**Fix.** The bench simulates every 0.2 GHz point from 2.6 to 6.0 GHz in both moduli (glitches
counted from 3.0 GHz up), then the grid's ends as its header says (10.0 GHz, 1.0 GHz, bisection
between them and the run only where an end fails). The deck no longer measures the output; the
first output edge for the glitch window comes from `pllmeas edges`, and a dead output is a point
that does not work (`pllmeas ratio` gives ratio_ok 0), not an error. A transient that ngspice
cannot finish is still an error.

**The step, and stalls found on the way.** With the driver made the phase buffer's output stage
(first inverter nfin 20 at l 40n as spice/phbuf.sp then had it; the bench had an nfin 5 inverter;
the benches now read M5..M8 from spice/phbuf.sp at run time) and the source's edges at 20 % of
the period, a T/50 step stalled the models on the driver's output
("timestep too small, trouble with node nd") at 1.0 GHz (20 ps, ss 105 C) and 2.6 GHz (7.7 ps,
ff 0 C). A buffer's edge does not scale with the period, so the source now has fixed 33 ps edges
(20 % of the period at 6 GHz) and the step is T/50 and at most 8 ps. At ff, 0 C the models still
stall at 6 to 8 ps on some points from 1.0 to 3.2 GHz (five of the 40 runs on the last run); such a run goes again at 4 ps (then 2, 1,
0.5), each step tried once.

**The hold levels need a finer step.** The flops' qb levels while they hold (R-18) are set by
coupling peaks a few ps wide at the clock edges. On the grid runs they read low and depend on the
step (ff, 0 C, 2.6 GHz, divide by 4, the earlier driver): 7.32 % of VDD at 4 ps, 7.76 at 2 ps,
8.04 at 1 ps, 8.09 at 0.5 ps (trtol 1 instead of 7 changed nothing at 4 ps). node_droop_pct
therefore comes from six transients of their own, 23 clk periods at a 1 ps largest step, at 2.6
(the longest hold), 3.0 and 6.0 GHz in both moduli: 8.04 % at 2.6 GHz there, as the 59-period
1 ps run.

**Cost.** About 5 s a grid transient (39 devices), 40 of them with the ends, and about 40 s of
hold runs: 210 to 275 s of wall time a corner with the two temperatures side by side on the
loaded machine, about 3.5 to 4.6 CPU-minutes a corner point, against the 2 asked for (since cut
to 1.8 to 1.9 with the same figures: doc/notes/presc-bench-time.md).

**Runs.** `signoff sim signoff/pll.toml presc --corner tt|ss|ff` (schematic, 2026-12-22, the R-18
flop, driver read from spice/phbuf.sp as it stood that day): every grid point from 2.6 to 6.0 GHz
worked in both moduli at every corner point, and so did 10.0 and 1.0 GHz: fmax_ghz 10, fmin_ghz
1.0, glitches 0; node_droop_pct 8.15 / 7.50 (tt 0 / 105 C), 7.91 / 7.34 (ss), 8.40 / 7.74 (ff),
limit 10.
