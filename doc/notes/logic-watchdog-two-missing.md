# logic: with the watchdog's extra pclk cycle, two missing reference edges could pass unseen

**What failed.** Logic bench, cases miss_two_tt_n14 and miss_two_ss_n14 (model with the Verilated
logic, fits of the model bench): in lock, the reference stopped over two periods (two rising edges
missing), at 12 pclk phases with 10 ps rms of seeded jitter: at phase 0 (pclk's edge on the
reference edge) ref_lost never rose; the loop fell out of lock through the lock detector instead
and relocked without a recalibration. This came with the first repair of design review R-28, the
trip moved from gap >= thr to gap > thr in every state (one pclk cycle of margin for one missing
edge): the same cases passed with the logic before it.

**Cause.** The watchdog counts the gap in pclk cycles, and pclk slows while the PFD holds dn for
a missing edge (the pump's step through the filter resistor: about 20 % at every fit). Counted by
integrating the ring's frequency over the gap, at P = 3 (N = 14, 15) one missing edge lasts about
5.6 pclk cycles (6 at the locked rate) and two missing about 8.0 (9); at P = 4 (N = 16..19) 7.5 (8)
and 10.7 (12). The synchroniser sees each gap as the next integer up or down. In lock the
watchdog's base threshold is 2P - 1; gap >= base trips on a gap seen of 2P + 1 cycles or more,
gap > base on 2P + 2: at P = 3 that is 7 against 8, and two missing edges seen as 7 pass the
second. One missing edge, seen at most 2P, never trips the first in closed loop: the ring's own
slowing over the gap (0.3 to 0.6 pclk cycles) is its margin. The false trip that R-28 names needs
a ring that does not slow: with the loop open (en low: calibration, cal_fail, the presets on) the
ring holds its preset, one missing edge is exactly two periods, the synchroniser may see it one
pclk cycle long and the four-period measurement may read one short, and gap >= base trips on it.

**Fix.** The margin follows the loop state (rtl/ref_watch.sv). The sequencer's pump enable
(en_seq) crosses into the pclk domain through a two-flop synchroniser (`closed`); while it is high
the trip is gap >= base (no margin: the ring's slowing is the margin, and two missing edges are
caught), while it is low gap > base (one pclk cycle, R-28). The margin is folded into the
registered threshold (thr = base, or base + 1 while open), so the pclk path is still one 8-bit
compare. en moves only together with the presets or the divider's reset, each of which already
announces a change of pclk's rate (`rate_tog`, the measured period doubled until measured again),
so the switch of margin never meets a stale period. The new crossing is listed in the SDC's
crossings (flow/constraint.sdc), bounded as the others at one pclk period.

**Bench.** miss_one_C_nN (N 14 and 19, every fit, 24 pclk phases with seeded jitter): no ref_lost,
the loop never opens, band, code and dcount unchanged, cal_fail low, and lock back high within
2 us of the missing edge; lock falling is expected (the cycle slip of
doc/notes/logic-missing-edge-lol.md) and the case says how often it fell. miss_two_C_nN as before:
ref_lost at each of 12 phases, relock within 4 us of the return. New: miss_one_open_C_nN and
miss_two_open_C_nN (every fit), the loop held open by a calibration that ends in cal_fail (the
target out of reach, as unreach_low at N = 19 and unreach_high at N = 14), the ring scaled so that
the band held at VM runs at exactly 16 x fref (N = 19, band 15) or 18 x fref (N = 14, band 0): pclk
(ring / 4) then makes exactly 4 or 4.5 cycles a reference period and one missing edge exactly 8 or
9, the coincidence of R-28. One missing edge at 96 phases (steps of about the jitter's rms, so that
some fall on the coincidence): no ref_lost, the held state unchanged; two missing at 12 phases:
ref_lost each time, and the restart ends in cal_fail again with ref_lost cleared within 4 us.

**Runs.** `build/bin/logic-bench model/fits/tt.txt model/fits/ss.txt model/fits/ff.txt` on this
tree with the committed fits: failures = 0. miss_one in lock: no ref_lost in 144 missing edges,
lock fell after each and was back at most 0.46 (tt, ff) and 0.52 us (ss) after the missing edge,
band and code unchanged; miss_two: ref_lost at most 2.36 periods after the first missing edge; open
loop: no ref_lost in 576 single missing edges, ref_lost on all 72 double ones (at most 1.84 to
2.25 periods after the first missing edge, case by case); ref_stop: lock and en low 1.77 to 2.10
periods after the first missing edge. The same bench and fits with the logic of 771bd4a (gap >
base in every state): ref_stop 2.11 to 2.46 periods, and miss_two_ff_n19 fails (no ref_lost at
phase 10 of 12). With the open-loop margin taken out instead (gap >= base in every state, the
logic before R-28): miss_one_open_tt_n19 (ref_lost at step 81 of 96) and miss_one_open_ss_n14
(step 27) fail.

A wider sweep with the model's Loop API (pclk_jitter at 240 offsets over a pclk period, 10 ps
rms, fixed seeds; stop_ref over one or two periods; one cold start per fit, N and count of missing
edges, the offsets in turn), every fit, the committed fits: in lock at N 14..19, one missing edge
never tripped (0 of 4320) and two always did (4320 of 4320 with each of two sets of seeds, 1.65 to
2.76 periods after the first missing edge); with the loop held open (N 14 and 19 as in the
bench), one missing edge never tripped (0 of 1440) and two always did (1440 of 1440, 1.67 to 2.25
periods). The same sweep with gap >= base in every state tripped on one missing edge with the
loop open 8 times in 1440. The earlier sweep of the uniform gap > base (4320 runs, a cold start
each) let two missing edges pass 6 times.

**Left.** One gap remains in lock. The four-period measurement reads 4P + 1 when the reference
edges fall on pclk edges (at some phases in lock, with jitter: the debug trace shows seen periods of
2, 3 and 4 cycles at P = 3); base is then 2P, and two missing edges seen at 2P + 1 pass. The sweep
above with the parameters set before the present fits (the pump's zero-error charge cp.q0 at 0)
showed it twice in 4320 (tt and ff, N = 14, 0.1 us after a relock that followed the previous
trip); with the committed fits none in 8640. A threshold from a longer measurement rounded to the
nearest (eight periods: base = floor((2 per8 + 3) / 8) - 1 holds 2P - 1 for a reading of 8P +/- 1)
would close it; not tried.
