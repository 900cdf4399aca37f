# logic: with the watchdog's extra pclk cycle, two missing reference edges can pass unseen

**What failed.** Logic bench, cases miss_two_tt_n14 and miss_two_ss_n14 (model with the Verilated
logic, fits of the model bench): in lock, the reference stopped over two periods (two rising edges
missing), at 12 pclk phases with 10 ps rms of seeded jitter: at phase 0 (pclk's edge on the
reference edge) ref_lost never rose; the loop fell out of lock through the lock detector instead
and relocked without a recalibration. The other ten cases pass. This came with the repair of design
review R-28, the trip moved from gap >= thr to gap > thr (one pclk cycle of margin for one missing
edge): the same cases pass with the logic before it.

**Cause.** The watchdog counts the gap in pclk cycles, and pclk slows while the PFD holds dn for
a missing edge (the pump's step through the filter resistor: about 20 % at every fit). Counted by
integrating the ring's frequency over the gap, at P = 3 (N = 14, 15) one missing edge lasts about
5.6 pclk cycles (6 at the locked rate) and two missing about 8.0 (9); at P = 4 (N = 16..19) 7.5 (8)
and 10.7 (12). The synchroniser sees each gap as the next integer up or down. The trip before
R-28 needed a gap seen of 2P + 1 cycles or more, after it 2P + 2: at P = 3 that is 7 against 8,
and two missing edges seen as 7 now pass. A one-missing gap seen at 2P + 1 (the failure R-28
names) needs a gap a pclk cycle longer than the slowed one, and the model never shows it: with
the logic before the repair, one missing edge gave no ref_lost in 2160 runs (N 14..19, fits tt,
ss and ff, 120 phases each).

**Fix.** Not made: the repair is as the review asks, and the logic bench carries the two failing
cases. Counted in 4320 runs (N 14..19, every fit, 240 phases each, a cold start each), two missing
edges pass unseen 6 times with the repair (N 14, 16 at tt, 17 at ss and ff, 19 at ff), never
without it. Either keep R-28's margin and accept that two missing edges may end in a loss of
lock without ref_lost (the review's test asks for ref_lost), or trip at 2P + 1 as before, whose
margin for one missing edge in this loop is the ring's own slowing over the gap (0.3 to 0.6 pclk
cycles). The decision belongs to the review; the watchdog's header states the trade.

**Run.** `build/bin/logic-bench model/fits/tt.txt model/fits/ss.txt model/fits/ff.txt` with the
logic of d48ae01 (miss_two passes at every fit and N) and with the repair (miss_two_tt_n14 and
miss_two_ss_n14 fail at phase 0); the sweeps above with the model's Loop API (pclk_jitter with
offsets over a pclk period, 10 ps rms, fixed seeds; stop_ref over one or two periods).
