# CI: 72 minutes against the 30-minute aim, after the ring doubled

**What failed.** `bash .ci/run` on a clean clone of 695db77 with an empty HOME passed (SIGNOFF PASS,
77 of 77 spec items, 4 of 4 faults, the fits the same) in 4309 s of wall time, 399 CPU-minutes of
user time (/usr/bin/time over .ci/run and what it waited for), against the 30-minute aim. The CI of
ad571e1 took 1595 s and 162 CPU-minutes. The spec check took 2839 s, the faults 1398 s; the
last 20 minutes of the faults shared the machine with a doubled-wire-load run (`make wire2`), so
that part is not the machine's alone.

**Cause.** (1) The ring is twice its size (design note "ring: the band map centred, on a ring of
twice the size"): every deck that holds it costs about twice. In this CI: the loop bench 20.9 to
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
