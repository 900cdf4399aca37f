# loop bench: its wall time, and why it stays over the plan

**What failed.** The loop bench is the longest CI job and starts after thirty block jobs. In the
CI run of commit 8382474 it took 20.9 to 22.8 CPU-minutes and 14.3 to 16.1 minutes of wall time a
corner (doc/notes/loop-cycles-ten.md), against about 11 minutes of wall that CI's 30 to 35 can
hold. The wall time is one chain: the fit (its runs one after another), then run A and run B of the
cycles (the settling run beside them, done 5 to 7 minutes earlier), then the replay's three decks.

**What was changed** (benches/loop.sh; no figure's definition, N, band, window or count changed):
- The band search runs its trials in pairs: each trial beside the trial that follows it if it is
  kept (at the last step, its upper neighbour). The same bands are measured as before, with the same
  deck; a kept trial then costs no run of its own: two or three pair slots instead of four or five
  runs (ss 2, tt 3, ff 3).
- The replay's three decks (pump, filter, pfd) run in the settling run's slot after it, beside run
  B, instead of after the cycles: about 15 to 25 s less on the chain.
- Runs A and B use ngspice's KLU solver: run B at ss gave the same figures to six digits (count_err,
  q_late/q_early and their expectations, spur_dbc, power_mw) and 4 % less time.

**What was tried and not kept.**
- Run B at a 5 ps largest step (ss, from the CI run's own start state): 8,580 time points against
  14,212 and 29 % less CPU, but the ring ran 0.12 % slower (4.7438 against 4.7495 GHz), about 5 ps of
  phase a cycle against run A's reference period, and sign_ok fell to 0 (q_late +0.153 fC against
  -0.317). The ring's frequency moves with the step, so run B keeps 3 ps (and run A with it).
- The tuning curve's five levels as two runs side by side (three levels and two): the two starts
  cost as much as the levels (34 and 27 CPU-s against 39 for the one run), the wall time did not
  fall, and the fourth point moved by 0.03 % (its cold start). Kept as one run.

**Why it stays over.** The chain fit, run A, run B is sequential by nature (A needs the fit's lock
voltage and code, B needs A's end state), and 90 % of run B is the evaluation of the devices
(about 1,100 transistors, 3.9 Newton iterations a time point at the 3 ps step that the ring's
frequency needs): run B alone is 9.5 to 11.5 CPU-minutes. The settling run's side of the two-core
slot has 3 to 5 minutes to spare, but no part of the chain can move into it.

**Runs** (`/usr/bin/time signoff sim signoff/pll.toml loop --corner C`, schematic; the machine at a
load of 9 to 10 on 8 cores during the runs after the change, so the CPU of each ngspice ran 10 to
20 % over its earlier figure and the wall up to 1.7 times the CPU; before: the CI run of 8382474):

| corner | run | fit (CPU s, wall s) | A | B | settle | bench CPU min | bench wall min |
|---|---|---|---|---|---|---|---|
| tt | before | 124, - | 179 | 625 | 440 | 22.8 | 16.1 |
| tt | after | 122, 111 | 155 | 691 | 507 | 25.2 | 19.4 |
| ss | before | 102, 103 | 150 | 571 | 401 | 20.7 | 14.3 |
| ss | after (sweep as two runs) | 133, 90 | 136 | 596 | 464 | 22.5 | 16.9 |
| ff | before | 128, 129 | 180 | 619 | 383 | 22.2 | 16.1 |
| ff | after (the new filter, code 44) | 162, 137 | 151 | 700 | 455 | 25.0 | 16.6 |
| ss | after (the new filter, code 54) | 107, 77 | 157 | 578 | 467 | 22.2 | 13.6 |

The figures after the change: tt band 12, code 23, lock_err_ps 5.933 (5.932 before), count_err 0,
sign_ok 1, spur_dbc -67.55, power_mw 5.081 (5.081), model_err_pct 4.18 (6.04; the replay's start,
doc/notes/loop-model-replay.md); ss band 15, code 26, lock_err_ps 8.554 (8.554), count_err 0,
sign_ok 1, spur_dbc -65.38 (-65.42), power_mw 3.570 (3.571), model_err_pct 5.72 (29.46). The ss
run had its tuning curve as two runs (its lock voltage 0.15 mV and Kvco 0.4 % off the one run's);
tt's fit table is the CI run's to seven digits. The ff run came after the filter and the trim
constant changed in the tree (R 7.8 kohm, C2 = C1/40, K0 504: spice/lpf.sp, rtl/pll_ctrl.sv), so
its figures are of that loop, not comparable with the CI run's: band 10, code 44 (21 before),
lock_err_ps 5.715 (3.602), count_err 0, sign_ok 1 (q late -0.767 fC against -0.589 expected, early
+1.910 against +1.524), spur_dbc -56.07 (-69.68), power_mw 7.355 (7.344), model_err_pct 3.46
(3.82). Its ring fit is the CI run's to seven digits. sign_ok's charge now takes C1 and C2 from
spice/lpf.sp (it had 7 pF and 0.35 pF written in the bench). A second ss run with the new filter
and the tuning curve as one run (its table the CI run's to eight digits): band 15, code 54,
lock_err_ps 9.824 (at most 10), count_err 0, sign_ok 1, spur_dbc -54.51, power_mw 3.578,
model_err_pct 6.91.
