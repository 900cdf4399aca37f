# logic: lock rose for two cycles when a valid N followed a refused one in lock

**What failed.** Logic bench, cases refuse_n13_locked and refuse_n20_locked (model with the
Verilated logic, input: the model's hand-estimated typical set tests/cases/model_params_tt.txt, not
a fit): locked at N = 19, N = 13 written (refused: cal_fail set, lock held low, the loop running
on), then N = 17 written: lock went high for two reference cycles at the write, on the old
calibration, before the sequencer opened the loop for the new one.

**Cause.** The register block cleared its `refused` flag at the valid write. The lock detector's
own lock was still high (the loop had stayed locked at N = 19 under the refusal), and it fell only
two cycles later, after the write's start pulse had moved the sequencer out of the closed state.
The second review, case 5, asks for lock low until a valid N is written *and calibrated*.

**Fix.** `refused` now falls when the calibration that follows a valid write ends (closed, or
failed with cal_fail of its own; rtl/regs.sv, `cal_end` from the sequencer), and the lock
detector's output is gated by the closed state, so that lock falls in the cycle the loop opens.

**Run.** `build/bin/logic-bench tests/cases/model_params_tt.txt` before and after: after the fix
both cases pass (cal_fail and lock low at N = 19 with the loop closed; N = 17 locked 2.56 us after
its write, cal_fail low).
