# megrim-phase: 8-phase receive-clock PLL on ASAP7

megrim-phase is the shared multiphase receive clock of a quad-lane serial receiver: an integer-N
charge-pump PLL on ASAP7 low-threshold FinFETs at 0.70 V (+/-5 %, 0 to 105 C) that makes eight
phases 45 degrees apart at 3.5 to 4.75 GHz from a 250 MHz reference, N = 4P + S = 14..19, for four
lanes of 4x-oversampling at 7 to 9.5 Gb/s. Its prescaler is built from the nine-transistor TSPC
flip-flop with discharge suppression ("Design of a CMOS Dual-Modulus Prescaler Using New High-Speed
Low-Power TSPC D-Flip-Flops", Oh, Lee, Kang, Park and Yu; translated title). It is a pre-layout
design: every block is a hand-written SPICE subcircuit simulated in ngspice.

```
 ref 250M ─[refbuf]─┬──────────────────────────────────────────────────┐ (logic clock)
                 ┌──▼──┐ up/dn  ┌────┐ icp ┌─────┐ vctrl ┌─────────────┴──────────┐ 8 ph ┌────────┐
        fb ─────►│ pfd ├───────►│ cp ├────►│ lpf ├──────►│ vco: 4-stage diff ring  ├─────►│ phbuf×8├─► samplers
                 └──┬──┘ wide   └─▲──┘     └──▲──┘       │ + 4-bit band bank       │      └────────┘ (4 lanes each)
                  en│   code[5:0]─┘   pre[1:0]┘          │ + tail-gate low-pass    │
  ┌──────────┐ ibias, iunit, bias_ok          bfast ────►└──────┬──────────────────┘
  │ bias     ├──────────────► all                               │ 8 tap phbuf (tap 0 -> divider, 1..7 -> clk_load)
  └──────────┘                          ┌────────────────────────▼────────────────────────┐
                                        │ divider: presc45 (9T TSPC) - swallow S - program P ├─► fb (/N), pclk (/4,5)
                                        └────────────────────────────────────────────────────┘
  logic pll_ctrl (rtl/): sequencer, band search, Icp trim, lock/LOL, reference watchdog, registers
```

Sign: up raises vctrl, and a higher vctrl gives a higher frequency. `en` low holds the pump off (both
currents steered to its dump node) while a filter preset is on.

Start-up (architecture, "Start-up and calibration"; the logic `pll_ctrl` in rtl/): after reset the
sequencer holds `bfast` high (the ring's tail-gate low-pass bypassed) and waits for `bias_ok` and at
least 0.2 us, searches the band in four binary steps by counting pclk over 16 reference cycles
against 4N (then the nearer of two bands, with one repeat of a search that lands more than a band
off), releases `bfast` and waits 16 cycles, counts at VL and VH over 128 cycles (dcount), checks
that the target lies inside the reach, sets the pump code round(K0 N / dcount) (20..63, else
`cal_fail`), releases the presets and closes the loop; `lock` after 64 cycles with `wide` low. A
pclk-domain watchdog opens the loop at once when the reference stops (`ref_lost`) and the sequencer
restarts on its return. A write of N outside 14..19 is refused: the loop runs on at the old N with
`cal_fail` set and `lock` low until a valid N is written and calibrated.

The divider's clock (design review R-7): the ring drives sixteen identical phase buffers. Eight are
lane buffers (four sampler loads each); eight are divider taps wired the same way, tap 0 clocking the
prescaler and taps 1 to 7 each driving `clk_load`, the prescaler's clock-pin gates. Every ring node
is inp to two buffers and inn to two, and every lane output carries only its samplers. Each
buffer's tail is biased by its own resistor-fed diode, not by the ring's common level.

## Results

**Since that CI run** (2026-12-22, not yet through CI on a clean clone): the loop filter is R 7.8 kohm,
C1 7 pF, C2 = C1/40 and the pump trim constant K0 = 504 (the jitter row's third attempt,
docs/notes/jitter-attempt-3.md: the model's estimate 2.79 ps at ss, 2.31 tt, 2.04 ff; bandwidth 8.1 to
10.0 MHz, PM >= 56.2 deg; bench model, one corner a run, schematic-fitted model); the loop at ss with
that filter: lock_err 9.82 ps, spur -54.5 dBc, model_err 6.9 % (bench loop, ss, schematic). New
benches: phases (phase_spacing, err_max_ps 1.40 tt, 1.83 ss, 1.40 ff; schematic, 30 seeds) and flow
(the logic through the stock OpenROAD flow on ASAP7: setup slack 56 ps slow, hold 23 ps fast, 0 route
violations, core 1146 um2; flow/run.sh). The all-transistor settling run at tt: docs/loop-full.md.
The table below is still that of the CI run of 8382474.

Figures from transistor-level simulation of the schematics ("schematic") in ngspice, or from the
loop model ("model", its parameters fitted by the model bench at the same corner; random jitter is
an estimate). The table below is the worst value of each row over one run of CI on a clean clone of
commit 8382474, 2026-12-22 (`bash .ci/run`: `signoff run signoff/pll.toml`, every bench at tt
(0.70 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, 0 C), the block rows at 0 C and 105 C at each
corner). The loop's figures name their run:
"settling" is the split run (pfd, cp, lpf, refbuf and bias on transistors, ring and divider
phase-domain behavioural, fitted at the corner), "cycles" is every block on transistors, ten
reference cycles started in lock; model_agreement is the model's replay of the settling run's own
step from the loop bench's own block measurements. Rows with no figure (phase_spacing, flow_*) are
not built.

| row (figure) | limit | worst (where) | range over the runs | kind, bench |
|---|---|---|---|---|
| range_low (ring.fmin_ghz) | <= 3.5 GHz | 2.782 GHz (ff temp=105) | 2.369 .. 2.782 | schematic, ring |
| range_high (ring.fmax_ghz) | >= 4.75 GHz | 5.15 GHz (ss temp=105) | 5.15 .. 7.103 | schematic, ring |
| band_overlap (ring.overlap_min_pct) | >= 10 % | 85.94 % (ss temp=0) | 85.94 .. 87.66 | schematic, ring |
| presc_fmax (presc.fmax_ghz) | >= 6.0 GHz | 10 GHz (ff temp=0) | 10 .. 10 | schematic, presc |
| presc_fmin (presc.fmin_ghz) | <= 3.0 GHz | 1 GHz (tt temp=105) | 1 .. 1 | schematic, presc |
| presc_fmin_cal (presc.fmin_ghz) | <= 2.6 GHz | 1 GHz (tt temp=105) | 1 .. 1 | schematic, presc |
| presc_glitch (presc.glitches) | <= 0  | 0  (tt temp=105) | 0 .. 0 | schematic, presc |
| div_ratio (div.bad_ratios) | <= 0  | 0  (tt temp=105) | 0 .. 0 | schematic, div |
| cp_track (cp.track_err_mv) | <= 10 mV | 8.711 mV (ff temp=105) | 4.149 .. 8.711 | schematic, cp |
| bias_start (bias.start_ns) | <= 300 ns | 245.3 ns (ss temp=105) | 119.6 .. 245.3 | schematic, bias |
| bw_low (model.bw_min_mhz) | >= 5 MHz | 5.776 MHz (ss) | 5.776 .. 6.94 | model |
| bw_high (model.bw_max_mhz) | <= 12 MHz | 7.15 MHz (ff) | 6.651 .. 7.15 | model |
| phase_margin (model.pm_min_deg) | >= 50 deg | 56.36 deg (ff) | 56.36 .. 60.47 | model |
| lock_time (model.lock_time_us) | <= 4 us | 2.921 us (ss) | 2.725 .. 2.921 | model |
| jitter (model.rj_ps) | <= 3 ps | 3.495 ps (ss) | 2.44 .. 3.495 | model (estimate) |
| jitter_stretch (stretch) (model.rj_ps) | <= 2.5 ps | 3.495 ps (ss) | 2.44 .. 3.495 | model (estimate) |
| lock_typical (loop.lock_err_ps) | <= 10 ps | 5.932 ps (tt) | 5.932 .. 5.932 | schematic, loop settling |
| lock_corners (loop.lock_err_ps) | <= 10 ps | 8.554 ps (ss) | 3.602 .. 8.554 | schematic, loop settling |
| loop_count (loop.count_err) | <= 0  | 0  (tt) | 0 .. 0 | schematic, loop cycles |
| loop_sign (loop.sign_ok) | >= 1  | 1  (ff) | 1 .. 1 | schematic, loop cycles |
| ref_spur (loop.spur_dbc) | <= -35 dBc | -65.42 dBc (ss) | -69.68 .. -65.42 | schematic, loop cycles |
| power (loop.power_mw) | <= 36 mW | 5.081 mW (tt) | 5.081 .. 5.081 | schematic, loop cycles |
| model_agreement (loop.model_err_pct) | <= 20 % | 29.46 % (ss) | 3.819 .. 29.46 | model against schematic settling |
| phase_spacing (phases.err_max_ps) | <= 3 ps | not built: the phases bench | | schematic, phases |
| logic_bench (logic.failures) | <= 0  | 0  (tt) | 0 .. 0 | logic bench |
| logic_reset (logic.x_outputs) | <= 0  | 0  (tt) | 0 .. 0 | logic bench |
| flow_setup, flow_hold, flow_route (flow.*) | >= 0 ns, >= 0 ns, <= 0 | not built: the logic's OpenROAD flow | | flow |
| pfd_reset_min (pfd.reset_min_ps) | >= 30 ps | 33.33 ps (ff temp=0) | 33.33 .. 55.48 | schematic, pfd |
| pfd_reset_max (pfd.reset_max_ps) | <= 60 ps | 56.83 ps (ss temp=105) | 34.13 .. 56.83 | schematic, pfd |
| pfd_wide_zero (pfd.wide_zero) | <= 0  | 0  (tt temp=105) | 0 .. 0 | schematic, pfd |
| pfd_wide_pos40 (pfd.wide_pos40) | >= 1  | 1  (ff temp=0) | 1 .. 1 | schematic, pfd |
| pfd_wide_neg40 (pfd.wide_neg40) | >= 1  | 1  (ff temp=0) | 1 .. 1 | schematic, pfd |
| pfd_en_off (pfd.en_off) | >= 1  | 1  (ff temp=0) | 1 .. 1 | schematic, pfd |
| pfd_up_leads (pfd.up_leads) | >= 1  | 1  (ff temp=0) | 1 .. 1 | schematic, pfd |
| cp_mismatch (cp.updn_mismatch_window_pct) | <= 3 % | 1.002 % (ss temp=105) | 0.7408 .. 1.002 | schematic, cp |
| lpf_preset (lpf.settle_mv) | <= 2 mV | 1.455 mV (ss temp=105) | 0.0019 .. 1.455 | schematic, lpf |
| lpf_leak (lpf.leak_na) | <= 10 nA | 2.419 nA (ff temp=105) | 0.3441 .. 2.419 | schematic, lpf |
| dff_qb_droop (dff.qb_droop_pct) | <= 10 % | 8.129 % (ff temp=0) | 6.971 .. 8.129 | schematic, dff |
| dff_clk_to_q (dff.clk_to_q_ps) | <= 25 ps | 14.02 ps (ss temp=105) | 8.58 .. 14.02 | schematic, dff |
| presc_node_droop (presc.node_droop_pct) | <= 10 % | 8.397 % (ff temp=0) | 7.34 .. 8.397 | schematic, presc |
| model_drift (model.drift_pct) | <= 3 % | 1.51 % (ss) | 0.6396 .. 1.51 | model |
| model_kvco_drift (model.kvco_drift_pct) | <= 10 % | 4.405 % (ff) | 3.265 .. 4.405 | model |
| model_drift_fail (model.drift_fail) | <= 0  | 0  (tt) | 0 .. 0 | model |
| loop_trim (loop.trim_clipped) | <= 0  | 0  (tt) | 0 .. 0 | schematic, loop fit |
| ring_kvco_b0 .. b15 (ring.kvco_bK_ghz_per_v) | >= 0.1 GHz/V | 3.975 GHz/V (band 0, ss temp=105) | 3.975 .. 8.012 over every band | schematic, ring |
| ring_tune (ring.tune_min_pct) | >= 10 % | 13.28 % (ss temp=0) | 13.28 .. 17.5 | schematic, ring |
| ring_step (ring.step_max_pct) | <= 8 % | 5.485 % (ff temp=0) | 3.99 .. 5.485 | schematic, ring |
| ring_ctf (ring.ctf_pf) | >= 2 pF | 6.444 pF (ff temp=105) | 6.444 .. 8.683 | schematic, ring |
| phbuf_power (ring.phbuf_power_uw) | <= 130 uW | 114.8 uW (tt temp=105) | 107.7 .. 114.8 | schematic, ring |
| bias_ok_early (bias.ok_early) | <= 0  | 0  (tt temp=105) | 0 .. 0 | schematic, bias |
| bias_ok_dead (bias.ok_when_dead) | <= 0  | 0  (tt temp=105) | 0 .. 0 | schematic, bias |
| bias_iunit (bias.iunit_err_pct) | >= -5 <= 5 % | 2.596 % (ff temp=105) | 0.2563 .. 2.596 | schematic, bias |
| bias_ibias (bias.ibias_ua) | >= 35 <= 100 uA | 87.92 uA (ff temp=0) | 39.14 .. 87.92 | schematic, bias |

CI took 65 minutes of wall time on 8 cores (3906 s, CI's own count, printed last by .ci/run; the spec
check 44 minutes, the two planted faults 20 more), against the architecture's 30 to 35: open. Its
verdict was SIGNOFF OPEN (63 of 69 spec items passed, every failure on the pending list; both faults
caught). In that run signoff started the jobs in the order of the locked rows, not of the benches in
signoff/pll.toml, so the loop and model benches (about 16 minutes of wall time a corner each) started
23 minutes in; the benches over their CPU column are listed in signoff/pending (cpu-budget,
loop-budget). After that run only the benches dff, presc and div changed (one shared function for
their clock driver, byte for byte the same; bench dff rerun at tt: the same figures), and the docs.

Every row not met or not built stands in `signoff/pending` with its reason.

## Running it

Two commands, on a fresh machine of the project's kind (Debian with the EDA image: ngspice 45,
signoff and the ASAP7 kit under `$PDK_ROOT`); each installs the Debian packages it needs first:

    make loop     # the typical-corner closed loop (bench loop at tt) and the datasheet table
    make test     # the project's tests (measurement tool, model, logic lint, synthesis and
                  # reset test, junction areas on every device)

`make signoff` runs the whole sign-off (`signoff run signoff/pll.toml`, every bench at every corner;
see the CI time above); `.ci/run` is what CI runs on every landing. `make model-fits` reruns the
model bench at tt, ss and ff and writes the logic bench's parameter sets (model/fits). `make
loop-full` is the all-transistor settling run of the loop (hours; not run yet).

## Sign-off

The project needs the `signoff` tool (on the machine image) and judges itself only by it: the
configuration is `signoff/pll.toml`, which includes the specification's locked limits
`signoff/pll.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the list of figures not yet met and of
parts not yet built, which CI prints.

## Layout of the tree

| folder | what |
|---|---|
| `spice/` | the blocks, one subcircuit a file; `pll.sp` is the top level |
| `benches/` | the command benches of signoff/pll.toml (bash writing plain ngspice decks) and their stand-ins |
| `meas/` | pllmeas, the C++ measurement tool of the benches, with its tests |
| `rtl/` | the logic `pll_ctrl`, synthesisable SystemVerilog, one module a file |
| `tb/` | the logic's benches: the Verilator bench around the model, the Icarus reset test |
| `model/` | the event-driven C++ loop model around the Verilated logic (pllmodel), its tests, and the fitted parameters of tt, ss and ff (`model/fits/`, generated by `make model-fits`) |
| `signoff/` | configuration, locked limits, pending list |
| `docs/` | datasheet, jitter budget, design-review table, design notes, plots |
| `tests/` | cases written here (`cases/`), outside files (`fixtures/`), planted faults (`faults/`) |
