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

Figures from transistor-level simulation of the schematics ("schematic") in ngspice, or from the
loop model ("model"). All of them come from one run of CI on a clean clone of commit df5ea0e,
2026-12-21: `signoff run signoff/pll.toml` (report build/signoff/pll/report.json), which ran every
bench at tt (0.70 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, 0 C), the ring, prescaler,
divider and block rows at 0 C and 105 C at each corner. The worst value over those runs is given;
the loop figures name their run: "settling" is the split run (pfd, cp, lpf, refbuf and bias on
transistors, ring and divider phase-domain behavioural, fitted at the corner), "cycles" is every
block on transistors, fourteen reference cycles started in lock.

| row | limit | worst figure | kind, run |
|---|---|---|---|
| range_low (ring.fmin_ghz) | <= 3.5 GHz | 2.75 GHz (ff, 105 C) | schematic, ring |
| range_high (ring.fmax_ghz) | >= 4.75 GHz | 5.27 GHz (ss, 0 C) | schematic, ring |
| band_overlap (ring.overlap_min_pct) | >= 10 % | 33.9 % (ff, 105 C) | schematic, ring |
| presc_fmax / presc_fmin / presc_fmin_cal | >= 6.0 / <= 3.0 / <= 2.6 GHz | 10 / 1.0 / 1.0 GHz at every point (the grid's ends; every 0.2 GHz point checked by `make presc-full`, docs/notes/presc-full-scan.md) | schematic, presc |
| presc_glitch | 0 | 0 | schematic, presc |
| div_ratio (div.bad_ratios) | 0 | 0 | schematic, div |
| cp_track | <= 10 mV | 9.35 mV (ff, 105 C) | schematic, cp |
| bias_start | <= 300 ns | 0 ns: bias_ok is high as the supply reaches 90 % | schematic, bias |
| lock_typical (loop.lock_err_ps) | <= 10 ps | 5.47 ps (static error about +5 ps, the pump's) | schematic, loop settling |
| lock_corners | <= 10 ps | 8.68 ps (ss); tt 5.47, ff 4.28 | schematic, loop settling |
| loop_count (loop.count_err) | 0 | 0 at tt, ss, ff | schematic, loop cycles |
| loop_sign (loop.sign_ok) | 1 | 1 at tt, ss, ff | schematic, loop cycles |
| ref_spur (loop.spur_dbc) | <= -35 dBc | -55.7 dBc (tt); ss -57.5, ff -58.8 | schematic, loop cycles |
| power (loop.power_mw) | <= 36 mW | 4.11 mW at tt, 4.75 GHz, every analog block | schematic, loop cycles |
| jitter (model.rj_ps) | <= 3 ps | not built; the first estimate is 2.89 to 4.20 ps rms (docs/jitter-budget.md; ISF and .noise of the schematics, tt) | estimate |
| bw_low, bw_high, phase_margin, lock_time, model_agreement | | not built: the loop model | model |
| phase_spacing | <= 3 ps | not built: the phases bench | schematic |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built: the logic and its flow | |

The project's own rows (signoff/pll.toml), same run: pfd reset pulse 33.0 to 54.1 ps (30..60), wide
low at 0 ps and high at +/-40 ps, en low holds the pump off, up leads when the reference leads, at
every point; lpf preset settling 1.34 mV worst (ss; limit 2 mV); kvco > 0 in every band at every
point; the pump's up/dn mismatch over the vctrl window is 5.8 to 9.4 % against 3 % (unmet, pending).
The loop's trim codes were 31 (tt), 62 (ss) and 25 (ff), none clipped. CI took 53 minutes on 8 cores
(the loop bench about 35 minutes a corner), against an aim of 30.

Every row not met or not built stands in `signoff/pending` with its reason.

## Running it

Two commands, on a fresh machine of the project's kind (Debian with the EDA image: ngspice 45,
signoff and the ASAP7 kit under `$PDK_ROOT`); each installs the Debian packages it needs first:

    make loop     # the typical-corner closed loop (bench loop at tt) and the datasheet table
    make test     # the project's tests (measurement tool, model, logic lint, synthesis and
                  # reset test, junction areas on every device)

`make signoff` runs the whole sign-off (`signoff run signoff/pll.toml`, every bench at every corner,
about 55 minutes on 8 cores); `.ci/run` is what CI runs on every landing. `make loop-full` is the
all-transistor settling run of the loop (hours; not run yet).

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
