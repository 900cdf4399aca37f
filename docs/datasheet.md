# megrim-phase: 8-phase receive-clock PLL on ASAP7 (datasheet)

An integer-N charge-pump PLL on ASAP7 low-threshold FinFETs at 0.70 V (+/-5 %, 0 to 105 C): eight
phases 45 degrees apart at 3.5 to 4.75 GHz from a 250 MHz reference, N = 4P + S = 14..19, the
shared clock of four 4x-oversampling receive lanes at 7 to 9.5 Gb/s. Pre-layout: every analog
block is a hand-written SPICE subcircuit (spice/), simulated in ngspice on the kit's predictive
models with ideal passives scaled by the corner (rs, cs) and 0.15 fF of wire on every local net;
the control logic is SystemVerilog (rtl/pll_ctrl.sv); loop dynamics, lock time and random jitter
come from the loop model (model/), its parameters fitted on the schematics at each corner.

The tables between "generated" markers are written by `make datasheet` (docs/tools/datasheet.py)
from one sign-off run; everything else is written by hand. Each figure says whether it is from the
schematic or the model. Random jitter is an estimate.

<!-- generated: run -->
Figures of: CI run of commit 8382474 (2026-12-22) (`/tmp/ci_clone/build/signoff/pll/spec`).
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
| code5..code0 | in | pump current, Icp = code x Iunit, codes 20..63 in use |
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
lock} (read only), 0x2 band, 0x3 code, 0x4 dcount[7:0] (read only); others read 0.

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
load record of `make wire2` (the record "Doubled wire load" in docs/wire-load.md).

<!-- generated: rows -->
| row | figure | limit | tt | ss | ff | worst (where) | status | kind | worst at cw 0.3 fF; movement |
|---|---|---|---|---|---|---|---|---|---|
| range_low | ring.fmin_ghz | <= 3.5 GHz | 2.582 .. 2.639 | 2.369 .. 2.503 | 2.731 .. 2.782 | 2.7816 (ff temp=105) | met on the schematic | schematic, bench ring | not run |
| range_high | ring.fmax_ghz | >= 4.75 GHz | 6.02 .. 6.259 | 5.15 .. 5.373 | 6.935 .. 7.103 | 5.1499 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| band_overlap | ring.overlap_min_pct | >= 10 % | 86.56 .. 87.66 | 85.94 .. 86.5 | 86.23 .. 87.33 | 85.94 (ss temp=0) | met on the schematic | schematic, bench ring | not run |
| presc_fmax | presc.fmax_ghz | >= 6 GHz | 10 | 10 | 10 | 10 (tt temp=0) | met on the schematic | schematic, bench presc | not run |
| presc_fmin | presc.fmin_ghz | <= 3 GHz | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench presc | not run |
| presc_fmin_cal | presc.fmin_ghz | <= 2.6 GHz | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench presc | not run |
| presc_glitch | presc.glitches | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench presc | not run |
| div_ratio | div.bad_ratios | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench div | not run |
| cp_track | cp.track_err_mv | <= 10 mV | 5.269 .. 6.087 | 4.149 .. 5.082 | 7.754 .. 8.711 | 8.7112 (ff temp=105) | met on the schematic | schematic, bench cp | not run |
| bias_start | bias.start_ns | <= 300 ns | 166.9 .. 174.5 | 234.3 .. 245.3 | 119.6 .. 124.5 | 245.3 (ss temp=105) | met on the schematic | schematic, bench bias | not run |
| bw_low | model.bw_min_mhz | >= 5 MHz | 6.7 | 5.776 | 6.94 | 5.7761 (ss) | met on the schematic | model (fitted on the schematics at the corner) | not run |
| bw_high | model.bw_max_mhz | <= 12 MHz | 6.976 | 6.651 | 7.15 | 7.1504 (ff) | met on the schematic | model (fitted on the schematics at the corner) | not run |
| phase_margin | model.pm_min_deg | >= 50 deg | 59.77 | 60.47 | 56.36 | 56.358 (ff) | met on the schematic | model (fitted on the schematics at the corner) | not run |
| lock_time | model.lock_time_us | <= 4 us | 2.757 | 2.921 | 2.725 | 2.921 (ss) | met on the schematic | model (fitted on the schematics at the corner) | not run |
| jitter | model.rj_ps | <= 3 ps | 2.848 | 3.495 | 2.44 | 3.4949 (ss) | missed on the schematic | model (fitted on the schematics at the corner) | not run |
| jitter_stretch (stretch) | model.rj_ps | <= 2.5 ps | 2.848 | 3.495 | 2.44 | 3.4949 (ss) | missed on the schematic (stretch) | model (fitted on the schematics at the corner) | not run |
| phase_spacing | phases.err_max_ps | <= 3 ps |  |  |  |  | not measured | schematic, bench phases | not run |
| lock_typical | loop.lock_err_ps | <= 10 ps | 5.932 |  |  | 5.9324 (tt) | met on the schematic | schematic, loop settling run (split) | not run |
| lock_corners | loop.lock_err_ps | <= 10 ps | 5.932 | 8.554 | 3.602 | 8.5544 (ss) | met on the schematic | schematic, loop settling run (split) | not run |
| loop_count | loop.count_err | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | schematic, loop cycles (all transistors) | not run |
| loop_sign | loop.sign_ok | >= 1 | 1 | 1 | 1 | 1 (tt) | met on the schematic | schematic, loop cycles (all transistors) | not run |
| ref_spur | loop.spur_dbc | <= -35 dBc | -67.53 | -65.42 | -69.68 | -65.423 (ss) | met on the schematic | schematic, loop cycles (all transistors) | not run |
| power | loop.power_mw | <= 36 mW | 5.081 |  |  | 5.0812 (tt) | met on the schematic | schematic, loop cycles (all transistors) | not run |
| model_agreement | loop.model_err_pct | <= 20 % | 6.037 | 29.46 | 3.819 | 29.461 (ss) | missed on the schematic | model against the schematic settling run | not run |
| logic_bench | logic.failures | <= 0 | 0 |  |  | 0 (tt) | met | logic bench (model fits of tt, ss, ff) | (no transistors) |
| logic_reset | logic.x_outputs | <= 0 | 0 |  |  | 0 (tt) | met | logic bench (model fits of tt, ss, ff) | (no transistors) |
| flow_setup | flow.setup_slack_ns | >= 0 ns |  |  |  |  | not measured | logic flow | (no transistors) |
| flow_hold | flow.hold_slack_ns | >= 0 ns |  |  |  |  | not measured | logic flow | (no transistors) |
| flow_route | flow.route_violations | <= 0 |  |  |  |  | not measured | logic flow | (no transistors) |
| pfd_reset_min | pfd.reset_min_ps | >= 30 ps | 40.58 .. 44.17 | 51.18 .. 55.48 | 33.33 .. 36.28 | 33.327 (ff temp=0) | met on the schematic | schematic, bench pfd | not run |
| pfd_reset_max | pfd.reset_max_ps | <= 60 ps | 41.45 .. 45.42 | 52.11 .. 56.83 | 34.13 .. 37.43 | 56.83 (ss temp=105) | met on the schematic | schematic, bench pfd | not run |
| pfd_wide_zero | pfd.wide_zero | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench pfd | not run |
| pfd_wide_pos40 | pfd.wide_pos40 | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | not run |
| pfd_wide_neg40 | pfd.wide_neg40 | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | not run |
| pfd_en_off | pfd.en_off | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | not run |
| pfd_up_leads | pfd.up_leads | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | not run |
| cp_mismatch | cp.updn_mismatch_window_pct | <= 3 % | 0.7773 .. 0.9232 | 0.7408 .. 1.002 | 0.7838 .. 0.924 | 1.0019 (ss temp=105) | met on the schematic | schematic, bench cp | not run |
| lpf_preset | lpf.settle_mv | <= 2 mV | 0.1102 .. 0.1379 | 1.355 .. 1.455 | 0.0019 .. 0.0023 | 1.4551 (ss temp=105) | met on the schematic | schematic, bench lpf | not run |
| lpf_leak | lpf.leak_na | <= 10 nA | 0.5628 .. 2.16 | 0.3441 .. 2.051 | 0.9641 .. 2.419 | 2.4185 (ff temp=105) | met on the schematic | schematic, bench lpf | not run |
| dff_qb_droop | dff.qb_droop_pct | <= 10 % | 7.213 .. 7.782 | 6.971 .. 7.486 | 7.789 .. 8.129 | 8.129 (ff temp=0) | met on the schematic | schematic, bench dff | 6.318 % (ff cw=3e-16 temp=0); -1.811 (-22.3 %) |
| dff_clk_to_q | dff.clk_to_q_ps | <= 25 ps | 10.19 .. 11.41 | 12.52 .. 14.02 | 8.58 .. 9.61 | 14.02 (ss temp=105) | met on the schematic | schematic, bench dff | 17.87 ps (ss cw=3e-16 temp=105); +3.85 (+27.5 %) |
| presc_node_droop | presc.node_droop_pct | <= 10 % | 7.497 .. 8.148 | 7.34 .. 7.908 | 7.738 .. 8.397 | 8.397 (ff temp=0) | met on the schematic | schematic, bench presc | not run |
| model_drift | model.drift_pct | <= 3 % | 0.6396 | 1.51 | 1.246 | 1.5097 (ss) | met on the schematic | model (fitted on the schematics at the corner) | not run |
| model_kvco_drift | model.kvco_drift_pct | <= 10 % | 3.728 | 3.265 | 4.405 | 4.4047 (ff) | met on the schematic | model (fitted on the schematics at the corner) | not run |
| model_drift_fail | model.drift_fail | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | model (fitted on the schematics at the corner) | not run |
| loop_trim | loop.trim_clipped | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | schematic, loop fit | not run |
| ring_kvco_b0 | ring.kvco_b0_ghz_per_v | >= 0.1 GHz/V | 4.145 .. 4.421 | 3.975 .. 3.986 | 4.27 .. 4.612 | 3.9746 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b1 | ring.kvco_b1_ghz_per_v | >= 0.1 GHz/V | 4.319 .. 4.504 | 3.986 .. 4.044 | 4.41 .. 4.715 | 3.9858 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b2 | ring.kvco_b2_ghz_per_v | >= 0.1 GHz/V | 4.429 .. 4.694 | 4.026 .. 4.177 | 4.539 .. 4.866 | 4.0256 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b3 | ring.kvco_b3_ghz_per_v | >= 0.1 GHz/V | 4.492 .. 4.769 | 4.098 .. 4.291 | 4.623 .. 5.002 | 4.0979 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b4 | ring.kvco_b4_ghz_per_v | >= 0.1 GHz/V | 4.682 .. 4.912 | 4.238 .. 4.399 | 4.844 .. 5.185 | 4.2385 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b5 | ring.kvco_b5_ghz_per_v | >= 0.1 GHz/V | 4.775 .. 5.044 | 4.369 .. 4.476 | 4.943 .. 5.311 | 4.3694 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b6 | ring.kvco_b6_ghz_per_v | >= 0.1 GHz/V | 4.875 .. 5.21 | 4.438 .. 4.607 | 5.117 .. 5.529 | 4.438 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b7 | ring.kvco_b7_ghz_per_v | >= 0.1 GHz/V | 5.064 .. 5.359 | 4.588 .. 4.768 | 5.264 .. 5.694 | 4.5879 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b8 | ring.kvco_b8_ghz_per_v | >= 0.1 GHz/V | 5.209 .. 5.511 | 4.636 .. 4.843 | 5.441 .. 5.909 | 4.6357 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b9 | ring.kvco_b9_ghz_per_v | >= 0.1 GHz/V | 5.307 .. 5.675 | 4.776 .. 4.955 | 5.635 .. 6.14 | 4.776 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b10 | ring.kvco_b10_ghz_per_v | >= 0.1 GHz/V | 5.602 .. 5.882 | 4.941 .. 5.396 | 5.945 .. 6.381 | 4.941 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b11 | ring.kvco_b11_ghz_per_v | >= 0.1 GHz/V | 5.738 .. 6.118 | 5.037 .. 5.312 | 6.137 .. 6.645 | 5.0373 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b12 | ring.kvco_b12_ghz_per_v | >= 0.1 GHz/V | 6.078 .. 6.452 | 5.331 .. 5.54 | 6.42 .. 6.948 | 5.3314 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b13 | ring.kvco_b13_ghz_per_v | >= 0.1 GHz/V | 6.121 .. 6.581 | 5.333 .. 5.66 | 6.633 .. 7.256 | 5.3331 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b14 | ring.kvco_b14_ghz_per_v | >= 0.1 GHz/V | 6.414 .. 6.87 | 5.554 .. 5.875 | 6.977 .. 7.598 | 5.5535 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_kvco_b15 | ring.kvco_b15_ghz_per_v | >= 0.1 GHz/V | 6.611 .. 7.17 | 5.775 .. 5.941 | 7.218 .. 8.012 | 5.7748 (ss temp=105) | met on the schematic | schematic, bench ring | not run |
| ring_tune | ring.tune_min_pct | >= 10 % | 15.91 .. 15.93 | 13.28 .. 15 | 16.17 .. 17.5 | 13.283 (ss temp=0) | met on the schematic | schematic, bench ring | not run |
| ring_step | ring.step_max_pct | <= 8 % | 4.55 .. 4.731 | 3.99 .. 4.147 | 5.258 .. 5.485 | 5.4846 (ff temp=0) | met on the schematic | schematic, bench ring | not run |
| ring_ctf | ring.ctf_pf | >= 2 pF | 7.559 .. 7.566 | 8.678 .. 8.683 | 6.444 .. 6.453 | 6.444 (ff temp=105) | met on the schematic | schematic, bench ring | not run |
| phbuf_power | ring.phbuf_power_uw | <= 130 uW | 107.7 .. 114.8 |  |  | 114.83 (tt temp=105) | met on the schematic | schematic, bench ring | not run |
| bias_ok_early | bias.ok_early | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench bias | not run |
| bias_ok_dead | bias.ok_when_dead | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench bias | not run |
| bias_iunit | bias.iunit_err_pct | >= -5 <= 5 % | 0.919 .. 2.171 | 0.2563 .. 1.558 | 1.405 .. 2.596 | 2.5958 (ff temp=105) | met on the schematic | schematic, bench bias | not run |
| bias_ibias | bias.ibias_ua | >= 35 <= 100 uA | 49.26 .. 68.49 | 39.14 .. 55.8 | 66.52 .. 87.92 | 39.137 (ss temp=105) | met on the schematic | schematic, bench bias | not run |
<!-- end: rows -->

Rows not met or not built stand in signoff/pending with their reasons.

## Power and bias currents

As the benches print them, schematic, least..greatest over each corner's points. The loop's
figure is the whole analog macro in a closed-loop run at 4.75 GHz (N = 19); the others are the
block alone in its bench, loaded as in the loop.

<!-- generated: power -->
| figure | what | tt | ss | ff |
|---|---|---|---|---|
| loop.power_mw | every analog block, closed loop at 4.75 GHz, N = 19 (mW) | 5.081 | 3.571 | 7.344 |
| ring.ring_power_mw | vco alone, band nearest 4.75 GHz, VM (mW) | 2.92 .. 3.255 | 2.038 .. 2.308 | 4.295 .. 4.675 |
| ring.phbuf_power_uw | one lane phase buffer with its four sampler loads, same point (uW) | 107.7 .. 114.8 | 75.47 .. 79.46 | 157 .. 168.8 |
| div.power_uw | divider, N = 19 at 6.0 GHz input (uW) | 20.89 .. 22.16 | 17.46 .. 18.48 | 25.34 .. 26.89 |
| presc.power_uw | presc45 alone at 4.8 GHz, divide by 4 (uW) | 7.434 .. 7.981 | 6.531 .. 6.842 | 8.94 .. 9.393 |
| bias.ibias_ua | bias current into the vco (uA) | 49.26 .. 68.49 | 39.14 .. 55.8 | 66.52 .. 87.92 |
| bias.iunit_ua | unit current into the pump (uA) | 4.71 .. 4.768 | 3.704 .. 3.752 | 6.211 .. 6.284 |
| cp.icp_ua_code40 | pump current at code 40, VM (uA) | 19.1 .. 19.52 | 14.9 .. 15.24 | 25.36 .. 25.88 |
<!-- end: power -->

## Random jitter by source

The loop model's estimate (bench model), integrated from 100 kHz to 125 MHz at the N with the
largest total at each corner; each source's output phase noise shaped by the loop at that N's
trim. Ring and tail-filter resistor from the ring's impulse sensitivity and .noise, the pump from
its .noise, the filter's R thermal, the reference at the specification's -150 dBc/Hz floor;
divider, PFD and reference buffer (div) and the phase buffers (buf) are the architecture's
allocations, not measured. The phase-noise curves by source are docs/plots/phase_noise_*.png.

<!-- generated: jitter -->
| corner | N (largest total) | total rj (ps) | by source (ps, RSS to the total) |
|---|---|---|---|
| tt | 14 | 2.848 | ring 2.05, tail 0.05, pump 1.11, R 1.54, ref 0.11, div 0.44, buf 0.30 |
| ss | 18 | 3.495 | ring 2.46, tail 0.06, pump 1.57, R 1.85, ref 0.11, div 0.43, buf 0.30 |
| ff | 18 | 2.440 | ring 1.77, tail 0.05, pump 0.83, R 1.34, ref 0.12, div 0.47, buf 0.30 |
<!-- end: jitter -->

## Area (estimate)

Counted by docs/tools/area.py from spice/ (its header states the rules): transistors at nfin x
27 nm fin pitch x 54 nm contacted gate pitch x (l / 20 nm); capacitors as MOS capacitance at the
gate capacitance of a fin (0.09 fF at l = 40 nm); resistors at 500 ohm/sq, 54 nm wide on a 108 nm
pitch. Device area only: wells, taps, guard rings and routing come on top. The filter and
tail-filter capacitors (Ctf is drawn as a capacitor, not a MOS gate, for its leakage: spice/vco.sp)
would be MOM or MOS in a layout; as MOS they dominate the total.

<!-- generated: area -->
| block | instances | fins | transistors (um2) | capacitance (pF) | capacitors as MOS (um2) | resistance (kohm) | resistors (um2) | block total (um2) |
|---|---|---|---|---|---|---|---|---|
| refbuf | 1 | 18 | 0.03 | 0.00 | 0.0 | 0.0 | 0.00 | 0.03 |
| pfd | 1 | 191 | 0.30 | 0.00 | 0.0 | 0.0 | 0.00 | 0.30 |
| cp | 1 | 856 | 4.40 | 6.20 | 200.9 | 202.0 | 2.36 | 207.64 |
| lpf | 1 | 1038 | 1.51 | 7.35 | 238.1 | 112.3 | 1.31 | 240.96 |
| bias | 1 | 309 | 1.08 | 0.80 | 25.9 | 2835.0 | 33.07 | 60.07 |
| vco | 1 | 12357 | 35.85 | 7.50 | 243.0 | 2503.5 | 29.20 | 308.05 |
| phbuf | 16 | 2784 | 14.04 | 0.80 | 25.9 | 131.2 | 1.53 | 41.49 |
| clk_load | 7 | 210 | 0.31 | 0.00 | 0.0 | 0.0 | 0.00 | 0.31 |
| divider | 1 | 419 | 0.87 | 0.00 | 0.0 | 0.0 | 0.00 | 0.87 |
| **analog total** | | | | | | | | **860** |
<!-- end: area -->

Logic `pll_ctrl`: area from the OpenROAD flow on ASAP7 cells: **not built yet** (its place).

Layout: docs/plots/layout.png (the logic's routed block): **not built yet** (its place).

## Plots

From the same run as the tables (each plot's title names its run):

- Tuning curves, 16 bands at the corner's own temperature: docs/plots/tuning_tt.png, tuning_ss.png,
  tuning_ff.png (schematic).
- Lock transient after a phase step, schematic settling run and the model's replay:
  docs/plots/lock_transient.png.
- Phase noise by source: docs/plots/phase_noise_tt.png, _ss, _ff (model estimate).
- Phase spacing over the mismatch seeds: docs/plots/phase_spacing.png (schematic).
