# loop bench: the cost of an all-transistor slice, and why CI runs the split loop

**What was run.** Run A of the loop bench's cycles step at the typical corner (schematic): every
block on transistors (spice/pll.sp with the eight phase buffers, the four divider taps and 32 lane
sampler loads), 9 ns from the operating point with the ring at band 8, largest step 2 ps, one
ngspice thread, on this project's 8-core machine.

**Figures.** 4,547 time points and 18,023 Newton iterations in 152 s of CPU (134 s of it in device
evaluation): 33 ms a time point, about 170 s for a 10 ns slice.

**What follows.** The settling run needs 0.5 us at steps of 2 ps or less near every edge of a ring
running at 4.75 GHz (the ring has an edge every 26 ps, so the step windows of the split run do not
apply): at least 250,000 time points, about 2.3 hours a corner, against 30 minutes (design review
DR-7). So CI runs the split: the settling run with the ring and divider behavioural (pfd, cp, lpf,
refbuf and bias on transistors; about 10 minutes a corner) and fourteen reference cycles all on
transistors started in lock (about 20 minutes a corner). The all-transistor settling run is the
make target `loop-full`. Run since (doc/loop-full.md): 4026 CPU-seconds at tt on the tree of a1d6d22
(67 minutes at light load), about half this estimate.

**Run.** benches/loop.sh, cycles run A, tt, 25 C.
