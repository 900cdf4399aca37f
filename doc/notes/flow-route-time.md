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

## Third round: where the flow's time goes, and the finish stage cut to what the bench reads

**Runs** (one at a time on two cores of the shared eight-core machine, load average 2 to 10 from
other runs; `/usr/bin/time -f "cpu %U+%S s wall %e s"`; per-step seconds from the flow's own
elapsed table in flow.log). "Before" is flow/run.sh and flow/config.mk as the second round left
them; "after" is the same configuration with flow/run.sh changed as below. The routed block is
the same bit for bit: every step's .odb has the same hash before and after, and the figures are
the same (setup 56.34 ps at slow, hold 23.44 ps at fast, 0 routing violations, core 1,146.35
um2, cells 322.54 um2, 2,870 cells).

| step (s of wall time) | before, A | before, B | after, C | after, D | after, signoff sim |
|---|---|---|---|---|---|
| synthesis (1_1, 1_2, 1_synth) | 8 | 10 | 8 | 9 | 8 |
| floorplan (2_1 to 2_4) | 14 | 14 | 13 | 13 | 14 |
| placement (3_1 to 3_5) | 24 | 27 | 21 | 21 | 24 |
| clock tree (4_1) | 9 | 11 | 8 | 8 | 8 |
| global routing (5_1) | 15 | 17 | 14 | 14 | 13 |
| detailed routing (5_2) | 149 | 161 | 171 | 157 | 161 |
| filler cells, density fill (5_3, 6_1) | 6 | 6 | 8 | 6 | 8 |
| final report and extraction (6_report) | 10 | 11 | 11 | 11 | 16 |
| GDS stream-out and the two timing runs (end of 6_report to the end) | 9 | 10 | 3 | 3 | 2 |
| whole run, wall | 271.1 | 292.9 | 282.3 | 266.9 | 282.5 |
| whole run, CPU | 422.5 s (7.0 min) | 458.3 s (7.6 min) | 432.9 s (7.2 min) | 426.1 s (7.1 min) | 446.4 s (7.4 min) |

B and D ran one right after the other. The load changed from run to run (load average 2 to 10):
the same detailed routing, the same work, took 149 to 171 s and 4:22 to 4:44 CPU-minutes. The
change itself removes about 11 s of wall time a run (6 to 7 s at the end, about 5 s over the six
steps that lost their summaries), 4 %, twice in CI (the planted fault's rerun); B against D
shows 26 s of wall time and 32 CPU-seconds, part of it the load.

The second round's 9.9 minutes of wall time (15.6 CPU-minutes) for the same configuration came
from a machine loaded by other benches; on a quieter one the flow takes 4.5 minutes and 7.0
CPU-minutes. Settings are compared here by runs made back to back and by the detailed router's violation
counts, never by one wall time against another.

**Changed in flow/run.sh.**
- The flow stops at what the bench reads: ORFS's `route`, then `do-finish` (filler and density
  fill, the final report with the OpenRCX extraction: 6_final.odb, .def, .v, .spef and
  6_report.json) without the GDS stream-out (klayout, its technology file and the merge). Nothing
  in CI reads the GDS; `flow/run.sh --png` streams it out (ORFS's `do-gds`) before rendering.
- The steps before the routed block run with SKIP_REPORT_METRICS = 1 (the stock switch): their
  timing, power and skew summaries (reports/*.rpt, the metrics in 2_1 to 5_1's .json) are read
  by nothing, and no repair depends on them. The final report keeps its summary.
- The two corners' timing (flow/timing.tcl, one corner's Liberty each) run side by side, one
  thread each, in place of one after the other on two threads.

**Where the time goes.** Detailed routing takes 55 to 61 % of the run, and its first two passes
nearly all of that (58 and 61 s of wall time, 1:54 and 1:59 CPU-minutes, before the change). The
router's schedule (OpenROAD's TritonRoute): pass 0 routes every tile of 7 by 7 global-routing
cells (66 by 66 cells of 0.57 um here, so 100 tiles), and passes 1 and 2 rip up and reroute every
tile that holds a violation. Pass 0 leaves 370 to 450 violations spread over the whole core (M2
end-of-line keep-out and spacing next to the cells' pins, M1 spacing at pin access), so pass 1
reroutes nearly every tile again; only pass 2 is short (11 to 23 s). Every other step takes 3 to
15 s, of which about 3 s is OpenROAD starting, reading both corners' Liberty, the LEF and the
database and writing it back; the make and flow scripts around the steps add 25 to 30 s.

**Tried and not kept** (flow/run.sh by hand, before the change; the same block otherwise):

| run | change | DR passes (violations), DR CPU | whole run | figures |
|---|---|---|---|---|
| 1 | more padding: 4 sites each side at global placement, 2 at detailed | 406, 33, 1, 0; 4:10 | 257.5 s wall, 6.7 CPU-min | setup 36.5 ps, hold 23.5 ps, 2,880 cells |
| 2 | MAX_ROUTING_LAYER = M5 (M6 and M7 carry no signal) | 426, 36, 14, 0; 4:22 | 278.3 s wall, 7.0 CPU-min | setup 54.1 ps, hold 24.8 ps, 2,871 cells |
| 3 | GPL_TIMING_DRIVEN = 0, GPL_ROUTABILITY_DRIVEN = 0 | 373, 18, 11, 0; 3:58 | 254.8 s wall, 6.5 CPU-min | setup 50.5 ps, hold 22.8 ps, 2,938 cells, 331.1 um2 |

Run 1 cut pass 0's violations but not its time, and gave up 20 ps of setup slack. Run 2 changed
nothing: the router's time is at M1 and M2, not in the upper layers. Run 3 shortened global
placement from 8 to 5 s; most of its detailed-routing gain is pass 2 (11 against 23 s), which
depends on where the last violations fall rather than on the setting, and it costs 6 ps of setup
slack and 68 repair cells (the datasheet's figures would change). Not tried: stopping detailed
routing at a set pass (DETAILED_ROUTE_END_ITERATION) or with violations left, which the
route_violations row forbids; skipping repairs: the clock tree's (46 hold buffers) and global
routing's setup repair (one buffer) act on this block, and the placement resizer and global
routing's repair_design find nothing but have no stock switch of their own
(SKIP_INCREMENTAL_REPAIR would drop global routing's setup repair with them).

**Threads.** NUM_CORES stays 2. Detailed routing ran at 1.93 threads (4:22 CPU-minutes in 2:16
of wall time), global routing at 1.6, every other step on one. Estimated from these, not
measured (this round had two cores): with 3 threads detailed routing would take about 95 s and
the run about 3.6 minutes, with 4 about 75 s and 3.3 minutes, at the same CPU time plus the
threads' overhead, on a machine with the cores free. With CI's eight jobs on eight slots the
extra threads help only once other jobs have finished.

**Fault.** The planted fault (the crossings' bound written in ns) on a copy of this tree with the
changed flow/run.sh, the whole bench (benches/flow.sh, not signoff's fault check): setup slack
-0.1909 ns (-190.9 ps at slow, -86.9 ps at fast), hold 0.02326 ns, 0 routing violations, 2,891
cells; 288.0 s of wall time and 7.4 CPU-minutes, about as long as the flow without the fault
(its clock tree and global routing steps, which repair setup, took 9 and 15 s, as without it). flow_setup still goes negative.
