# logic: the reference watchdog acted in the fourth period after the reference stopped

**What failed.** Logic bench, cases ref_stop_n14 and ref_stop_n19 (now ref_stop_tt_n14, ref_stop_tt_n19; model with the Verilated logic,
input: the model's hand-estimated typical set tests/cases/model_params_tt.txt, not a fit): with the
reference stopped in lock, lock and en_pump fell 3.45 (N = 14) and 3.18 (N = 19) reference periods
after the first missing edge, against 3 (design review DR-9, R-15).

**Cause.** The first watchdog (rtl/ref_watch.sv) set ref_lost after three whole reference periods,
measured in pclk cycles, with no edge after the last edge it had seen. Two delays add to that: the
two-flop synchroniser of the reference's toggle (up to two pclk cycles, two thirds of a period at
N = 14, where P = 3 pclk cycles make a period), and the ring's fall once the reference stops: the
PFD holds dn, vctrl (on C2) reaches the pump's clamp within a few ns and pclk runs up to about
17 % slow, so three periods counted in pclk cycles last about 3.5 real ones.

**Fix.** The watchdog trips when the third reference edge after the last one seen is due: two
measured periods with no edge (WATCH_PERIODS - 1), so that with the lag and the ring's fall it acts
within about three periods of the last edge. Normal gaps are one period +/- one pclk cycle, far from
the trip; the period is measured over four periods, and the threshold is registered.

**Run.** `build/bin/logic-bench tests/cases/model_params_tt.txt` before and after: after the fix
2.25 (N = 14) and 2.00 (N = 19) periods after the first missing edge; relock 2.57 us after the
reference's return.
