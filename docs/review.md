# Design review table

Each finding of the design review of the plan (DR-1 to DR-11) and each case of the second review,
with the test or run that shows it and its state. "Schematic" figures come from transistor
simulation in ngspice; the runs are `signoff sim signoff/pll.toml BENCH --corner C` while designing
and the whole `signoff run signoff/pll.toml` of one CI run on a clean clone of commit df5ea0e
(2026-12-21), which gave every figure quoted below unless a row says otherwise. Where a test does not exist yet the row says so.

## First review (findings DR-1 to DR-11)

| id | finding | test or run | state |
|---|---|---|---|
| DR-1 | Kvco sign; loads starved by vctrl | ring bench prints kvco_bK_ghz_per_v for every band (local slope at VM); loop bench: the settling run locks only with the right sign; `loop_sign` row (loop.sign_ok, all-transistor cycles) | met where run: kvco_bK > 0 in every band at every corner, hot and cold, 1.70 to 7.62 GHz/V (ring, tt ss ff; rows ring_kvco_b0..15); the settling run locks at every corner and sign_ok = 1 (loop, tt ss ff) |
| DR-2 | edge bands and out-of-range targets | logic cases N = 13, N = 20, unreachable target, ff N = 14 edge | not built yet: the logic does not exist (pending) |
| DR-3 | lock window inside the PFD reset; LOL count | pfd bench: rows pfd_wide_zero, pfd_wide_pos40, pfd_wide_neg40 at every corner, hot and cold; logic cases N = 14 and 19 in lock | met: wide low at 0 ps, high at +40 and -40 ps at all six points (pfd, tt ss ff); logic cases not built yet |
| DR-4 | phase spacing counts two buffers | `phase_spacing` row, 30 seeds, every corner | not built yet: the phases bench does not exist (pending) |
| DR-5 | Kvco counts before C1 settled | lpf bench: row lpf_preset (vctrl within 2 mV of the tap 10 ns after a preset step); model case not built | met: vctrl within 1.34 mV of the tap 10 ns after a preset step at every corner, hot and cold, with the disabled pump attached (lpf, CI run of commit df5ea0e); the model case is not built |
| DR-6 | bandwidth budget left out terms | `bw_low`, `bw_high`, `phase_margin` rows (model) | not built yet: the model does not exist (pending) |
| DR-7 | closed loop on transistors does not fit CI | the 10 ns all-transistor slice timed (docs/notes/loop-slice-timing.md); CI runs the split loop; `make loop-full` keeps the all-transistor settling run | done: a 9 ns all-transistor slice cost 152 s of CPU (33 ms a time point); the whole settling run would take about 2.3 hours a corner, so CI runs the split; `make loop-full` exists and has not been run (pending: loop-full) |
| DR-8 | jitter budget optimistic | jitter estimate from the ring's impulse sensitivity and .noise (docs/jitter-budget.md); `jitter` row (model) not built | estimate made, over budget: 2.89 to 4.20 ps rms against 1.8 ps planned and the 3 ps row; the bias current's noise through the ring's 50x tail mirror is the largest source (docs/jitter-budget.md); the model row is not built (pending) |
| DR-9 | stopped reference ran vctrl to a rail; prescaler below 3 GHz | cp clamp to 0.25..0.75 VDD (cp bench); `presc_fmin_cal` row (2.6 GHz); logic case "reference stops and returns" not built | clamp built in cp (comparators at 0.25 and 0.75 VDD); seen once, at tt 25 C, in a bench run that then stalled: vctrl held at 0.524 V and 0.172 V against 0.525 and 0.175 V; presc_fmin_cal met (1.0 GHz, the grid's end, every corner); the logic case is not built |
| DR-10 | dump follower cannot follow the window | `cp_track` row: abs(v(dump) - v(vctrl)) <= 10 mV at VL, VM, VH, every code | met: 3.88 to 9.35 mV at VL, VM, VH and every code, at every corner, hot and cold (cp, CI run of commit df5ea0e; worst ff 105 C, mostly vctrl's own step on C2 during the bench's one-sided pulse) |
| DR-11 | bias wait equal to its budget; wrong first search step final | `bias_start` row (1 us supply ramp, both temperatures); logic case with a late bias_ok not built | met: bias_ok is high when the supply reaches 90 % at every corner, hot and cold (bias, tt ss ff: start_ns 0); the logic case is not built |

## Second review (cases 1 to 5)

| case | what held for the plan | where it is handled | state |
|---|---|---|---|
| 1 | the prescaler needs a rail-to-rail clock from the ring, and whatever drives it loads one phase more than the others | the top level (spice/pll.sp) has four divider-tap buffers, one a differential pair of the ring, so every ring node carries the same load: tap 0 clocks the prescaler, taps 1 to 3 drive `clk_load`, real gates equal to the prescaler's clock pin; the ring bench and the loop's fit load the ring the same way | fixed in the circuit; the phases bench that must include the taps and their loads is not built yet (pending: phases bench, with that rule) |
| 2 | an exact pclk count over 16 reference cycles can read 16P +/- 1 in lock when the sampling instant sits on a pclk edge | rule for the logic: LOL on a count outside 16P +/- 1, smaller errors left to `wide`; logic-bench cases sweeping the pclk-to-reference phase with jitter | not built yet (pending: logic) |
| 3 | the band is chosen once; a warm-up or supply drift at a fixed band can take vctrl out of its window | rule for the ring and the model: budget the drift at a fixed band over 0 to 105 C and +/-5 % supply, and a case that calibrates at each extreme and holds lock at the other with codes frozen | still open, and worse than the case says: at tt the band nearest 4.75 GHz is 14 at 0 C and 10 at 105 C (ring bench, band475), about 25 % of drift at a fixed band against about +/-6 to +/-12 % of tuning, so a band chosen cold cannot hold lock hot; the ring's temperature coefficient (bias's current rises hot) has to come down, or the logic must re-run the band search on a vctrl that nears its window's edge (pending: band-drift) |
| 4 | presets fought a live pump during calibration | pfd `en`: low holds up and dn low (both pump currents to the dump) and the flops reset; row pfd_en_off; the loop bench keeps `en` low until the presets are released | fixed in the circuit (row pfd_en_off); the model's ladder resistance and residual current are not built yet (pending: model) |
| 5 | a refused N sets no flag | rule for the logic: a refused N (13, 20) sets cal_fail and clears lock until a valid N is written and calibrated; logic-bench cases N = 13 and N = 20 check both flags | not built yet (pending: logic) |
