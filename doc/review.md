# Design review table

Each finding of the design review of the plan (DR-1 to DR-11), each case of the second review and
each finding of the review of the first loop (R-1 to R-18), with the test or run that shows it and
its state. "Schematic" figures come from transistor simulation in ngspice, "model" figures from the
loop model (bench model, an estimate where it says so); the runs are `signoff sim signoff/pll.toml
BENCH --corner C` made while repairing each block on the tree of this change (2026-12-22) and the
logic bench with the fits of model/fits; the CI run that closes the change is named in the README.
Where a test does not exist yet the row says so.

## First review (findings DR-1 to DR-11)

| id | finding | test or run | state |
|---|---|---|---|
| DR-1 | Kvco sign; loads starved by vctrl | ring bench prints kvco_bK_ghz_per_v for every band (local slope at VM); loop bench: the settling run locks only with the right sign; `loop_sign` row (loop.sign_ok, all-transistor cycles, now with at least half the expected charge); logic case dcount <= 0 | met: kvco_bK > 0 in every band at every corner, hot and cold, 3.97 GHz/V at least (ring, tt ss ff; rows ring_kvco_b0..15); sign_ok = 1 at tt, ss, ff (loop); logic cases dcount_negative and dcount_flat give cal_fail (logic) |
| DR-2 | edge bands and out-of-range targets | logic cases refuse_n13/n20 (from reset and in lock), unreach_low, unreach_high, ff_n14_edge (bench logic, with the fits of tt, ss and ff in model/fits) | met: every case passes (logic: failures = 0 of 44 cases) |
| DR-3 | lock window inside the PFD reset; LOL count | pfd bench: rows pfd_wide_zero, pfd_wide_pos40, pfd_wide_neg40 at every corner, hot and cold; logic cases hold_* (N = 14..19 in lock, the pclk-to-reference phase swept over a pclk period with seeded jitter: no LOL; LOL count 16P +/- 1) | met: wide low at 0 ps, high at +40 and -40 ps at all six points (pfd, tt ss ff; CI run of 5904302) with the reset into a gate capacitor, whose wide detector delays by a copy of the reset's inverter dl, not of the capacitor (doc/notes/pfd-reset-wire2.md); hold cases pass at every N and fit (logic) |
| DR-4 | phase spacing counts two buffers | `phase_spacing` row, 30 seeds, every corner | met: err_max_ps 1.40 tt, 1.83 ss, 1.38 ff against 3 ps (phases, 30 seeds x 8 pairs, schematic; CI run of 8296c0a) |
| DR-5 | Kvco counts before C1 settled | lpf bench: row lpf_preset (vctrl within 2 mV of the tap 10 ns after a preset step), now with the real pump biased and the vco input; the model presets both filter nodes through the ladder resistance that its bench measures | met: 1.46 mV worst (lpf, ss 105 C); the model carries lpf.ladder_r (bench model) |
| DR-6 | bandwidth budget left out terms | `bw_low`, `bw_high`, `phase_margin` rows (model, after the logic's trim, every N) | met (model, bench model, tt ss ff): fc 5.78 to 7.15 MHz, PM 56.4 deg at least |
| DR-7 | closed loop on transistors does not fit CI | the 10 ns all-transistor slice timed (doc/notes/loop-slice-timing.md); CI runs the split loop; `make loop-full` keeps the all-transistor settling run | done: a 9 ns all-transistor slice cost 152 s of CPU (33 ms a time point); the whole settling run would take about 2.3 hours a corner, so CI runs the split; `make loop-full` on the circuits of the CI runs of 5904302 and 50afa5d (tree a1d6d22), 60 to 67 CPU-minutes a corner: lock_err_ps 5.36 / 7.19 / 3.40 ps at tt / ss / ff (limit 10), full against split 1.6 to 3.0 %, the model's replay against the full run 2.4 to 4.5 % (doc/loop-full.md) |
| DR-8 | jitter budget optimistic | jitter estimate from the ring's impulse sensitivity and .noise (doc/jitter-budget.md); `jitter` row (model estimate, every source shaped by the loop) | met on the estimate after three attempts: 2.85 ps at ss, 2.36 tt, 2.09 ff against 3 ps (model estimate; CI run of 5904302; doc/notes/jitter-attempt-3.md); the stretch 2.5 ps is missed at ss |
| DR-9 | stopped reference ran vctrl to a rail; prescaler below 3 GHz | cp clamp to 0.25..0.75 VDD; `presc_fmin_cal` row (2.6 GHz, every 0.2 GHz point from 2.6 simulated); logic cases ref_stop_* (reference stops 1 us and returns) | presc_fmin_cal met (1.0 GHz, presc, every corner, hot and cold); ref_stop cases pass at every fit: lock and en_pump low within 1.72 to 2.25 reference periods, relock 2.53 to 2.74 us after the return (logic) |
| DR-10 | dump follower cannot follow the window | `cp_track` row: abs(v(dump) - v(vctrl)) <= 10 mV at VL, VM, VH, every code, the pump loaded by the lpf cell and the vco input | met: 4.38 to 9.19 mV (cp, tt ss ff, 0 and 105 C; CI run of 5904302) with C2 = 0.32 pF; C2 = 0.175 pF had given 14.4 mV at ff 105 C (doc/notes/cp-track-c2.md) |
| DR-11 | bias wait equal to its budget; wrong first search step final | `bias_start` row (1 us supply ramp, both temperatures), bias loaded by the vco and the pump; the sequencer waits for bias_ok and at least 0.2 us; logic cases late_bias and recount_off | met: bias_start 120 to 245 ns (bias, tt ss ff); late_bias and recount_off pass (logic) |

## Second review (cases 1 to 5)

| case | what held for the plan | where it is handled | state |
|---|---|---|---|
| 1 | the prescaler needs a rail-to-rail clock from the ring, and whatever drives it loads one phase more than the others | the top level (spice/pll.sp) has eight divider-tap buffers, one on each ring node as inp: tap 0 clocks the prescaler, taps 1 to 7 drive `clk_load`, real gates equal to the prescaler's clock pin, so every ring node and every buffer output carries the same load (design review R-7); the ring bench and the loop's fit load the ring the same way | fixed in the circuit; the phases bench includes the taps and their loads: err_max_ps <= 1.83 ps (CI run of 5904302) |
| 2 | an exact pclk count over 16 reference cycles can read 16P +/- 1 in lock when the sampling instant sits on a pclk edge | the logic: LOL on a count outside 16P +/- 1, smaller errors left to `wide` (rtl/lock_det.sv); logic cases hold_* sweep the pclk-to-reference phase over a pclk period with seeded jitter at N = 14..19 | met: no LOL in any hold case (logic) |
| 3 | the band is chosen once; a warm-up or supply drift at a fixed band can take vctrl out of its window | the ring's drift at a fixed band cut by the bias's falling branch (R-1); the model's drift cases calibrate at the corner's temperature and move to the far end of 0..105 C with codes frozen, every N | met (model, bench model): drift_pct 0.64 to 1.51 %, kvco_drift_pct 3.26 to 4.40 %, drift_fail 0 at tt, ss, ff |
| 4 | presets fought a live pump during calibration | pfd `en`: low holds up and dn low (both pump currents to the dump) and the flops reset; row pfd_en_off; the logic holds en_pump low while a preset is on; the model presets through the measured ladder resistance with the released leakage | fixed (row pfd_en_off met at every corner; the model carries lpf.ladder_r and lpf.leak) |
| 5 | a refused N sets no flag | the logic's register block refuses N outside 14..19: cal_fail set, lock low, the loop runs on at the old N until a valid N is written and calibrated; logic cases refuse_n13 and refuse_n20, from reset and in lock | met (logic) |

## Review of the first loop (findings R-1 to R-18)

Figures named "(bench, corners)" come from `signoff sim signoff/pll.toml BENCH --corner C` runs made
while repairing each block on the tree of this change; the CI run that closes it is named in the
README. "Model" figures are the loop model's (bench model), "schematic" ones transistor simulation.

| id | finding | test or run | state |
|---|---|---|---|
| R-1 | the ring drifted +25 % over 0..105 C at a fixed band | bias sums a falling-with-temperature branch (Vsg/R of a weak-inversion PMOS) with the beta multiplier's PTAT current (spice/bias.sp); model rows model_drift (drift_pct <= 3) and model_drift_fail (calibrate at the corner's temperature, move to the far end with codes frozen, N 14..19) | met (model, bench model, tt ss ff): drift_pct 0.63 / 1.47 / 1.24 %, drift_fail 0 at every corner; the ring bench's own figure over all 16 bands 0.93 / 1.51 / 1.21 % (schematic, not a row) |
| R-2 | no device had junction areas | one per-fin source/drain geometry (spice/junction.inc, from the kit's layout rules: fin pitch and contacted gate pitch) on every device line; `tests/junctions.sh` (make test) fails on any device line without the four parameters or with another fin count, and on its own two planted cases; every transistor row rerun | met: every device line of spice/ and benches/ carries them (make test); every transistor bench was rerun on them (the CI run in the README) |
| R-3 | the ring's tails had no headroom | tails at half the density with a wider V-to-I; ring row ring_tune (tune_min_pct >= 10) at every corner, hot and cold; loop row loop_trim (trim_clipped = 0) | met: tune_min_pct 13.7 % worst (ring, ss 0 C); tail node 0.163 V at ss 105 C; trim_clipped 0 at tt ss ff (loop) |
| R-4 | the pump matched voltages, not currents | a replica leg (one source and one sink unit, switches on) whose amplifiers hold its midpoint at vctrl by the source DAC's gate-line diode (spice/cp.sp); row cp_mismatch (<= 3 % over VL..VH and codes 20, 40, 63) at every corner, hot and cold | met: 0.74 to 1.04 % (cp, tt ss ff, 0 and 105 C), against 5.8 to 9.4 % before |
| R-5 | the released filter leaked into vctrl hot | the released ladder is held at VDD/2 by two 50 kohm resistors, so no off switch sees a floating node (spice/lpf.sp); row lpf_leak (leak_na <= 10) | met: 0.34 to 2.42 nA (lpf, tt ss ff, 0 and 105 C), against 119 nA before |
| R-6 | bias noise through the tail mirror set the jitter | tail-gate low-pass Rtf, Ctf with a bypass on `bfast` (spice/vco.sp); the logic keeps bfast high through start-up and the band search and releases it 16 cycles before the Kvco counts (logic case bfast_release); model rows jitter and lock_time | the filter and the logic's sequence are built; bfast_release passes (bench logic); lock_time met (model); jitter met at every corner on the estimate after the third attempt (2.85 ps at ss; model, CI run of 5904302) |
| R-7 | the divider taps loaded the two sides of each stage unequally | eight divider-tap buffers, one on each ring node as inp, tap 0 clocking the prescaler and taps 1..7 driving `clk_load`; each buffer's tail from its own resistor-fed diode (spice/pll.sp, spice/phbuf.sp); the phases bench | met: spacing with no mismatch <= 0.01 ps at every corner against up to 0.19 ps with four taps (a deck outside signoff, doc/notes/phbuf-tap-loads.md); the phases bench (30 seeds): err_max_ps 1.40 tt, 1.83 ss, 1.40 ff against 3 (row phase_spacing, schematic; CI run of 5904302) |
| R-8 | the PFD's minimum reset was judged on the wider pulse | pfd bench prints reset_min_ps (narrower of up and dn) and reset_max_ps (wider); rows pfd_reset_min (>= 30) and pfd_reset_max (<= 60) | met: 35.2 ps narrowest (ff 0 C), 50.2 ps widest (ss 105 C) (pfd, tt ss ff; CI run of 5904302); at twice the wire load 36.9 and 53.6 ps (doc/notes/pfd-reset-wire2.md) |
| R-9 | bias_ok could read high with the bias dead | comparators whose nodes sit on a resistor to vss (low at zero current) and a supply comparator (spice/bias.sp); the bias bench loads ibias with the vco's input and iunit with the pump's; rows bias_ok_dead, bias_ok_early, bias_iunit, bias_ibias | met at every corner, hot and cold (bias): bias_ok never high with the core dead, and rises 60 to 178 ns after both currents are within 5 % of final; bias_start 120 to 245 ns |
| R-10 | block benches did not load blocks with their next stage | cp bench: the lpf cell itself and the vco's vctrl input as vctrl's load; lpf bench: the real pump with bias on and the vco's input; bias bench: the vco's input and the cp cell | done: cp_track 4.4 to 9.2 mV with the real loads (cp, tt ss ff; CI run of 5904302) |
| R-11 | some figures could pass a broken loop | row loop_trim; spur on aligned locked cycles with the trend fitted with the tone; sign_ok needs at least half the expected charge; prescaler bench on every 0.2 GHz point of 2.6..6.0 GHz with a dead output a failing point; measurement tests with unequal pulses, negative worsts and both orders; LOOP_* aids refused under signoff | done (loop, presc, make test); the shifted spans of sign_ok are three cycles each, not five, to leave aligned locked cycles for the spur inside ten cycles (doc/notes/loop-cycles-ten.md) |
| R-12 | CI took 34 to 53 minutes | loop first in signoff/pll.toml; settling and cycles side by side; cp without breakpoint windows; div at a 2 ps step with no duplicate retries | done: the CI run of 5904302 took 26.5 minutes; the loop bench (settling and cycles side by side) 9.6 to 10.5 minutes of wall time a corner, started 6 to 10 minutes in; cp 0.7 to 0.9 minutes a point |
| R-13 | codes frozen over temperature moved the bandwidth with Kvco | row model_kvco_drift (kvco_drift_pct <= 10); the drift cases judge fc and PM at the far end | met (model, tt ss ff): kvco_drift_pct 3.76 / 3.28 / 4.15 %, drift_fail 0 |
| R-14 | the overlap row did not bound the search residual | ring row ring_step (step_max_pct <= 8); drift cases at every N 14..19 | met: step_max_pct 5.5 % worst (ring, ff 0 C); drift_fail 0 (model) |
| R-15 | on reference loss the actions sat in the stopped domain | `ref_lost` from the pclk-domain watchdog forces en low, preset VM, divider reset, lock low and lol high at the outputs, sticky until the reference domain acknowledges it through a two-flop synchroniser (rtl/ref_watch.sv, rtl/pll_ctrl.sv); logic cases ref_stop_*; flow rows with the clock groups | met in the logic bench: its cases pass with the fits of this tree (logic: 0 failures, CI run of 5904302); lock and en_pump low 1.72 to 2.25 reference periods after the first missing edge and relock 2.53 to 2.74 us after the reference returns were read on the fits before the third jitter attempt; the flow's timing with the clock groups: setup slack 56 ps (slow), hold 23 ps (fast), 0 route violations (flow; CI run of 5904302) |
| R-16 | a tail filter sized by its pole can leave the jitter unchanged | filter sized by Rtf Ctf^2 (Rtf 2.5 Mohm, Ctf 7.5 pF, a capacitor: no gate leakage); Rtf its own line of the jitter estimate (noise.tail of the model, doc/jitter-budget.md) | Rtf's line 0.22 ps at tt (estimate) against 1.05 ps with the first filter (doc/notes/ring-filter-noise.md) |
| R-17 | the CI budget did not add up | CPU time of every bench, CI wall time in the README | met for the wall time and the sum: the CI run of 8296c0a took 1590 s (26.5 minutes) on 8 cores and 169 CPU-minutes in all, build, tests and faults included (the plan: about 220 with the faults); the spec check 1207 s, the four faults 346 s side by side (README; earlier runs of 5904302 and 50afa5d: 1592 and 1764 s); still over the CPU column a job and shown out of reach (design note "CPU a job against the plan's column", three or more attempts a bench): div 3.0 to 3.3 CPU-minutes a point (plan 2), model 5.7 to 8.4 a corner (plan 5) in that run; phases 8.8 to 9.8 minutes of wall time a corner at load 10 (plan 8; 7.2 to 7.8 CPU-minutes at load 4 to 5) (pending: cpu-budget) |
| R-18 | the flip-flop's output stage did not suppress the discharge | the output stage rebuilt (node c precharged through b while the clock is low, stage 2's clocked foot shared; spice/tspc_dff.sp); bench dff (row dff_qb_droop <= 10 %, D held at 0 and 1, 3 and 6 GHz, both clock phases) and presc row presc_node_droop | met: qb_droop_pct 6.97 to 8.13 % (dff, tt ss ff, 0 and 105 C), against 57.3 % for the old cell (tt, a run outside signoff); presc node droop 7.34 to 8.40 %; clk-to-q 8.6 to 14.0 ps |

## Misses found since the review (each with its test or run)

| miss | found by | test or run | state |
|---|---|---|---|
| cp_track 14.4 mV at ff 105 C with C2 = C1/40 | CI run of 67ae169 (row cp_track) | row cp_track; C2 0.32 pF (doc/notes/cp-track-c2.md) | met: 9.19 mV at ff 105 C (cp; CI run of 5904302), 9.17 mV at 0.3 fF (doc/wire-load.md) |
| model rows without a value at ff (the kick run NaN under KLU) | CI run of 67ae169 (bench model) | the model bench at ff; solver retry (doc/notes/model-isf-klu-nan.md) | met: every model row at ff (CI run of 5904302) |
| pfd_reset_max 67.9 ps at ss 105 C at twice the wire | make wire2 (row pfd_reset_max at cw 0.3 fF) | rows pfd_reset_min and pfd_reset_max at 0.15 and 0.3 fF (doc/notes/pfd-reset-wire2.md) | met: 35.2..50.2 ps at 0.15 fF (CI run of 5904302), 36.9..53.6 ps at 0.3 fF (doc/wire-load.md) |
| the loop's settling run stalled on the new pfd's reset release (tt, ff) | `signoff sim` of bench loop | rows lock_typical and lock_corners (doc/notes/loop-settle-en-stall.md) | met: 4.44..8.14 ps (loop; CI run of 5904302) |
| bias and phases benches gave no figure at 0.3 fF (bias tt 0 C, phases ff) | make wire2 | benches bias and phases at 0.15 and 0.3 fF (doc/notes/bias-start-wire2-stall.md, phases-first-run-span.md) | met at both loads (doc/wire-load.md) |
| phbuf_power 136.1 uW at ff with rs 1.2, cs 1.15, 0 C | make crossings (point rc_slow_ff) | row phbuf_power, held at tt by the configuration (the architecture budgets the buffer at tt) | listed: a point outside the row's corner (doc/crossings.md); 114.6 uW at tt 105 C (limit 130; CI run of 5904302) |
