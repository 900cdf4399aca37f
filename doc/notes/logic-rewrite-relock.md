# logic: writing the N already held dropped lock and recalibrated

**What failed.** Logic bench, case rewrite_locked (model with the Verilated logic, fit tt): locked
at N = 17, N = 17 written again: lock fell 6 ns after the write (the first reference edge) and the
loop went through the whole calibration again (design review R-29: 2.76 us with lock low, back at
the same band and code).

**Cause.** The register block (rtl/regs.sv) started a calibration (`n_start`) on every write of a
valid N, whether or not it changed anything; the sequencer restarts the band search on `n_start`
from any state but bias and lost.

**Fix.** A write of the value already held, while the status reads lock high and cal_fail low,
does nothing: `n_held` in the register block suppresses `n_start` and leaves N and the refusal
flags as they are. The status it reads is the reference domain's own (rtl/pll_ctrl.sv,
`status_ref`), so the decision is taken on clk_ref signals only. A rewrite of the held value when
not locked (during calibration, after a loss) or with cal_fail set (a failed calibration, a
refused N) recalibrates as before, which is also the way out of a refusal by writing the old N.
Cases rewrite_unlocked (N = 19 rewritten 1 us after reset release: the search starts again, lock
2.43 us after the write) and rewrite_refused (N = 13 refused in lock, then 19 written: the loop
recalibrates and locks 2.42 us later with cal_fail low) show those.

**Run.** `build/bin/logic-bench model/fits/tt.txt model/fits/ss.txt model/fits/ff.txt` with the
logic of d48ae01 and after the fix: rewrite_locked passes after it (lock held at all 1277
reference edges of the 5.1 us after the rewrite, band 9 and code 48 unchanged, N and dcount read
back unchanged).
