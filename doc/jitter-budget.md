# Random-jitter budget: every noise source in one line (model estimate)

**This is an estimate.** ngspice has no periodic noise analysis and its devices are silent in
transient, so no number here is a simulated jitter. Each line is a device group's measured noise at
the corner (.noise at the lock point, on the schematics), carried to the output by the loop model's
own transfer (model/linear.cpp) and integrated from 100 kHz to 125 MHz (the specification's
random-jitter row, 3 ps; the plan's 2.5 ps at every corner, which leaves room under 3 ps for the
fractional mode's quantisation: architecture, "Jitter budget"; project row rj_margin). Every
device's noise is in exactly one line (definitions, model.rj_ps every line; design review R-19).

## What was run

The model bench (`signoff sim signoff/pll.toml model --corner tt,ss` on commit 206d61a and
`--corner ff` on commit 2d9a737, whose blocks and model bench are the same; schematic blocks, each
corner at its own temperature: tt 25 C, ss 105 C, ff 0 C; 2026-12-23). Their parameters files are
the committed model/fits, so every later run that passes model/check_fits.sh gives the same
figures. Its decks, one line each:

| line | what it is | measured by | carried by |
|---|---|---|---|
| ring | the ring's own devices (stages, loads, band bank) | model-isf.sp (impulse sensitivity from charge kicks) and model-psd.sp (.noise into ph0 at 12 bias points of a cycle, the common sources below taken out) | the ISF, L = M <h^2 S> / (2 (2 pi f)^2), shaped by 1/(1 + G) |
| tail | the tails' gate line: the tail filter's resistor Rtf with bias's noise through the diode and the filter | model-fm.sp (.noise at ibf, the vco and bias not oscillating, at the lock point's vctrl) | frequency modulation, Kl^2 S / (2 f^2), Kl the line's measured df/dv (model-linekl.sp: ibf held 2 mV either side) |
| load | the replica half-stage that sets the loads' gate line vbp | model-fm.sp (the replica's own sources at vbp) | frequency modulation through Kp (model-linekl.sp: 2 uA either way into vbp) |
| vtoi | the V-to-I chain and its mirror (Mv, Rdeg, Mpa, Mpb, Mnb) | model-fm.sp (.noise at vb referred to vctrl) | frequency modulation through the lock point's Kvco |
| pump | the pump with both currents steered into vctrl, code 40 | model-cpnoise.sp (.noise) | duty of the reset pulse, through the pump's transfer |
| R | the filter resistor | 4kTR, R fitted from the lpf cell's AC run | the R transfer |
| ref | the reference | the specification's -150 dBc/Hz floor | the reference transfer |
| div | divider, PFD and reference buffer | an allocation, not measured: a flat floor of -138 dBc/Hz (noise.div) | the reference transfer |
| buf | the phase buffers | the architecture's allocation (0.3 ps), not measured | added in RSS |

Each line's share is printed at the N with the largest total (rj_ring_ps .. rj_buf_ps); the
phase-noise curves by line are doc/plots/phase_noise_tt.png, _ss.png and _ff.png.

## Lines at the worst N (ps rms, model estimate)

| corner | N | total | ring | tail | load | vtoi | pump | R | ref | div | buf |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | 1.483 | 0.77 | 0.17 | 0.45 | 0.65 | 0.22 | 0.72 | 0.13 | 0.53 | 0.30 |
| ss | 14 | 1.905 | 1.14 | 0.16 | 0.67 | 0.77 | 0.35 | 0.88 | 0.12 | 0.50 | 0.30 |
| ff | 16 | 1.321 | 0.67 | 0.20 | 0.35 | 0.54 | 0.18 | 0.62 | 0.14 | 0.56 | 0.30 |

The loop at those points (model): fc 9.10 MHz, PM 57.3 deg, Kvco 4.09 GHz/V, Icp 43.1 uA (tt,
code 46); 8.38 MHz, 59.1 deg, 3.97 GHz/V, 34.9 uA (ss, code 48); 9.48 MHz, 53.1 deg, 4.63 GHz/V,
53.9 uA (ff, code 43). Over N = 14..19 the total moves by at most 0.04 ps at a corner.

Measured inputs: the V-to-I referred to vctrl 11.3 / 7.5 / 7.0 nV/rtHz at 0.1 / 1 / 10 MHz (tt),
12.5 / 8.8 / 8.3 (ss), 8.6 / 6.3 / 6.0 (ff); Kl -33.2 / -28.5 / -38.1 GHz/V and Kp -13.5 / -13.0 /
-13.0 GHz/V (tt / ss / ff).

## Against the plan

The architecture's budget ("Jitter, spacing and power budgets"): ring 1.5 ps, the tail filter's
resistor 0.3, every vctrl-referred source as frequency modulation 0.6, pump and filter R 1.2,
divider, PFD and reference buffer 0.4, buffers 0.3, reference 0.2 (RSS 2.2 ps).

| line | tt | ss | ff | budget |
|---|---|---|---|---|
| ring (own devices) | 0.77 | 1.14 | 0.67 | 1.5 |
| tail, load and vtoi (frequency modulation, RSS) | 0.81 | 1.04 | 0.66 | 0.67 (0.3 and 0.6 in RSS) |
| pump and R (RSS) | 0.75 | 0.95 | 0.65 | 1.2 |
| div | 0.53 | 0.50 | 0.56 | 0.4 |
| ref and buf (RSS) | 0.33 | 0.32 | 0.33 | 0.36 (0.2 and 0.3 in RSS) |
| total | 1.48 | 1.91 | 1.32 | 2.2 (budget), 2.5 (plan), 3 (specification) |

Two lines are over their shares: the frequency-modulation lines at ss (1.04 against 0.67 ps),
mostly the loads' gate line, which the budget does not name (a line common to every stage, counted
as frequency modulation since R-19), and the divider's line, the flat floor of the parameter
noise.div (-138 dBc/Hz, an allocation, not measured) shaped by the loop: 0.50..0.56 ps where the
budget allots 0.4.
The ring and the pump with R are well under theirs, and the total is 0.6 ps under the plan's 2.5 ps
at the worst corner.

## How it got here

The same estimate on commit 0624301's design, every line counted, was 2.58 / 3.25 / 2.26 ps
(tt / ss / ff), over the specification's 3 ps at ss. The redesign (design note "jitter: the quieter
vctrl path, pump and ring", with its attempts): the ring at twice its size and current, the V-to-I
at a mirror gain of 12 and six times its current (design note "ring: the V-to-I's noise reached the
four tails at 16.8 nV/rtHz (R-19)"), the pump at twice its current a code with units in strong
inversion (design note "cp: up/dn match with device mismatch, and twice the pump current"), the
filter R 4.6 kohm with C1 12 pF and C2 0.6 pF (design note "lpf: the presets did not settle a 12 pF
C1 in 10 ns at ss") and K0 428. An earlier estimate of the first design by hand (the first and
second estimates of this budget, 2.89 to 4.20 ps and 3.43 ps at tt) is superseded by the model
bench's lines and not repeated here.

## Limits of the estimate

- The ring line takes M = 8 nodes as independent; its ISF comes from 0.5 fC kicks (about 1 % of a
  node's swing charge) at one band and vctrl, the lock point's.
- The frequency-modulation lines take each line's gain as one secant at the lock point (2 mV or
  2 uA either side) and its spectrum from .noise with the ring not oscillating at that bias.
- The pump's line assumes its noise flows only during the reset pulse (both currents into vctrl).
- The divider, PFD and reference buffer (a -138 dBc/Hz floor) and the phase buffers (0.3 ps) are
  allocations, not measured.
- One temperature a corner (tt 25 C, ss 105 C, ff 0 C).
