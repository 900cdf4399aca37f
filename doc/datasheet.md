# megrim-phase: 8-phase receive-clock PLL on ASAP7 (datasheet)

An integer-N charge-pump PLL on ASAP7 low-threshold FinFETs at 0.70 V (+/-5 %, 0 to 105 C): eight
phases 45 degrees apart at 3.5 to 4.75 GHz from a 250 MHz reference, N = 4P + S = 14..19, the
shared clock of four 4x-oversampling receive lanes at 7 to 9.5 Gb/s. Pre-layout: every analog
block is a hand-written SPICE subcircuit (spice/), simulated in ngspice on the kit's predictive
models with ideal passives scaled by the corner (rs, cs) and 0.15 fF of wire on every local net;
the control logic is SystemVerilog (rtl/pll_ctrl.sv); loop dynamics, lock time and random jitter
come from the loop model (model/), its parameters fitted on the schematics at each corner.

The tables between "generated" markers are written by `make datasheet` (doc/tools/datasheet.py)
from one sign-off run; everything else is written by hand. Each figure says whether it is from the
schematic or the model. Random jitter is an estimate.

<!-- generated: run -->
Figures of: CI run of commit 04f5bbf (2026-12-23).
<!-- end: run -->

## Pins

Analog macro `pll` (spice/pll.sp), supply `vdd` / `vss` at 0.70 V nominal:

| pin | dir | function |
|---|---|---|
| refin | in | 250 MHz reference (CMOS), into the reference buffer |
| en_bias | in | bias enable, high: on |
| en_pump | in | PFD enable; low holds up and dn low and steers both pump currents to the dump node |
| bfast | in | high bypasses the ring's tail-gate low-pass (start-up and band search) |
| pre1, pre0 | in | filter preset: 00 released, 01 VL (0.30 VDD), 10 VM (0.50 VDD), 11 VH (0.70 VDD) |
| band3..band0 | in | ring band; a higher code is a higher frequency |
| code5..code0 | in | pump current, Icp = code x 2 Iunit, codes 20..63 in use |
| p2..p0, s1, s0 | in | divider ratio N = 4P + S |
| rstb | in | divider reset, low |
| out0..out7 | out | the eight phases (CMOS), out k at k x 45 degrees, each to four lane samplers |
| fb | out | divided feedback (N), to the PFD |
| pclk | out | prescaler output (divide by 4 or 5), the logic's count clock |
| wide | out | PFD phase error wider than its window (lock detect) |
| bias_ok | out | bias currents within 5 % of final |
| vctrl | out | control voltage (observation) |

Control logic `pll_ctrl` (rtl/pll_ctrl.sv), clocked by the buffered reference:

| port | dir | function |
|---|---|---|
| clk_ref | in | reference clock (250 MHz) |
| rst_n | in | asynchronous reset, low |
| pclk | in | prescaler output, the count clock of the band search, the gain counts and the watchdog |
| wide, bias_ok | in | from the PFD and the bias |
| wr, addr[3:0], wdata[7:0] | in | register write: a cycle with wr high writes wdata to addr |
| band[3:0], code[5:0], pre[1:0], en_pump, bfast, rstb_div, p[2:0], s[1:0] | out | to the analog macro |
| lock, lol, cal_fail, ref_lost | out | status |
| rdata[7:0] | out | the register at addr (combinational) |

Registers: 0x0 N (reset 19; writes of 14..19 accepted), 0x1 status {ref_lost, cal_fail, lol,
lock} (read only), 0x2 band, 0x3 code, 0x4 dcount[7:0] (read only); others read 0. Writing N with
the value it already holds while lock is high and cal_fail low does nothing (the loop stays locked,
no recalibration), and recalibrates, as any valid write does, when not locked or with cal_fail set.
Status is read in the clk_ref domain, ref_lost through a two-flop synchroniser: its bits follow the
pins up to two reference cycles late and hold while the reference is stopped (the pins show a loss
at once).

## Modes

- **Calibration** (after reset or a valid write of N; the architecture, "Start-up and calibration"):
  bfast high; wait for bias_ok and at least 0.2 us; binary band search in four steps by counting
  pclk over 16 reference cycles against 4N, then the nearer of two bands, with one repeat of a
  search that lands more than a band off; bfast low and 16 cycles; counts at VL and VH over 128
  cycles (dcount); a check that the target lies inside the reach; the pump code set to
  round(K0 N / dcount), in 20..63, else `cal_fail`.
- **Lock**: presets released, pump enabled, loop closed; `lock` after 64 reference cycles with
  `wide` low; `lol` on repeated wide errors or a pclk count out of range.
- **Reference loss**: a pclk-domain watchdog opens the loop (pump off) within three reference
  periods of no edge and sets `ref_lost`; the sequencer restarts calibration when the reference
  returns.
- **Refused N**: a write of N outside 14..19 is refused: N stays, the loop runs on at the old N,
  `cal_fail` is set and `lock` held low until a valid N is written and calibrated.

## Electrical characteristics

Every row of the sign-off configuration (the specification's locked rows and the project's own),
at each corner: tt (0.70 V, 25 C), ss (0.665 V, 105 C), ff (0.735 V, 0 C); block rows at 0 and
105 C of each corner, so a corner's column gives the least and greatest of its points. Worst, where
and status are signoff's own (signoff words every status "on the schematic"; the kind column says
what made the figure). The last column is the doubled wire load (cw = 0.3 fF), from the wire
load record of `make wire2` (the record "Doubled wire load" in doc/wire-load.md).

<!-- generated: rows -->
| row | figure | limit | tt | ss | ff | worst (where) | status | kind | worst at cw 0.3 fF; movement |
|---|---|---|---|---|---|---|---|---|---|
| range_low | ring.fmin_ghz | <= 3.5 GHz | 2.581 .. 2.638 | 2.368 .. 2.501 | 2.729 .. 2.78 | 2.7802 (ff temp=105) | met on the schematic | schematic, bench ring | 2.7677 GHz (ff cw=3e-16 temp=105); -0.0125 (-0.4 %) |
| range_high | ring.fmax_ghz | >= 4.75 GHz | 5.998 .. 6.223 | 5.132 .. 5.358 | 6.892 .. 7.057 | 5.132 (ss temp=105) | met on the schematic | schematic, bench ring | 5.0782 GHz (ss cw=3e-16 temp=105); -0.0538 (-1.0 %) |
| band_overlap | ring.overlap_min_pct | >= 10 % | 86.71 .. 87.61 | 85.13 .. 87.48 | 86.61 .. 87 | 85.13 (ss temp=0) | met on the schematic | schematic, bench ring | 85.103 % (ss cw=3e-16 temp=0); -0.027 (-0.0 %) |
| presc_fmax | presc.fmax_ghz | >= 6 GHz | 10 | 10 | 10 | 10 (tt temp=0) | met on the schematic | schematic, bench presc | 10 GHz (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| presc_fmin | presc.fmin_ghz | <= 3 GHz | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench presc | 1 GHz (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| presc_fmin_cal | presc.fmin_ghz | <= 2.6 GHz | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench presc | 1 GHz (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| presc_glitch | presc.glitches | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench presc | 0  (tt cw=3e-16 temp=0); +0 |
| div_ratio | div.bad_ratios | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench div | 0  (tt cw=3e-16 temp=0); +0 |
| cp_track | cp.track_err_mv | <= 10 mV | 5.67 .. 6.445 | 4.375 .. 5.29 | 8.259 .. 9.19 | 9.1901 (ff temp=105) | met on the schematic | schematic, bench cp | 9.1703 mV (ff cw=3e-16 temp=105); -0.0198 (-0.2 %) |
| bias_start | bias.start_ns | <= 300 ns | 166.9 .. 174.5 | 234.3 .. 245.3 | 119.6 .. 124.5 | 245.3 (ss temp=105) | met on the schematic | schematic, bench bias | 245.65 ns (ss cw=3e-16 temp=105); +0.35 (+0.1 %) |
| bw_low | model.bw_min_mhz | >= 5 MHz | 9.383 | 7.888 | 9.628 | 7.8879 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 7.5994 MHz (ss cw=3e-16); -0.2885 (-3.7 %) |
| bw_high | model.bw_max_mhz | <= 12 MHz | 9.591 | 9.283 | 9.819 | 9.8191 (ff) | met on the schematic | model (fitted on the schematics at the corner) | 9.9116 MHz (ff cw=3e-16); +0.0925 (+0.9 %) |
| phase_margin | model.pm_min_deg | >= 50 deg | 57.94 | 59.55 | 53.47 | 53.467 (ff) | met on the schematic | model (fitted on the schematics at the corner) | 53.524 deg (ff cw=3e-16); +0.057 (+0.1 %) |
| lock_time | model.lock_time_us | <= 4 us | 2.621 | 2.721 | 2.641 | 2.721 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 2.705 us (ss cw=3e-16); -0.016 (-0.6 %) |
| jitter | model.rj_ps | <= 3 ps | 2.357 | 2.847 | 2.09 | 2.8468 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 2.8428 ps (ss cw=3e-16); -0.004 (-0.1 %) |
| jitter_stretch (stretch) | model.rj_ps | <= 2.5 ps | 2.357 | 2.847 | 2.09 | 2.8468 (ss) | missed on the schematic (stretch) | model (fitted on the schematics at the corner) | 2.8428 ps (ss cw=3e-16); -0.004 (-0.1 %) |
| phase_spacing | phases.err_max_ps | <= 3 ps | 1.405 | 1.831 | 1.383 | 1.8313 (ss) | met on the schematic | schematic, bench phases | 1.8355 ps (ss cw=3e-16); +0.0042 (+0.2 %) |
| lock_typical | loop.lock_err_ps | <= 10 ps | 6.099 |  |  | 6.099 (tt) | met on the schematic | schematic, loop settling run (split) | 8.1916 ps (tt cw=3e-16); +2.093 (+34.3 %) |
| lock_corners | loop.lock_err_ps | <= 10 ps | 6.099 | 8.143 | 4.438 | 8.1433 (ss) | met on the schematic | schematic, loop settling run (split) | 8.718 ps (ss cw=3e-16); +0.5747 (+7.1 %) |
| loop_count | loop.count_err | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | schematic, loop cycles (all transistors) | 0  (tt cw=3e-16); +0 |
| loop_sign | loop.sign_ok | >= 1 | 1 | 1 | 1 | 1 (tt) | met on the schematic | schematic, loop cycles (all transistors) | 1  (tt cw=3e-16); +0 (+0.0 %) |
| ref_spur | loop.spur_dbc | <= -35 dBc | -62.08 | -60.7 | -60.51 | -60.513 (ff) | met on the schematic | schematic, loop cycles (all transistors) | -59.481 dBc (ff cw=3e-16); +1.032 (+1.7 %) |
| power | loop.power_mw | <= 36 mW | 5.091 |  |  | 5.0907 (tt) | met on the schematic | schematic, loop cycles (all transistors) | 5.1636 mW (tt cw=3e-16); +0.0729 (+1.4 %) |
| model_agreement | loop.model_err_pct | <= 20 % | 2.007 | 1.81 | 1.367 | 2.0071 (tt) | met on the schematic | model against the split settling run (its ring and divider the model's fit: pump, filter and PFD compared) | 4.1966 % (ss cw=3e-16); +2.19 (+109.1 %) |
| logic_bench | logic.failures | <= 0 | 0 |  |  | 0 (tt) | met | logic bench (model fits of tt, ss, ff) | (no transistors) |
| logic_reset | logic.x_outputs | <= 0 | 0 |  |  | 0 (tt) | met | logic bench (model fits of tt, ss, ff) | (no transistors) |
| flow_setup | flow.setup_slack_ns | >= 0 ns | 0.04953 |  |  | 0.04953 (tt) | met | logic flow | (no transistors) |
| flow_hold | flow.hold_slack_ns | >= 0 ns | 0.02243 |  |  | 0.02243 (tt) | met | logic flow | (no transistors) |
| flow_route | flow.route_violations | <= 0 | 0 |  |  | 0 (tt) | met | logic flow | (no transistors) |
| pfd_reset_min | pfd.reset_min_ps | >= 30 ps | 39.1 .. 41.3 | 45.76 .. 48.82 | 35.24 .. 36.86 | 35.236 (ff temp=0) | met on the schematic | schematic, bench pfd | 36.938 ps (ff cw=3e-16 temp=0); +1.702 (+4.8 %) |
| pfd_reset_max | pfd.reset_max_ps | <= 60 ps | 40.05 .. 42.55 | 46.78 .. 50.19 | 36.09 .. 38.03 | 50.19 (ss temp=105) | met on the schematic | schematic, bench pfd | 53.555 ps (ss cw=3e-16 temp=105); +3.365 (+6.7 %) |
| pfd_wide_zero | pfd.wide_zero | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench pfd | 0  (tt cw=3e-16 temp=0); +0 |
| pfd_wide_pos40 | pfd.wide_pos40 | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| pfd_wide_neg40 | pfd.wide_neg40 | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| pfd_en_off | pfd.en_off | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| pfd_up_leads | pfd.up_leads | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| cp_mismatch | cp.updn_mismatch_window_pct | <= 3 % | 0.7774 .. 0.9232 | 0.7408 .. 1.002 | 0.7837 .. 0.924 | 1.002 (ss temp=105) | met on the schematic | schematic, bench cp | 1.0008 % (ss cw=3e-16 temp=105); -0.0012 (-0.1 %) |
| lpf_preset | lpf.settle_mv | <= 2 mV | 0.1085 .. 0.1359 | 1.352 .. 1.452 | 0.0019 .. 0.0023 | 1.4519 (ss temp=105) | met on the schematic | schematic, bench lpf | 1.4626 mV (ss cw=3e-16 temp=105); +0.0107 (+0.7 %) |
| lpf_leak | lpf.leak_na | <= 10 nA | 0.5624 .. 2.16 | 0.3441 .. 2.051 | 0.9629 .. 2.418 | 2.4178 (ff temp=105) | met on the schematic | schematic, bench lpf | 2.4178 nA (ff cw=3e-16 temp=105); +0 (+0.0 %) |
| dff_qb_droop | dff.qb_droop_pct | <= 10 % | 7.213 .. 7.782 | 6.971 .. 7.486 | 7.789 .. 8.129 | 8.129 (ff temp=0) | met on the schematic | schematic, bench dff | 6.318 % (ff cw=3e-16 temp=0); -1.811 (-22.3 %) |
| dff_clk_to_q | dff.clk_to_q_ps | <= 25 ps | 10.19 .. 11.41 | 12.52 .. 14.02 | 8.58 .. 9.61 | 14.02 (ss temp=105) | met on the schematic | schematic, bench dff | 17.87 ps (ss cw=3e-16 temp=105); +3.85 (+27.5 %) |
| presc_node_droop | presc.node_droop_pct | <= 10 % | 7.497 .. 8.148 | 7.34 .. 7.908 | 7.738 .. 8.397 | 8.397 (ff temp=0) | met on the schematic | schematic, bench presc | 6.613 % (ff cw=3e-16 temp=0); -1.784 (-21.2 %) |
| model_drift | model.drift_pct | <= 3 % | 0.6396 | 1.51 | 1.246 | 1.5096 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 1.519 % (ss cw=3e-16); +0.0094 (+0.6 %) |
| model_kvco_drift | model.kvco_drift_pct | <= 10 % | 3.727 | 3.266 | 4.406 | 4.4061 (ff) | met on the schematic | model (fitted on the schematics at the corner) | 4.269 % (ff cw=3e-16); -0.1371 (-3.1 %) |
| model_drift_fail | model.drift_fail | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | model (fitted on the schematics at the corner) | 0  (tt cw=3e-16); +0 |
| cycles_model | loop.cycles_model_err_pct | <= 20 % | 3.779 | 5.245 | 2.366 | 5.2454 (ss) | met on the schematic | model against the ten all-transistor cycles | 10.318 % (ss cw=3e-16); +5.073 (+96.7 %) |
| loop_trim | loop.trim_clipped | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | schematic, loop fit | 0  (tt cw=3e-16); +0 |
| ring_kvco_b0 | ring.kvco_b0_ghz_per_v | >= 0.1 GHz/V | 4.198 .. 4.41 | 3.859 .. 4.006 | 4.293 .. 4.583 | 3.8591 (ss temp=105) | met on the schematic | schematic, bench ring | 3.8332 GHz/V (ss cw=3e-16 temp=105); -0.0259 (-0.7 %) |
| ring_kvco_b1 | ring.kvco_b1_ghz_per_v | >= 0.1 GHz/V | 4.288 .. 4.513 | 3.924 .. 4.065 | 4.402 .. 4.708 | 3.9239 (ss temp=105) | met on the schematic | schematic, bench ring | 3.8951 GHz/V (ss cw=3e-16 temp=105); -0.0288 (-0.7 %) |
| ring_kvco_b2 | ring.kvco_b2_ghz_per_v | >= 0.1 GHz/V | 4.394 .. 4.629 | 4.017 .. 4.161 | 4.522 .. 4.848 | 4.0169 (ss temp=105) | met on the schematic | schematic, bench ring | 3.9861 GHz/V (ss cw=3e-16 temp=105); -0.0308 (-0.8 %) |
| ring_kvco_b3 | ring.kvco_b3_ghz_per_v | >= 0.1 GHz/V | 4.537 .. 4.772 | 4.144 .. 4.31 | 4.671 .. 5.002 | 4.1445 (ss temp=105) | met on the schematic | schematic, bench ring | 4.1154 GHz/V (ss cw=3e-16 temp=105); -0.0291 (-0.7 %) |
| ring_kvco_b4 | ring.kvco_b4_ghz_per_v | >= 0.1 GHz/V | 4.639 .. 4.893 | 4.206 .. 4.363 | 4.801 .. 5.155 | 4.2062 (ss temp=105) | met on the schematic | schematic, bench ring | 4.1771 GHz/V (ss cw=3e-16 temp=105); -0.0291 (-0.7 %) |
| ring_kvco_b5 | ring.kvco_b5_ghz_per_v | >= 0.1 GHz/V | 4.782 .. 5.055 | 4.362 .. 4.54 | 4.957 .. 5.324 | 4.3616 (ss temp=105) | met on the schematic | schematic, bench ring | 4.3214 GHz/V (ss cw=3e-16 temp=105); -0.0402 (-0.9 %) |
| ring_kvco_b6 | ring.kvco_b6_ghz_per_v | >= 0.1 GHz/V | 4.931 .. 5.208 | 4.477 .. 4.671 | 5.119 .. 5.499 | 4.4771 (ss temp=105) | met on the schematic | schematic, bench ring | 4.4369 GHz/V (ss cw=3e-16 temp=105); -0.0402 (-0.9 %) |
| ring_kvco_b7 | ring.kvco_b7_ghz_per_v | >= 0.1 GHz/V | 5.048 .. 5.345 | 4.541 .. 4.719 | 5.278 .. 5.696 | 4.5414 (ss temp=105) | met on the schematic | schematic, bench ring | 4.5111 GHz/V (ss cw=3e-16 temp=105); -0.0303 (-0.7 %) |
| ring_kvco_b8 | ring.kvco_b8_ghz_per_v | >= 0.1 GHz/V | 5.201 .. 5.518 | 4.664 .. 4.847 | 5.464 .. 5.917 | 4.6635 (ss temp=105) | met on the schematic | schematic, bench ring | 4.6318 GHz/V (ss cw=3e-16 temp=105); -0.0317 (-0.7 %) |
| ring_kvco_b9 | ring.kvco_b9_ghz_per_v | >= 0.1 GHz/V | 5.413 .. 5.744 | 4.877 .. 5.11 | 5.676 .. 6.147 | 4.8774 (ss temp=105) | met on the schematic | schematic, bench ring | 4.8352 GHz/V (ss cw=3e-16 temp=105); -0.0422 (-0.9 %) |
| ring_kvco_b10 | ring.kvco_b10_ghz_per_v | >= 0.1 GHz/V | 5.594 .. 5.952 | 5.013 .. 5.269 | 5.886 .. 6.391 | 5.0133 (ss temp=105) | met on the schematic | schematic, bench ring | 4.9644 GHz/V (ss cw=3e-16 temp=105); -0.0489 (-1.0 %) |
| ring_kvco_b11 | ring.kvco_b11_ghz_per_v | >= 0.1 GHz/V | 5.755 .. 6.112 | 5.072 .. 5.284 | 6.09 .. 6.631 | 5.0718 (ss temp=105) | met on the schematic | schematic, bench ring | 5.0219 GHz/V (ss cw=3e-16 temp=105); -0.0499 (-1.0 %) |
| ring_kvco_b12 | ring.kvco_b12_ghz_per_v | >= 0.1 GHz/V | 6.005 .. 6.436 | 5.349 .. 5.658 | 6.39 .. 6.955 | 5.3489 (ss temp=105) | met on the schematic | schematic, bench ring | 5.3148 GHz/V (ss cw=3e-16 temp=105); -0.0341 (-0.6 %) |
| ring_kvco_b13 | ring.kvco_b13_ghz_per_v | >= 0.1 GHz/V | 6.149 .. 6.587 | 5.398 .. 5.625 | 6.634 .. 7.269 | 5.3983 (ss temp=105) | met on the schematic | schematic, bench ring | 5.3432 GHz/V (ss cw=3e-16 temp=105); -0.0551 (-1.0 %) |
| ring_kvco_b14 | ring.kvco_b14_ghz_per_v | >= 0.1 GHz/V | 6.366 .. 6.837 | 5.56 .. 5.791 | 6.95 .. 7.605 | 5.5598 (ss temp=105) | met on the schematic | schematic, bench ring | 5.5158 GHz/V (ss cw=3e-16 temp=105); -0.044 (-0.8 %) |
| ring_kvco_b15 | ring.kvco_b15_ghz_per_v | >= 0.1 GHz/V | 6.76 .. 7.345 | 5.943 .. 6.362 | 7.305 .. 8.094 | 5.9431 (ss temp=105) | met on the schematic | schematic, bench ring | 5.9012 GHz/V (ss cw=3e-16 temp=105); -0.0419 (-0.7 %) |
| ring_tune | ring.tune_min_pct | >= 10 % | 15.84 .. 15.88 | 13.82 .. 14.84 | 15.95 .. 17.18 | 13.819 (ss temp=0) | met on the schematic | schematic, bench ring | 13.806 % (ss cw=3e-16 temp=0); -0.013 (-0.1 %) |
| ring_step | ring.step_max_pct | <= 8 % | 4.674 .. 4.78 | 4.255 .. 4.396 | 5.21 .. 5.328 | 5.3283 (ff temp=0) | met on the schematic | schematic, bench ring | 5.2935 % (ff cw=3e-16 temp=0); -0.0348 (-0.7 %) |
| ring_ctf | ring.ctf_pf | >= 2 pF | 7.559 .. 7.566 | 8.678 .. 8.683 | 6.444 .. 6.453 | 6.444 (ff temp=105) | met on the schematic | schematic, bench ring | 6.4442 pF (ff cw=3e-16 temp=105); +0.0002 (+0.0 %) |
| phbuf_power | ring.phbuf_power_uw | <= 130 uW | 107.8 .. 114.6 |  |  | 114.65 (tt temp=105) | met on the schematic | schematic, bench ring | 118.95 uW (tt cw=3e-16 temp=105); +4.3 (+3.8 %) |
| bias_ok_early | bias.ok_early | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench bias | 0  (tt cw=3e-16 temp=0); +0 |
| bias_ok_dead | bias.ok_when_dead | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench bias | 0  (tt cw=3e-16 temp=0); +0 |
| bias_iunit | bias.iunit_err_pct | >= -5 <= 5 % | 0.919 .. 2.171 | 0.2563 .. 1.558 | 1.405 .. 2.596 | 2.5958 (ff temp=105) | met on the schematic | schematic, bench bias | 2.5958 % (ff cw=3e-16 temp=105); +0 (+0.0 %) |
| bias_ibias | bias.ibias_ua | >= 35 <= 100 uA | 49.26 .. 68.49 | 39.14 .. 55.8 | 66.52 .. 87.92 | 39.137 (ss temp=105) | met on the schematic | schematic, bench bias | 39.137 uA (ss cw=3e-16 temp=105); +0 (+0.0 %) |
<!-- end: rows -->

Rows not met or not built stand in signoff/pending with their reasons.

## Power and bias currents

As the benches print them, schematic, least..greatest over each corner's points. The loop's
figure is the whole analog macro in a closed-loop run at 4.75 GHz (N = 19); the others are the
block alone in its bench, loaded as in the loop.

<!-- generated: power -->
| figure | what | tt | ss | ff |
|---|---|---|---|---|
| loop.power_mw | every analog block, closed loop at 4.75 GHz, N = 19 (mW) | 5.091 | 3.579 | 7.356 |
| ring.ring_power_mw | vco alone, band nearest 4.75 GHz, VM (mW) | 2.917 .. 3.252 | 2.035 .. 2.299 | 4.294 .. 4.675 |
| ring.phbuf_power_uw | one lane phase buffer with its four sampler loads, same point (uW) | 107.8 .. 114.6 | 74.88 .. 78.93 | 157.7 .. 168.8 |
| div.power_uw | divider, N = 19 at 6.0 GHz input (uW) | 20.73 .. 22.15 | 17.51 .. 18.57 | 25.62 .. 27.08 |
| presc.power_uw | presc45 alone at 4.8 GHz, divide by 4 (uW) | 7.437 .. 7.984 | 6.533 .. 6.845 | 8.943 .. 9.397 |
| bias.ibias_ua | bias current into the vco (uA) | 49.26 .. 68.49 | 39.14 .. 55.8 | 66.52 .. 87.92 |
| bias.iunit_ua | unit current into the pump (uA) | 4.71 .. 4.768 | 3.704 .. 3.752 | 6.211 .. 6.284 |
| cp.icp_ua_code40 | pump current at code 40, VM (uA) | 19.1 .. 19.52 | 14.9 .. 15.24 | 25.36 .. 25.88 |
<!-- end: power -->

## Random jitter by source

The loop model's estimate (bench model), integrated from 100 kHz to 125 MHz at the N with the
largest total at each corner; each source's output phase noise shaped by the loop at that N's
trim, every device's noise in exactly one line (definitions, model.rj_ps every line). ring: the
ring's own devices through its impulse sensitivity and .noise; tail: the tails' gate line (the
tail filter's resistor with the bias) as frequency modulation through its measured df/dv; load:
the replica that sets the loads' gate line, the same way; vtoi: the V-to-I chain and its mirror
referred to vctrl, through the lock point's Kvco; pump: its .noise while both currents flow; R:
the filter resistor's thermal noise; ref: the specification's -150 dBc/Hz floor; div (divider,
PFD and reference buffer) and buf (the phase buffers) are the architecture's allocations, not
measured. The phase-noise curves by source are doc/plots/phase_noise_*.png.

<!-- generated: jitter -->
| corner | N (largest total) | total rj (ps) | by source (ps, RSS to the total) |
|---|---|---|---|
| tt | 14 | 2.357 | ring 1.75, tail 0.03, fm 0.16, pump 0.96, R 1.08, ref 0.13, div 0.54, buf 0.30 |
| ss | 18 | 2.847 | ring 2.09, tail 0.04, fm 0.12, pump 1.29, R 1.30, ref 0.13, div 0.52, buf 0.30 |
| ff | 18 | 2.090 | ring 1.55, tail 0.03, fm 0.18, pump 0.77, R 0.96, ref 0.14, div 0.57, buf 0.30 |
<!-- end: jitter -->

## Area (estimate)

Counted by doc/tools/area.py from spice/ (its header states the rules): transistors at nfin x
27 nm fin pitch x 54 nm contacted gate pitch x (l / 20 nm); capacitors as MOS capacitance at the
gate capacitance of a fin (0.09 fF at l = 40 nm); resistors at 500 ohm/sq, 54 nm wide on a 108 nm
pitch. Device area only: wells, taps, guard rings and routing come on top. The filter and
tail-filter capacitors (Ctf is drawn as a capacitor, not a MOS gate, for its leakage: spice/vco.sp)
would be MOM or MOS in a layout; as MOS they dominate the total.

<!-- generated: area -->
| block | instances | fins | transistors (um2) | capacitance (pF) | capacitors as MOS (um2) | resistance (kohm) | resistors (um2) | block total (um2) |
|---|---|---|---|---|---|---|---|---|
| refbuf | 1 | 18 | 0.03 | 0.00 | 0.0 | 0.0 | 0.00 | 0.03 |
| pfd | 1 | 243 | 0.46 | 0.00 | 0.0 | 0.0 | 0.00 | 0.46 |
| cp | 1 | 856 | 4.40 | 6.20 | 200.9 | 202.0 | 2.36 | 207.64 |
| lpf | 1 | 1038 | 1.51 | 7.32 | 237.2 | 108.1 | 1.26 | 239.94 |
| bias | 1 | 309 | 1.08 | 0.80 | 25.9 | 2835.0 | 33.07 | 60.07 |
| vco | 1 | 12357 | 35.85 | 7.50 | 243.0 | 2503.5 | 29.20 | 308.05 |
| phbuf | 16 | 2784 | 14.04 | 0.80 | 25.9 | 131.2 | 1.53 | 41.49 |
| clk_load | 7 | 210 | 0.31 | 0.00 | 0.0 | 0.0 | 0.00 | 0.31 |
| divider | 1 | 419 | 0.87 | 0.00 | 0.0 | 0.0 | 0.00 | 0.87 |
| **analog total** | | | | | | | | **859** |
<!-- end: area -->

Logic `pll_ctrl`: through the stock OpenROAD flow on the ASAP7 cells (flow/, bench flow; CI run of
commit 5904302): core 1146.3 um2 at 25 % utilisation, standard cells 322.5 um2, 2870 cells (taps,
fillers, the clock tree and repair buffers counted); setup slack 56 ps at the slow corner and hold
slack 23 ps at the fast corner with the 5 % derate, 0 detailed-route violations.

Total (estimate): about 2000 um2, the analog blocks' device area of the table above (860 um2,
devices only) and the logic's core (1146 um2, placed and routed at 25 % utilisation); wells, taps,
guard rings, the analog routing and the macro's assembly are not counted.

Layout: doc/plots/layout.png, the logic's routed block (`flow/run.sh --png` on a run of the same
flow configuration and logic; the analog blocks have no layout: pre-layout design).

## Plots

From the same run as the tables (each plot's title names its run):

- Tuning curves, 16 bands at the corner's own temperature: doc/plots/tuning_tt.png, tuning_ss.png,
  tuning_ff.png (schematic).
- Lock transient after a phase step, schematic settling run and the model's replay:
  doc/plots/lock_transient.png.
- Phase noise by source: doc/plots/phase_noise_tt.png, _ss, _ff (model estimate).
- Phase spacing over the mismatch seeds: doc/plots/phase_spacing.png (schematic).
