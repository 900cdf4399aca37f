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
                  en│   code[5:0]─┘   pre[1:0]┘          └──────┬──────────────────┘
  ┌──────────┐ ibias, iunit, bias_ok                            │ 4 tap phbuf (tap 0 -> divider)
  │ bias β-m ├──────────────► all      ┌────────────────────────▼────────────────────────┐
  └──────────┘                          │ divider: presc45 (9T TSPC) - swallow S - program P ├─► fb (/N), pclk (/4,5)
                                        └────────────────────────────────────────────────────┘
```

Sign: up raises vctrl, and a higher vctrl gives a higher frequency. `en` low holds the pump off (both
currents steered to its dump node) while a filter preset is on.

## Results

Figures from transistor-level simulation of the schematics ("schematic") in ngspice, or from the
loop model ("model"), each with the run that made it. Corners: tt 0.70 V 25 C, ss 0.665 V 105 C,
ff 0.735 V 0 C (the range, prescaler, divider and block rows at 0 C and 105 C at each corner). The
worst value over the corners run is given. Runs are `signoff sim signoff/pll.toml BENCH --corner C`
on 2026-12-21 (the loop's ss run before its cycles took their reference period from the ring, and all
three loop runs with the trim constant K0 = 255, since set to 240: docs/notes/loop-trim-clip.md);
CI's `signoff run` makes them all again at every landing.

| row | limit | figure | kind | run |
|---|---|---|---|---|
| range_low (ring.fmin_ghz) | <= 3.5 GHz | 2.75 GHz (ff, 105 C) | schematic | ring, tt ss ff |
| range_high (ring.fmax_ghz) | >= 4.75 GHz | 5.27 GHz (ss, 0 C) | schematic | ring, tt ss ff |
| band_overlap (ring.overlap_min_pct) | >= 10 % | 33.9 % (ff, 105 C) | schematic | ring, tt ss ff |
| presc_fmax / presc_fmin / presc_fmin_cal | >= 6.0 / <= 3.0 / <= 2.6 GHz | 10 / 1.0 / 1.0 GHz (the grid's ends, every corner) | schematic | presc, tt ss ff |
| presc_glitch | 0 | 0 | schematic | presc, tt ss ff |
| div_ratio (div.bad_ratios) | 0 | 0 (tt, ss; ff was not run before CI) | schematic | div, tt ss |
| cp_track | <= 10 mV | 9.28 mV (ff, 105 C); ff 0 C stalled in ngspice (pending) | schematic | cp, tt ss ff |
| bias_start | <= 300 ns | 0 ns: bias_ok is high when the supply reaches 90 % (every corner) | schematic | bias, tt ss ff |
| lock_typical (loop.lock_err_ps) | <= 10 ps | 5.28 ps (settling run; static error +5.17 ps) | schematic (split run: ring and divider behavioural, fitted) | loop, tt |
| lock_corners | <= 10 ps | 8.46 ps (ss, 105 C); tt 5.28, ff 4.48 | schematic (split run) | loop, tt ss ff |
| loop_count (loop.count_err) | 0 | 0 at tt, ss, ff | schematic (all blocks) | loop, tt ss ff |
| loop_sign (loop.sign_ok) | 1 | 1 at tt, ss, ff | schematic (all blocks) | loop, tt ss ff |
| ref_spur (loop.spur_dbc) | <= -35 dBc | -54.8 dBc (tt); ss -57.4, ff -57.3 | schematic (all blocks) | loop, tt ss ff |
| power (loop.power_mw) | <= 36 mW | 4.11 mW (tt, 4.75 GHz, every analog block; ff 6.04 mW) | schematic (all blocks) | loop, tt |
| jitter (model.rj_ps) | <= 3 ps | not built; the first estimate gives 2.89 to 4.20 ps rms (docs/jitter-budget.md, an estimate from schematic sensitivities) | estimate | noise, tt |
| bw_low, bw_high, phase_margin, lock_time, model_agreement | | not built: the loop model | model | |
| phase_spacing | <= 3 ps | not built: the phases bench | schematic | |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built: the logic and its flow | | |

Every row not met or not built stands in `signoff/pending` with its reason.

## Running it

Two commands, on a fresh machine of the project's kind (Debian with the EDA image: ngspice 45,
signoff and the ASAP7 kit under `$PDK_ROOT`); each installs the Debian packages it needs first:

    make loop     # the typical-corner closed loop (bench loop at tt) and the datasheet table
    make test     # the project's tests (measurement tool)

`make signoff` runs the whole sign-off (`signoff run signoff/pll.toml`, every bench at every corner,
about 30 minutes on 8 cores); `.ci/run` is what CI runs on every landing.

## Sign-off

The project needs the `signoff` tool (on the machine image) and judges itself only by it: the
configuration is `signoff/pll.toml`, which includes the specification's locked limits
`signoff/pll.limits.toml`. Only a run whose last line is `1 at tt, ss, ffOFF PASS` is signed off; `1 at tt, ss, ffOFF OPEN`
means that everything that failed stands in `signoff/pending`, the list of figures not yet met and of
parts not yet built, which CI prints.

## Layout of the tree

| folder | what |
|---|---|
| `spice/` | the blocks, one subcircuit a file; `pll.sp` is the top level |
| `benches/` | the command benches of signoff/pll.toml (bash writing plain ngspice decks) and their stand-ins |
| `meas/` | pllmeas, the C++ measurement tool of the benches, with its tests |
| `signoff/` | configuration, locked limits, pending list |
| `docs/` | datasheet, jitter budget, design-review table, design notes, plots |
| `tests/` | cases written here (`cases/`), outside files (`fixtures/`), planted faults (`faults/`) |
