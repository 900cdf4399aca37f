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

RESULTS_TABLE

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
`signoff/pll.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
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
