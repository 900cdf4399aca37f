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
Figures of: CI run of commit 2223454 (2026-12-24).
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
| bias_ok | out | high once both bias currents are up and the supply has stopped rising; it does not mean that they are within 5 % of final, and it does not detect a slow supply ramp (Modes, Calibration) |
| vctrl | out | control voltage (observation) |

Control logic `pll_ctrl` (rtl/pll_ctrl.sv), clocked by the buffered reference:

| port | dir | function |
|---|---|---|
| clk_ref | in | reference clock (250 MHz) |
| rst_n | in | asynchronous reset, low |
| pclk | in | prescaler output, the count clock of the band search, the gain counts and the watchdog |
| fb | in | divider output, the fractional modulator's clock (stopped while the divider is in reset) |
| wide, bias_ok | in | from the PFD and the bias |
| wr, addr[3:0], wdata[7:0] | in | register write: a cycle with wr high writes wdata to addr |
| band[3:0], code[5:0], pre[1:0], en_pump, bfast, rstb_div, p[2:0], s[1:0] | out | to the analog macro |
| step[2:0], frac_en | out | to phsel and the PFD: taps to step in the present fb cycle (0 in integer mode), fractional mode |
| lock, lol, cal_fail, ref_lost | out | status |
| rdata[7:0] | out | the register at addr (combinational) |

Registers (on clk_ref; a cycle with wr high writes wdata to addr, rdata reads addr at once):

| addr | name | access | reset | what it does |
|---|---|---|---|---|
| 0x0 | N | read/write | 19 | the integer part, 14..19; a write outside is refused (cal_fail, lock low, the loop runs on at the old N) |
| 0x1 | status | read | 0 | {ref_lost, cal_fail, lol, lock} in the clk_ref domain (ref_lost through a two-flop synchroniser) |
| 0x2 | band | read | 8 | the band the calibration chose |
| 0x3 | code | read | 40 | the pump code of the trim (clipped value after a trim out of range) |
| 0x4 | dcount | read | 0 | count(VH) - count(VL) of the gain count, 0..255 |
| 0x5, 0x6 | F[7:0], F[15:8] | read/write | 0 | staged; a read gives the byte of the F in use |
| 0x7 | F[23:16] | read/write | 0 | the write of this byte takes the whole 24-bit F |
| 0x8 | mode | read/write | 0 | bit 0 frac_en: fractional mode with F = 0 (N.F = 14.0 .. 19.0 exactly) |

A valid write of N, F (at 0x7) or the mode recalibrates. Writing the value already held while lock
is high and cal_fail low does nothing (the loop stays locked); with lock low or cal_fail set it
recalibrates like any valid write. A word above 19.0 (N = 19 with F not 0) is refused as an N
outside 14..19 is, so write N first when going down from 19.0 and F = 0 first when going up to it.
The loop is in integer mode exactly when F = 0 and frac_en is low. Status bits follow the pins up to
two reference cycles late and hold while the reference is stopped (the pins show a loss at once).
A write is taken from the third rising edge of clk_ref after rst_n rises (the register block leaves
reset through a two-flop synchroniser). An earlier write is lost, and no flag says so.

## Modes

- **Calibration** (after reset or a valid write of N; the architecture, "Start-up and calibration"):
  bfast high; wait for bias_ok and at least 0.2 us (bias_ok does not mean that the bias currents
  are within 5 % of final, and a slow supply ramp does not hold it low, so rst_n is released only
  once the supply is within 0.665 to 0.735 V); binary band search in four steps by counting
  pclk over 16 reference cycles against 4 N.F, then the nearer of two bands, with one repeat of a
  search that lands more than a band off; bfast low and 16 cycles; counts at VL and VH over 128
  cycles (dcount); a check that 32 N.F lies inside the reach; the pump code set to
  round(K0 N.F / dcount), in 20..63, else `cal_fail`. Every comparison is exact on the word N.F
  (F = 0 in integer mode, which then takes the integer decisions).
- **Lock**: presets released, pump enabled, loop closed; `lock` after 64 reference cycles with
  `wide` low; `lol` on 4 wide cycles in 16, or on a count of fb edges over 64 reference cycles
  outside 64 +/- 1 (both modes).
- **Reference loss**: a pclk-domain watchdog opens the loop (pump off) within three reference
  periods of no edge and sets `ref_lost`; the sequencer restarts calibration when the reference
  returns.
- **Refused N**: a write of N outside 14..19 is refused: N stays, the loop runs on at the old N,
  `cal_fail` is set and `lock` held low until a valid N is written and calibrated.

| mode | set by | division | lock detect | state |
|---|---|---|---|---|
| integer | F = 0, frac_en low | N = 4P + S, 14..19 | `wide` window about 16..28 ps; fb count 64 +/- 1 | signed off on the schematics |
| fractional | F not 0 or frac_en high | N.F = 14.0..19.0 in steps of 2^-24 (14.9 Hz), eighths of the ring period by phase selection | the PFD's fractional window, 77..80 ps; fb count 64 +/- 1 | logic, model and PFD window built; phsel and the divider's per-cycle ratio not yet on transistors |
| spread | (not built) | triangular down-spread on N.F | as fractional | planned |

**Fractional mode.** The divider counts in eighths of the ring's period: each fb cycle lasts
8(N' + c) + a eighths, where the counters load N' + c and the phase selector (phsel) steps a taps,
each T/8 later. The modulator frac_mod, clocked by fb, is a MASH 1-1 on the whole word with a
6-bit pseudo-random dither (none when the lower 21 bits of F are zero); its output m = 8c + a runs
-1..10 eighths and its phase error at the PFD stays within one eighth (36 ps at 3.5 GHz). The
dither's mean leaves a fixed frequency offset of 2^-17 eighths a cycle, +0.068 ppm at 14.0 and
+0.050 ppm near 19.0. The calibration and the trim work on the word N.F exactly, with the integer
K0, so the loop bandwidth in fractional mode is that of the integer mode at the same frequency.
frac_en selects the PFD's longer `wide` window, which the modulator's own error cannot trip. The
fractional figures below come from the loop model with the Verilated logic over twenty words of
N.F (the busy fractions at both ends, 14.0625, 16.5, 17.3 and k + 2^-10, k + 1 - 2^-10); until the
taps are measured on the transistors they use two stated tap-error patterns at the specification's
3 ps spacing limit, and the spur row misses with them (-34 dBc against -50 dBc; the modulator's own
tones with ideal taps are -51.5 dBc or lower). See doc/plots/frac_spur_scan.png.

## Electrical characteristics

Every row of the sign-off configuration (the specification's locked rows and the project's own),
at each corner: tt (0.70 V, 25 C), ss (0.665 V, 105 C), ff (0.735 V, 0 C); block rows at 0 and
105 C of each corner, so a corner's column gives the least and greatest of its points. Worst, where
and status are signoff's own (signoff words every status "on the schematic"; the kind column says
what made the figure). The last column is the doubled wire load (cw = 0.3 fF), from the wire
load record of `make wire2` (the record "Doubled wire load" in doc/wire-load.md).

Loop bandwidth (rows bw_low, bw_high, frac_bw_low and frac_bw_high) is the open-loop unity-gain
frequency. The jitter transfer's -3 dB frequency lies above it, with some peaking; no run of the
project computes that frequency or the peaking yet, so neither is given here.

<!-- generated: rows -->
| row | figure | limit | tt | ss | ff | worst (where) | status | kind | worst at cw 0.3 fF; movement |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical | loop.lock_err_ps | <= 10 ps | 0.2257 |  |  | 0.2257 (tt) | met on the schematic | schematic, loop settling run (split) | 0.48886 ps (tt cw=3e-16); +0.3819 (+357.0 %) |
| lock_corners | loop.lock_err_ps | <= 10 ps | 0.2257 | 0.6109 | 0.3619 | 0.61094 (ss) | met on the schematic | schematic, loop settling run (split) | 0.48886 ps (tt cw=3e-16); -0.306 (-38.5 %) |
| loop_count | loop.count_err | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | schematic, loop cycles (all transistors) | 0  (tt cw=3e-16); +0 |
| loop_sign | loop.sign_ok | >= 1 | 1 | 1 | 1 | 1 (tt) | met on the schematic | schematic, loop cycles (all transistors) | 1  (tt cw=3e-16); +0 (+0.0 %) |
| ref_spur | loop.spur_dbc | <= -35 dBc | -79.86 | -74.35 | -72.84 | -72.844 (ff) | met on the schematic | schematic, loop cycles (all transistors) | -73.012 dBc (ss cw=3e-16); -3.635 (-5.2 %) |
| power | loop.power_mw | <= 36 mW | 8.492 |  |  | 8.4924 (tt) | met on the schematic | schematic, loop cycles (all transistors) | 8.077 mW (tt cw=3e-16); -0.415 (-4.9 %) |
| model_agreement | loop.model_err_pct | <= 20 % | 2.009 | 1.914 | 1.703 | 2.0093 (tt) | met on the schematic | model against the split settling run (its ring and divider the model's fit: pump, filter and PFD compared) | 1.7753 % (ss cw=3e-16); -0.2623 (-12.9 %) |
| bw_low | model.bw_min_mhz | >= 5 MHz | 8.81 | 8.318 | 9.392 | 8.3182 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 8.2786 MHz (ss cw=3e-16); -0.0396 (-0.5 %) |
| bw_high | model.bw_max_mhz | <= 12 MHz | 9.1 | 8.726 | 9.548 | 9.5476 (ff) | met on the schematic | model (fitted on the schematics at the corner) | 9.6116 MHz (ff cw=3e-16); +0.0639 (+0.7 %) |
| phase_margin | model.pm_min_deg | >= 50 deg | 57.27 | 58.99 | 52.98 | 52.977 (ff) | met on the schematic | model (fitted on the schematics at the corner) | 52.926 deg (ff cw=3e-16); -0.051 (-0.1 %) |
| lock_time | model.lock_time_us | <= 4 us | 2.617 | 2.725 | 2.633 | 2.725 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 2.705 us (ss cw=3e-16); -0.02 (-0.7 %) |
| jitter | model.rj_ps | <= 3 ps | 1.483 | 1.905 | 1.321 | 1.905 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 1.9008 ps (ss cw=3e-16); -0.0044 (-0.2 %) |
| jitter_stretch (stretch) | model.rj_ps | <= 2.5 ps | 1.483 | 1.905 | 1.321 | 1.905 (ss) | met on the schematic (stretch) | model (fitted on the schematics at the corner) | 1.9008 ps (ss cw=3e-16); -0.0044 (-0.2 %) |
| phase_spacing | phases.err_max_ps | <= 3 ps | 1.354 | 1.853 | 1.254 | 1.8528 (ss) | met on the schematic | schematic, bench phases | 1.8862 ps (ss cw=3e-16); +0.0334 (+1.8 %) |
| flow_setup | flow.setup_slack_ns | >= 0 ns | 0.0443 |  |  | 0.0443 (tt) | met | logic flow | (no transistors) |
| flow_hold | flow.hold_slack_ns | >= 0 ns | 0.02144 |  |  | 0.02144 (tt) | met | logic flow | (no transistors) |
| flow_route | flow.route_violations | <= 0 | 0 |  |  | 0 (tt) | met | logic flow | (no transistors) |
| div_ratio | div.bad_ratios | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench div | 0  (tt cw=3e-16 temp=0); +0 |
| range_low | ring.fmin_ghz | <= 3.5 GHz | 2.619 .. 2.713 | 2.416 .. 2.578 | 2.797 .. 2.807 | 2.8065 (ff temp=105) | met on the schematic | schematic, bench ring | 2.7999 GHz (ff cw=3e-16 temp=105); -0.0066 (-0.2 %) |
| range_high | ring.fmax_ghz | >= 4.75 GHz | 6.616 .. 6.909 | 5.607 .. 5.883 | 7.756 .. 7.992 | 5.6066 (ss temp=105) | met on the schematic | schematic, bench ring | 5.5722 GHz (ss cw=3e-16 temp=105); -0.0344 (-0.6 %) |
| band_overlap | ring.overlap_min_pct | >= 10 % | 78.44 .. 80.63 | 77.31 .. 81 | 77.87 .. 78.26 | 77.305 (ss temp=0) | met on the schematic | schematic, bench ring | 77.471 % (ss cw=3e-16 temp=0); +0.166 (+0.2 %) |
| presc_fmax | presc.fmax_ghz | >= 6 GHz | 10 | 10 | 10 | 10 (tt temp=0) | met on the schematic | schematic, bench presc | 10 GHz (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| presc_fmin | presc.fmin_ghz | <= 3 GHz | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench presc | 1 GHz (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| presc_fmin_cal | presc.fmin_ghz | <= 2.6 GHz | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench presc | 1 GHz (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| presc_glitch | presc.glitches | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench presc | 0  (tt cw=3e-16 temp=0); +0 |
| cp_track | cp.track_err_mv | <= 10 mV | 5.881 .. 6.84 | 5.912 .. 7.489 | 8.904 .. 9.843 | 9.8434 (ff temp=105) | met on the schematic | schematic, bench cp | 9.8184 mV (ff cw=3e-16 temp=105); -0.025 (-0.3 %) |
| bias_start | bias.start_ns | <= 300 ns | 166.9 .. 174.5 | 234.3 .. 245.3 | 119.6 .. 124.5 | 245.3 (ss temp=105) | met on the schematic | schematic, bench bias (a 1 us supply ramp with en_bias high) | 245.65 ns (ss cw=3e-16 temp=105); +0.35 (+0.1 %) |
| logic_bench | logic.failures | <= 0 | 0 |  |  | 0 (tt) | met | logic bench (model fits of tt, ss, ff) | (no transistors) |
| logic_reset | logic.x_outputs | <= 0 | 0 |  |  | 0 (tt) | met | logic bench (model fits of tt, ss, ff) | (no transistors) |
| pfd_reset_min | pfd.reset_min_ps | >= 30 ps | 40.29 .. 42.5 | 47.14 .. 50.16 | 36.38 .. 37.97 | 36.376 (ff temp=0) | met on the schematic | schematic, bench pfd | 37.495 ps (ff cw=3e-16 temp=0); +1.684 (+4.7 %) |
| pfd_reset_max | pfd.reset_max_ps | <= 60 ps | 40.46 .. 43.13 | 47.31 .. 50.83 | 36.53 .. 38.49 | 50.828 (ss temp=105) | met on the schematic | schematic, bench pfd | 53.472 ps (ss cw=3e-16 temp=105); +3.32 (+6.6 %) |
| pfd_wide_zero | pfd.wide_zero | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench pfd | 0  (tt cw=3e-16 temp=0); +0 |
| pfd_wide_pos40 | pfd.wide_pos40 | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| pfd_wide_neg40 | pfd.wide_neg40 | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| pfd_en_off | pfd.en_off | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| pfd_up_leads | pfd.up_leads | >= 1 | 1 | 1 | 1 | 1 (tt temp=0) | met on the schematic | schematic, bench pfd | 1  (tt cw=3e-16 temp=0); +0 (+0.0 %) |
| pfd_frac_window | pfd.frac_window_ps | >= 60 <= 105.26 ps | 77 | 80 | 79 | 77 (tt temp=0) | met on the schematic | schematic, bench pfd | not run |
| cp_mismatch | cp.updn_mismatch_window_pct | <= 3 % | 0.08077 .. 0.422 | 0.2641 .. 0.8833 | 0.09459 .. 0.2291 | 0.88332 (ss temp=105) | met on the schematic | schematic, bench cp | 0.88332 % (ss cw=3e-16 temp=105); +0 (+0.0 %) |
| cp_mismatch_seeds | cp.mismatch_seed_pct | <= 3 % | 1.614 .. 1.717 | 1.652 .. 2.243 | 1.593 .. 1.614 | 2.2433 (ss temp=105) | met on the schematic | schematic, bench cp | 2.2433 % (ss cw=3e-16 temp=105); +0 (+0.0 %) |
| cp_clamp_margin | cp.clamp_margin_mv | >= 0 mV | 11.25 .. 11.25 | 10.25 .. 10.58 | 12.25 | 10.253 (ss temp=105) | met on the schematic | schematic, bench cp | 10.253 mV (ss cw=3e-16 temp=105); +0 (+0.0 %) |
| lpf_preset | lpf.settle_mv | <= 2 mV | 0.0428 .. 0.0585 | 0.8597 .. 0.9505 | 0.0037 .. 0.0125 | 0.9505 (ss temp=105) | met on the schematic | schematic, bench lpf | 0.9564 mV (ss cw=3e-16 temp=105); +0.0059 (+0.6 %) |
| lpf_leak | lpf.leak_na | <= 10 nA | 1.044 .. 3.978 | 0.6389 .. 3.769 | 1.79 .. 4.463 | 4.4629 (ff temp=105) | met on the schematic | schematic, bench lpf | 4.4629 nA (ff cw=3e-16 temp=105); +0 (+0.0 %) |
| dff_qb_droop | dff.qb_droop_pct | <= 10 % | 7.213 .. 7.782 | 6.971 .. 7.486 | 7.789 .. 8.129 | 8.129 (ff temp=0) | met on the schematic | schematic, bench dff | 6.318 % (ff cw=3e-16 temp=0); -1.811 (-22.3 %) |
| dff_clk_to_q | dff.clk_to_q_ps | <= 25 ps | 10.19 .. 11.41 | 12.52 .. 14.02 | 8.58 .. 9.61 | 14.02 (ss temp=105) | met on the schematic | schematic, bench dff | 17.87 ps (ss cw=3e-16 temp=105); +3.85 (+27.5 %) |
| presc_node_droop | presc.node_droop_pct | <= 10 % | 7.497 .. 8.148 | 7.34 .. 7.908 | 7.738 .. 8.397 | 8.397 (ff temp=0) | met on the schematic | schematic, bench presc | 6.613 % (ff cw=3e-16 temp=0); -1.784 (-21.2 %) |
| model_drift | model.drift_pct | <= 3 % | 1.171 | 2.102 | 0.7596 | 2.1024 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 2.123 % (ss cw=3e-16); +0.0058 (+0.3 %) |
| model_kvco_drift | model.kvco_drift_pct | <= 10 % | 1.579 | 0.6404 | 2.039 | 2.0393 (ff) | met on the schematic | model (fitted on the schematics at the corner) | 2.2487 % (ff cw=3e-16); +0.2094 (+10.3 %) |
| model_drift_fail | model.drift_fail | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | model (fitted on the schematics at the corner) | 0  (tt cw=3e-16); +0 |
| rj_margin | model.rj_ps | <= 2.5 ps | 1.483 | 1.905 | 1.321 | 1.905 (ss) | met on the schematic | model (fitted on the schematics at the corner) | 1.9008 ps (ss cw=3e-16); -0.0044 (-0.2 %) |
| frac_freq_err | model.frac_freq_err_ppm | <= 1 ppm | 0.4152 | 0.3894 | 0.4181 | 0.4181 (ff) | met on the schematic | model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured) | not run |
| frac_jitter | model.frac_rj_ps | <= 3 ps | 2.622 | 2.65 | 2.804 | 2.8044 (ff) | met on the schematic | model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured) | not run |
| frac_spur | model.frac_spur_dbc | <= -50 dBc | -34.16 | -34.18 | -34.08 | -34.076 (ff) | missed on the schematic | model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured) | not run |
| frac_lock | model.frac_lock_fail | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured) | not run |
| frac_bw_low | model.frac_bw_min_mhz | >= 5 MHz | 8.818 | 8.321 | 9.398 | 8.3211 (ss) | met on the schematic | model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured) | not run |
| frac_bw_high | model.frac_bw_max_mhz | <= 12 MHz | 9.1 | 8.736 | 9.584 | 9.5844 (ff) | met on the schematic | model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured) | not run |
| frac_phase_margin | model.frac_pm_min_deg | >= 50 deg | 57.27 | 58.98 | 52.98 | 52.982 (ff) | met on the schematic | model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured) | not run |
| cycles_model | loop.cycles_model_err_pct | <= 20 % | 9.672 | 12.04 | 7.657 | 12.044 (ss) | met on the schematic | model against the ten all-transistor cycles | 19.26 % (ss cw=3e-16); +8.162 (+73.5 %) |
| loop_trim | loop.trim_clipped | <= 0 | 0 | 0 | 0 | 0 (tt) | met on the schematic | schematic, loop fit | 0  (tt cw=3e-16); +0 |
| loop_offset | loop.offset_ps | >= -4 <= 4 ps | 0.2256 | -0.6051 | -0.3617 | -0.6051 (ss) | met on the schematic | schematic, loop settling run (split) | 0.4888 ps (tt cw=3e-16); +1.277 (+162.0 %) |
| loop_offset_model | loop.offset_model_err_ps | <= 1 ps | 0.3924 | 0.7863 | 0.0005 | 0.7863 (ss) | met on the schematic | model against the split settling run (its ring and divider the model's fit: pump, filter and PFD compared) | 0.4958 ps (ss cw=3e-16); -0.3078 (-38.3 %) |
| ring_kvco_b0 | ring.kvco_b0_ghz_per_v | >= 0.1 GHz/V | 3.677 .. 3.7 | 3.377 .. 3.39 | 3.753 .. 3.846 | 3.3766 (ss temp=0) | met on the schematic | schematic, bench ring | 3.3641 GHz/V (ss cw=3e-16 temp=0); -0.0125 (-0.4 %) |
| ring_kvco_b1 | ring.kvco_b1_ghz_per_v | >= 0.1 GHz/V | 3.761 .. 3.793 | 3.419 .. 3.454 | 3.865 .. 3.965 | 3.4192 (ss temp=0) | met on the schematic | schematic, bench ring | 3.4035 GHz/V (ss cw=3e-16 temp=0); -0.0157 (-0.5 %) |
| ring_kvco_b2 | ring.kvco_b2_ghz_per_v | >= 0.1 GHz/V | 3.875 .. 3.909 | 3.515 .. 3.55 | 3.987 .. 4.103 | 3.5149 (ss temp=0) | met on the schematic | schematic, bench ring | 3.4964 GHz/V (ss cw=3e-16 temp=0); -0.0185 (-0.5 %) |
| ring_kvco_b3 | ring.kvco_b3_ghz_per_v | >= 0.1 GHz/V | 4.026 .. 4.063 | 3.685 .. 3.687 | 4.143 .. 4.256 | 3.685 (ss temp=0) | met on the schematic | schematic, bench ring | 3.6758 GHz/V (ss cw=3e-16 temp=105); -0.0092 (-0.2 %) |
| ring_kvco_b4 | ring.kvco_b4_ghz_per_v | >= 0.1 GHz/V | 4.127 .. 4.17 | 3.719 .. 3.751 | 4.284 .. 4.403 | 3.7193 (ss temp=0) | met on the schematic | schematic, bench ring | 3.7002 GHz/V (ss cw=3e-16 temp=0); -0.0191 (-0.5 %) |
| ring_kvco_b5 | ring.kvco_b5_ghz_per_v | >= 0.1 GHz/V | 4.3 .. 4.355 | 3.912 .. 3.927 | 4.459 .. 4.596 | 3.9124 (ss temp=105) | met on the schematic | schematic, bench ring | 3.9102 GHz/V (ss cw=3e-16 temp=105); -0.0022 (-0.1 %) |
| ring_kvco_b6 | ring.kvco_b6_ghz_per_v | >= 0.1 GHz/V | 4.456 .. 4.522 | 4.042 .. 4.061 | 4.65 .. 4.787 | 4.0422 (ss temp=105) | met on the schematic | schematic, bench ring | 4.0305 GHz/V (ss cw=3e-16 temp=105); -0.0117 (-0.3 %) |
| ring_kvco_b7 | ring.kvco_b7_ghz_per_v | >= 0.1 GHz/V | 4.572 .. 4.633 | 4.077 .. 4.111 | 4.799 .. 4.962 | 4.0767 (ss temp=0) | met on the schematic | schematic, bench ring | 4.0633 GHz/V (ss cw=3e-16 temp=0); -0.0134 (-0.3 %) |
| ring_kvco_b8 | ring.kvco_b8_ghz_per_v | >= 0.1 GHz/V | 4.759 .. 4.818 | 4.206 .. 4.253 | 4.996 .. 5.194 | 4.2064 (ss temp=0) | met on the schematic | schematic, bench ring | 4.1914 GHz/V (ss cw=3e-16 temp=0); -0.015 (-0.4 %) |
| ring_kvco_b9 | ring.kvco_b9_ghz_per_v | >= 0.1 GHz/V | 4.995 .. 5.117 | 4.495 .. 4.545 | 5.284 .. 5.463 | 4.4951 (ss temp=105) | met on the schematic | schematic, bench ring | 4.472 GHz/V (ss cw=3e-16 temp=105); -0.0231 (-0.5 %) |
| ring_kvco_b10 | ring.kvco_b10_ghz_per_v | >= 0.1 GHz/V | 5.211 .. 5.339 | 4.659 .. 4.734 | 5.523 .. 5.751 | 4.6589 (ss temp=105) | met on the schematic | schematic, bench ring | 4.6315 GHz/V (ss cw=3e-16 temp=105); -0.0274 (-0.6 %) |
| ring_kvco_b11 | ring.kvco_b11_ghz_per_v | >= 0.1 GHz/V | 5.356 .. 5.448 | 4.678 .. 4.705 | 5.756 .. 6.009 | 4.678 (ss temp=0) | met on the schematic | schematic, bench ring | 4.638 GHz/V (ss cw=3e-16 temp=0); -0.04 (-0.9 %) |
| ring_kvco_b12 | ring.kvco_b12_ghz_per_v | >= 0.1 GHz/V | 5.701 .. 5.929 | 5.068 .. 5.162 | 6.17 .. 6.463 | 5.0681 (ss temp=105) | met on the schematic | schematic, bench ring | 5.0396 GHz/V (ss cw=3e-16 temp=105); -0.0285 (-0.6 %) |
| ring_kvco_b13 | ring.kvco_b13_ghz_per_v | >= 0.1 GHz/V | 5.823 .. 5.971 | 5.016 .. 5.048 | 6.344 .. 6.681 | 5.0163 (ss temp=0) | met on the schematic | schematic, bench ring | 4.997 GHz/V (ss cw=3e-16 temp=0); -0.0193 (-0.4 %) |
| ring_kvco_b14 | ring.kvco_b14_ghz_per_v | >= 0.1 GHz/V | 6.101 .. 6.283 | 5.267 .. 5.289 | 6.707 .. 7.143 | 5.2673 (ss temp=0) | met on the schematic | schematic, bench ring | 5.2276 GHz/V (ss cw=3e-16 temp=0); -0.0397 (-0.8 %) |
| ring_kvco_b15 | ring.kvco_b15_ghz_per_v | >= 0.1 GHz/V | 6.702 .. 7.023 | 5.795 .. 6.048 | 7.396 .. 7.827 | 5.795 (ss temp=105) | met on the schematic | schematic, bench ring | 5.7672 GHz/V (ss cw=3e-16 temp=105); -0.0278 (-0.5 %) |
| ring_tune | ring.tune_min_pct | >= 10 % | 12.98 .. 13.63 | 11.35 .. 12.79 | 13.7 .. 14.05 | 11.35 (ss temp=0) | met on the schematic | schematic, bench ring | 11.34 % (ss cw=3e-16 temp=0); -0.01 (-0.1 %) |
| ring_step | ring.step_max_pct | <= 8 % | 6.206 .. 6.371 | 5.587 .. 5.695 | 7.079 .. 7.249 | 7.2487 (ff temp=0) | met on the schematic | schematic, bench ring | 7.1866 % (ff cw=3e-16 temp=0); -0.0621 (-0.9 %) |
| ring_band15 | ring.fvm_b15_min_ghz | >= 4.75 GHz | 5.851 .. 6.07 | 4.989 .. 5.218 | 6.832 .. 6.96 | 4.9887 (ss temp=105) | met on the schematic | schematic, bench ring | 4.9586 GHz (ss cw=3e-16 temp=105); -0.0301 (-0.6 %) |
| ring_band0 | ring.fvm_b0_max_ghz | <= 3.5 GHz | 3.131 .. 3.167 | 2.856 .. 2.941 | 3.315 .. 3.363 | 3.3632 (ff temp=105) | met on the schematic | schematic, bench ring | 3.3556 GHz (ff cw=3e-16 temp=105); -0.0076 (-0.2 %) |
| ring_ctf | ring.ctf_pf | >= 2 pF | 7.62 .. 7.632 | 8.731 .. 8.741 | 6.514 .. 6.532 | 6.5143 (ff temp=105) | met on the schematic | schematic, bench ring | 6.5145 pF (ff cw=3e-16 temp=105); +0.0002 (+0.0 %) |
| phbuf_power | ring.phbuf_power_uw | <= 130 uW | 107.1 .. 116.6 |  |  | 116.59 (tt temp=105) | met on the schematic | schematic, bench ring | 118.76 uW (tt cw=3e-16 temp=105); +2.17 (+1.9 %) |
| bias_ok_early | bias.ok_early | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench bias (a 1 us supply ramp with en_bias high) | 0  (tt cw=3e-16 temp=0); +0 |
| bias_ok_dead | bias.ok_when_dead | <= 0 | 0 | 0 | 0 | 0 (tt temp=0) | met on the schematic | schematic, bench bias | 0  (tt cw=3e-16 temp=0); +0 |
| bias_iunit | bias.iunit_err_pct | >= -5 <= 5 % | 0.919 .. 2.167 | 0.2562 .. 1.554 | 1.405 .. 2.592 | 2.592 (ff temp=105) | met on the schematic | schematic, bench bias | 2.592 % (ff cw=3e-16 temp=105); +0 (+0.0 %) |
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
| loop.power_mw | every analog block, closed loop at 4.75 GHz, N = 19 (mW) | 8.492 | 5.462 | 11.77 |
| ring.ring_power_mw | vco alone, band nearest 4.75 GHz, VM (mW) | 5.779 .. 6.446 | 4.07 .. 4.616 | 8.449 .. 9.222 |
| ring.phbuf_power_uw | one lane phase buffer with its four sampler loads, same point (uW) | 107.1 .. 116.6 | 76.07 .. 81.41 | 158.3 .. 169.8 |
| div.power_uw | divider, N = 19 at 6.0 GHz input (uW) | 20.73 .. 22.15 | 17.51 .. 18.57 | 25.62 .. 27.08 |
| presc.power_uw | presc45 alone at 4.8 GHz, divide by 4 (uW) | 7.437 .. 7.984 | 6.533 .. 6.845 | 8.943 .. 9.397 |
| bias.ibias_ua | bias current into the vco (uA) | 49.26 .. 68.49 | 39.14 .. 55.8 | 66.52 .. 87.92 |
| bias.iunit_ua | unit current into the pump (uA) | 4.71 .. 4.768 | 3.704 .. 3.752 | 6.211 .. 6.284 |
| cp.icp_ua_code40 | pump current at code 40, VM (uA) | 37.29 .. 38.46 | 28.51 .. 29.21 | 50.22 .. 51.82 |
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
| tt | 14 | 1.483 | ring 0.77, tail 0.17, load 0.45, vtoi 0.65, pump 0.22, R 0.72, ref 0.13, div 0.53, buf 0.30 |
| ss | 14 | 1.905 | ring 1.14, tail 0.16, load 0.67, vtoi 0.77, pump 0.35, R 0.88, ref 0.12, div 0.50, buf 0.30 |
| ff | 16 | 1.321 | ring 0.67, tail 0.20, load 0.35, vtoi 0.54, pump 0.18, R 0.62, ref 0.14, div 0.56, buf 0.30 |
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
| pfd | 1 | 341 | 0.78 | 0.00 | 0.0 | 0.0 | 0.00 | 0.78 |
| cp | 1 | 1834 | 34.65 | 8.10 | 262.4 | 2201.3 | 25.68 | 322.76 |
| lpf | 1 | 1946 | 2.84 | 12.60 | 408.2 | 104.8 | 1.22 | 412.30 |
| bias | 1 | 309 | 1.08 | 0.80 | 25.9 | 2835.0 | 33.07 | 60.07 |
| vco | 1 | 25382 | 74.91 | 7.50 | 243.0 | 2500.6 | 29.17 | 347.08 |
| phbuf | 16 | 2784 | 14.04 | 0.80 | 25.9 | 131.2 | 1.53 | 41.49 |
| clk_load | 7 | 210 | 0.31 | 0.00 | 0.0 | 0.0 | 0.00 | 0.31 |
| divider | 1 | 419 | 0.87 | 0.00 | 0.0 | 0.0 | 0.00 | 0.87 |
| **analog total** | | | | | | | | **1186** |
<!-- end: area -->

Logic `pll_ctrl`: through the stock OpenROAD flow on the ASAP7 cells (flow/, bench flow; CI run of
commit 2223454): core 2139.2 um2 at 25 % utilisation, standard cells 600.8 um2, 5249 cells (taps,
fillers, the clock tree and repair buffers counted; the fractional modulator, the fb count and the
trim on N.F took it from 2870 cells); setup slack 44 ps at the slow corner and hold slack 21 ps at
the fast corner with the 5 % derate, three clocks (clk_ref, pclk, fb), 0 detailed-route violations.

Total (estimate): about 3300 um2, the analog blocks' device area of the table above (1186 um2,
devices only) and the logic's core (2139 um2, placed and routed at 25 % utilisation); wells, taps,
guard rings, the analog routing and the macro's assembly are not counted.

Layout: doc/plots/layout.png, the logic's routed block (`flow/run.sh --png` on the flow run of the
CI run of commit 2223454; the analog blocks have no layout: pre-layout design).

## Plots

From the same run as the tables (each plot's title names its run):

- Tuning curves, 16 bands at the corner's own temperature: doc/plots/tuning_tt.png, tuning_ss.png,
  tuning_ff.png (schematic).
- Lock transient after a phase step, schematic settling run and the model's replay:
  doc/plots/lock_transient.png.
- Phase noise by source: doc/plots/phase_noise_tt.png, _ss, _ff (model estimate).
- Phase spacing over the mismatch seeds: doc/plots/phase_spacing.png (schematic).
- Fractional tones over the set of N.F, taps ideal and with each stated tap pattern:
  doc/plots/frac_spur_scan.png (model).
