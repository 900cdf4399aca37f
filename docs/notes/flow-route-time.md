# flow: detailed routing takes most of the flow bench's time, over the plan

**What failed.** The first complete run of the logic through the stock OpenROAD flow (flow/run.sh
by hand on one thread, this tree's rtl/ and flow/) took 18.7 CPU-minutes (1086 s user, 37 s system;
19.1 minutes of wall time), against the architecture's 10 for the flow bench (Benches and
figures). Its figures met every row (setup 48.3 ps at slow, hold 23.7 ps at fast, 0 routing
violations), so the miss is one of time only.

**Cause.** Detailed routing took 808 s of the flow's 1087 s, and global routing 112 s, most of it
the router's pin access (88 s, done again at the start of detailed routing, 95 s). The first two
detailed-routing passes took about four minutes each: the first left 552 violations, mostly
end-of-line keep-out and spacing on M2 next to the cells' pins, spread over the whole core, so the
second pass reroutes nearly every tile (55 left, then 47, then 0 in the fourth). Synthesis,
floorplan, placement and the clock tree together took under three minutes. The block is small
(2,760 cells with 246 taps and 279 tie cells, one for each flip-flop's unused asynchronous pin, on
704 um2 of core) but dense in pins on M1, and the global router's demand is only 8 % of the
resource, so the time is pin access, not congestion.

**Fix, in part.** Padding between cells at placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2,
CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, flow/config.mk), so that fewer pins sit side by side: pin
access fell from 95 s to 40 s, global routing from 112 s to 53 s, detailed routing from 808 s to
678 s (534 violations after the first pass, then 39, 11, 0), and the whole flow to 15.3
CPU-minutes (886 s user, 35 s system; 15.7 minutes of wall time). Setup slack 45.1 ps at slow,
hold 23.0 ps at fast, 0 routing violations: the same rows met within a few ps. Still over the plan
of 10. Not tried: a lower PLACE_DENSITY, more padding, and a flip-flop without the unused
asynchronous set (the logic's registers all reset asynchronously; the kit's only such flip-flop,
DFFASRHQNx1, has both set and reset, and each unused set pin takes a tie cell and a net: a change
of the logic or of the flow's cell choice). The bench is not cut: it runs the whole flow every
time, since a planted fault in the flow's constraints must be seen by the same run.

**Runs.** `/usr/bin/time -f "cpu %U+%S s wall %e s" bash flow/run.sh`, once without and once
with the padding, on a machine shared with other runs (per-step times from the flow's own elapsed
table in its flow.log).

## Second round: two threads and a sparser core

**Target.** The whole flow bench within 5 minutes of wall time on at most two threads, every flow
row still met (0 routing violations, no end-of-iteration cut) and the planted fault (the crossings'
bound written in ns) still caught. Not reached: the best run takes 10.6 minutes of wall time.

**Runs** (flow/run.sh by hand on copies of this tree, `/usr/bin/time -f "cpu %U+%S s wall %e s"`,
one run at a time on a shared machine; per-step times from the flow's own logs):

| run | change against the configuration before | DR pass 0 (viol., CPU) | whole flow | result |
|---|---|---|---|---|
| before | 40 % core, density 0.55, one thread | 534, about 4 min | 13.9 CPU-min, 14.1 min wall (signoff sim) | setup 45 ps, hold 23 ps, 0 viol. |
| A | 25 % core, density 0.35, NUM_CORES 2 | 448, 4:03 (2:04 wall) | 16.5 CPU-min (933 s user, 55 s sys), 10.6 min wall | setup 56.3 ps (slow), hold 23.4 ps (fast), 0 viol., core 1,146 um2, 2,870 cells |
| B | A, and one tie cell per polarity (SKIP_REPAIR_TIE_FANOUT = 1) | 561, 6:00 (3:02 wall) | stopped after pass 0 | worse: see the note "one shared tie cell per polarity made detailed routing slower" |
| C | A, and global routing kept off M2 (M2 adjustment 0.7, M3 0.5) | 350, 4:17 (2:11 wall) | stopped after pass 0, for time | not finished |

Run A's detailed routing: passes of 448, 48, 15 and 0 violations, 4:03, 5:04, 1:03 and 0:12
CPU-minutes, 5.9 minutes of wall time for the step (pin access included) out of 10.6. A is the
configuration kept (flow/config.mk); `signoff sim signoff/pll.toml flow` on this tree with it gave the
same figures (setup 0.05634 ns, hold 0.02344 ns, 0 violations, 2,870 cells, 1,146 um2) in 9.9
minutes of wall time and 15.6 CPU-minutes (884 s user, 55 s system). It costs more CPU than the one-thread run (16.5 against 13.9
CPU-minutes: a larger core, more routing tiles, and the second thread's overhead) but 3.5 minutes
less wall time.

**Why 5 minutes is out of reach with these knobs.** (1) The steps before routing and after it take
4.7 minutes of wall time on their own, mostly on one thread: each of the flow's seventeen
OpenROAD steps reads the slow and the fast Liberty files again, about 4.6 s a corner (the four
slow .lib.gz files read alone in OpenROAD; the same unzipped), so about 2.5 minutes of the flow
is reading libraries. (2) The detailed router's first two passes each route the whole block (the
second is a full rip-up), about 4 to 5 CPU-minutes each; only a first pass that ends with no
violation would stop after one. Run C shows the M2 keep-out falling with less global routing on
M2 (350 against 448), still far from zero.

**Fault.** Run A's routed block timed again with the planted fault's SDC (flow/timing.tcl at slow,
by hand, not a full flow run): setup slack -297 ps, so flow_setup still goes negative.

**Not tried for time.** The fill and final-report steps (about 40 s), a flip-flop without the
unused asynchronous set (a logic change), fewer corners in the
steps that do not repair.
