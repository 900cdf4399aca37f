# CI: 72 minutes against the 30-minute aim

**What failed.** `bash .ci/run` on a clean clone of 695db77 with an empty HOME passed (SIGNOFF PASS,
77 of 77 spec items, 4 of 4 faults, the fits the same) in 4309 s of wall time, 399 CPU-minutes of
user time (/usr/bin/time over .ci/run and what it waited for), against the 30-minute aim. The CI of
ad571e1 took 1595 s and 162 CPU-minutes. The spec check took 2839 s, the faults 1398 s; the
last 20 minutes of the faults shared the machine with a doubled-wire-load run (`make wire2`), so
that part is not the machine's alone.

**Cause.** (1) The benches' CPU: the decks added for the jitter lines, the pump's seeds and
operating points and the static offset (model, cp and loop benches), on top of the ring tables,
seeds and all-transistor cycles. The ring at twice its size was first taken for the cause; a
measurement below shows the ring bench costs the same as before (the other decks that hold the ring were not compared). In this CI: the loop bench 20.9 to
23.6 minutes of wall time a corner (ten all-transistor cycles 671 to 782 CPU-seconds, the split
settling run 564 to 616), the model bench 13.5 to 18.5, phases 17.6 to 20.9, ring about 4 a point.
(2) signoff starts the jobs in the order of the locked rows: the block benches of ring, presc, div,
cp and bias (30 jobs) come before the loop, so the loop jobs started 14.3 (tt, ss) and 26.5 (ff)
minutes in, and the last ended 47.3 minutes in. (3) The lpf fault's row (phase_margin) runs the
whole model bench at tt, ss and ff.

**Fix.** Not made in this change: the figures of every row stand, and the run is recorded as it is.
What is left to try, none of it run: a model bench whose phase-margin case does not run the ring's
noise decks (the fault's row needs only the fits), a cheaper split settling run (its ring is
already behavioural; its pump and bias dominate), and the block benches' CPU (div 6.1 to 6.5
minutes a point, bias 2.6 to 3.4, cp 2.1 to 3.1, in this run's wall times).

## The jobs of that run, and what bounds the wall time (2026-12-23)

From the start and end times of each job's log in the CI run of 695db77 (spec check 2839 s; the
loop and model jobs run two decks each, so up to 14 simulators shared the 8 cores and a job's wall
time is about its CPU time times the load):

| bench | jobs | sum of the jobs' wall time | started (minutes into the check) |
|---|---|---|---|
| loop | 3 | 67.5 min | 14.2 to 26.4 |
| phases | 3 | 58.7 | 13.2 to 14.0 |
| model | 3 | 48.1 | 12.4 to 13.1 |
| div | 6 | 38.1 | 3.9 to 4.7 |
| ring | 6 | 23.4 | 0 |
| bias | 6 | 17.8 | 10.3 to 11.1 |
| cp | 6 | 14.7 | 5.7 to 10.2 |
| presc | 6 | 13.2 | 0 to 3.8 |
| flow | 1 | 12.7 | 29.0 |
| pfd, lpf, dff, logic | 19 | 14.9 | 28.6 to 36.2 |

The loop's own times (its loop.txt, tt): fit 169 CPU-s, the ten all-transistor cycles 148 + 671,
the split settling run 564, the replay decks 200: 29 CPU-minutes a corner. The model bench at tt:
three ring tables of 96 points (364 to 409 s of wall time each), the noise chain 187 s, the pump's
zero-error run 269 s.

The faults ran 1398 s: the lpf fault reruns the whole model bench at tt, ss and ff, and the
signoff tool ran its three jobs two at a time (tt and ss from the start, ff after ss, 604 + 794
s); the flow fault's flow took 813 s beside them, its detailed router 7 minutes of it.

**Floor.** The whole run used 399 CPU-minutes (user time of `.ci/run` and all it waited for). The
spec check's share, about 330 CPU-minutes, needs at least 41 minutes on 8 cores even packed
perfectly, and the faults at least the flow's 13.5 minutes after it. The 30-minute aim needs the
spec check's CPU cut to about a third, which no change to the benches' bookkeeping gives: the
cost is in the transistor transients that the rows define (the ten all-transistor cycles, the
ring tables, the thirty seeds, the divider at six points).

**Attempts on this tree.**
1. The ring bench at tt on the tree before the ring doubled (0624301) and on this one, side by
   side (`signoff sim signoff/pll.toml ring --corner tt`, two jobs each): 407 and 401 CPU-seconds.
   The larger ring does not make the ring bench cost more (the loop, model and phases decks were not
   compared); the earlier CPU column (sampled every 3 s) read short
   runs low, and the growth since 162 CPU-minutes is the new decks of the model, cp and loop
   benches (noise lines, seeds, operating points, the pump's zero-error run), most likely: not measured deck by deck.
2. The model bench's noise deck (model-psd): where a bias point fails with the fixed gmin steps
   (ff: point 0), only the failed points run again with dynamic stepping, not all twelve. By hand in
   a copy of that CI run's ff folder: the first pass 206 CPU-s (the failed point alone costs about
   200 s in ngspice's source stepping and transient operating point), point 0 again 6.9 s; every
   spectrum within 8e-6 relative of that run's all-dynamic rerun, point 0 identical. Saves about 80
   CPU-seconds at ff; the fixed pass's failure itself is the cost.
3. A larger time step (ring table 8 and 10 ps; divider 8 to 20 ps) was tried before and moved
   figures or stopped the ring (the CPU-budget note); not repeated.
The CI time stays over the aim, listed in signoff/pending with this run's figure.

**The CI run of cf19610** (clean clone, empty HOME, the machine idle but for it; this tree with the
fractional logic and model): SIGNOFF PASS, 77 of 77, 4 of 4 faults, the fits the same, 4135 s
(spec check 2799 s, faults 1246 s), 408 CPU-minutes. The larger logic block costs the flow about
25 CPU-minutes a run (917 s of wall time in a helper's run), the model's fractional runs about 25
CPU-seconds a corner.
