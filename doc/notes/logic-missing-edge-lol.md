# logic: one missing reference edge in lock drops lock for about half a microsecond

**What failed.** Logic bench, cases miss_one_C_nN (N = 14 and 19, fits tt, ss and ff; model with
the Verilated logic): in lock, the reference stopped over one period (one rising edge missing), 24
times with the pclk phase swept over a pclk period and 10 ps rms of seeded jitter. No ref_lost
after any of the 24 (design review R-28 asks for that, and it holds), but lock fell and LOL rose
after every one of them, lock low up to 0.44 us (tt, ff) and 0.48 us (ss) each time; the case also
asks that lock stay high.

**Cause.** Not the watchdog: the PFD. The feedback edge that finds no reference edge sets dn, and
dn stays on until the next reference edge, a whole period later. The pump's step through the
filter resistor takes vctrl from 0.355 to about 0.195 V within that period (N = 14, tt), and the
ring runs 19.5 to 21.6 % slow at its slowest (every fit, N 14 and 19). The next reference edge
resets that dn pulse, so the PFD now pairs each feedback edge with the reference edge after the
one it belongs to: it reads the ring a period early (-3.45 ns, then -2.60, -1.83 ns ...) and pulls it back through a whole period
of phase (a cycle slip), overshooting to +0.74 ns 15 periods after the missing edge. `wide` is high
in 45 to 58 of the following cycles, so the lock detector declares LOL (4 wide cycles in 16) about
7 periods after the missing edge, as its rule (architecture, Start-up and calibration, "lock
detect") says it must; lock returns 64 clean cycles after the phase has settled.

**Fix.** None in the logic: the fall of lock is the correct behaviour. Gating the pump when an
edge is late cannot come in time: the pclk-domain watchdog sees a late edge only about one period
plus its synchroniser's lag after it was due, when the dn pulse is already over. Holding lock high
through the excursion would need the lock detector to ignore a real phase error of up to a
reference period on the lanes' clock. A missing edge costs a cycle slip in any tri-state PFD, and
design review R-28's test asks only for no ref_lost. The case now asks for what a single missing
edge must not do: no ref_lost, the loop never opened, no recalibration (band, code and dcount
unchanged, cal_fail low), and lock back high within 2 us of the missing edge and held; it says how
often lock fell.

**Run.** `build/bin/logic-bench model/fits/tt.txt model/fits/ss.txt model/fits/ff.txt`, the logic of
d48ae01 and of 771bd4a: the same six failures with both (lock held asked for); no ref_lost in any of
the 144 missing edges. With the watchdog's margin by loop state (design note
doc/notes/logic-watchdog-two-missing.md), the case as above and the committed fits, all six pass:
lock fell after each of the 144 missing edges and was back at most 0.46 (tt, ff) and 0.52 us (ss)
after it, band and code unchanged, no ref_lost.
