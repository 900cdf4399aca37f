# Random-jitter budget: first estimate (schematic sensitivities and device noise)

**This is an estimate.** ngspice has no periodic noise analysis and its devices are silent in
transient, so no number here is a simulated jitter. The ring's phase noise comes from its impulse
sensitivity function (ISF, from small charge kicks in one noiseless transient) and from .noise at
the bias points of one cycle. The pump comes from its own .noise and an assumed duty. The filter
resistor is 4kTR. All of it is shaped by the linear loop model of architecture, "Loop budget". It
is set against architecture, "Jitter, spacing and power budgets" (design review DR-8) and against
the specification's random-jitter row (3 ps; stretch 2.5 ps), 100 kHz to 125 MHz.

## What was run

All runs are on schematics: the first-cut blocks in spice/ (vco, phbuf, sampler_load, clk_load,
bias, cp), at the typical corner: tt models, 0.70 V, 25 C, rs = cs = 1, cw = 0.15 fF. They were
run outside signoff with a header of the same form as signoff's (models, .temp, vdd, rs, cs, cw)
and the cells renamed for the OSDI devices as signoff does. No run here is a signoff bench.

| step | command (from the project's root, SIGNOFF_* set for tt at 25 C) | result |
|---|---|---|
| vctrl for 4.75 GHz | `bash benches/noise.sh 13 4.75e9` (its first deck) | band 13: f = 4.514, 4.878, 5.208 GHz at 0.40, 0.50, 0.60 VDD; 4.75 GHz at vctrl = 0.465 VDD (0.325 V); local Kvco 5.2 GHz/V |
| ISF | same run, second deck: 32 kicks of 0.5 fC into ph0, one every 4 cycles, 1/32 of a cycle apart, 1 ps steps | measured period 210.42 ps; h(tau) rms 0.0127 rad/fC, mean 0.0031 rad/fC |
| ring noise | same run, third deck: the 8 phases held at each kick's voltages through noiseless 1 ohm, .op and .noise, 10 kHz..10 GHz | short-circuit noise current into ph0 at each of the 32 bias points |
| pump noise | `bash benches/noise_cp.sh 40` | both currents steered into vctrl at VM: 9.4e-23 A^2/Hz at 1..10 MHz, 1.9e-22 at 10 kHz; steered to the dump: 1e-28 |
| integration | `make`, then `build/bin/jitter-budget DIR 4.75e9 5.2e9 icp=16.3e-6 mc=8` (and `mc=64`) | the table below |

The CPU for benches/noise.sh was 474 s for the first two decks and 103 s for the third.

The loop in the integrator: R = 12 kohm, C1 = 7 pF, C2 = C1/20, N = 19, fref = 250 MHz with
the e^(-s Tref/2) sampling delay, Kvco = 5.2 GHz/V (the local slope measured above), and
Icp = 16.3 uA, the pump current that puts the unity-gain frequency at 8.17 MHz (the trim's
target, 8.2 MHz). Icp = 20 uA would give 9.85 MHz with this Kvco. The pump's noise was taken at
code 40 (20 uA). It flows into vctrl only while both currents are steered there, which is the
PFD's reset pulse in lock. The duty assumed is 45 ps of each 4 ns (the PFD's 30..60 ps window).

## Sources, integrated 100 kHz..125 MHz at N = 19, 4.75 GHz, tt (estimate)

| source | made by | ps rms (estimate) | architecture budget |
|---|---|---|---|
| ring, with the bias block as designed: slow noise independent node to node (mc = 8) | ISF + .noise, integrator | 2.37 | 1.4 |
| ring, as above, slow noise common to all eight nodes (mc = 64) | ISF + .noise, integrator | 3.86 | 1.4 |
| ring, bias's output replaced by a noiseless 20 uA (diagnostic only, mc = 8 / 64) | ISF + .noise, integrator | 1.70 / 1.90 | 1.4 |
| pump (.noise x duty) | noise_cp.sh, integrator | 1.09 | 1.0 with R |
| filter R, 4kTR | integrator | 1.13 | (with the pump) |
| reference, -150 dBc/Hz floor | integrator | 0.12 | 0.2 |
| divider, PFD, refbuf | allocation, not estimated | 0.4 | 0.4 |
| phase buffers | allocation, not estimated | 0.3 | 0.3 |
| **RSS, bias as designed** | | **2.89 (mc = 8) .. 4.20 (mc = 64)** | 1.8 |
| RSS with a noiseless bias current (diagnostic) | | 2.37 .. 2.51 | 1.8 |

The free-running ring, estimated with the bias as designed, is at -80.1 dBc/Hz at 1 MHz
(-75.5 with mc = 64) and -100.3 dBc/Hz at 10 MHz. With a noiseless bias current it is at
-83.0 dBc/Hz at 1 MHz. The ring power is 3.1 mW at 0 C and 3.8 mW at 105 C (bench ring, tt). At
about 3.4 mW that is a figure of merit of about -148 dBc/Hz with bias as designed, and about
-151 dBc/Hz with a quiet bias current. The budget assumed -152 dBc/Hz at 4.5 mW.

## What the estimate says

1. **The bias current's noise is the ring's largest source.** The vco mirrors bias's 20 uA into
   its tails at 50x, so the noise current of bias's output (and of the ring's input diode Mdb)
   reaches every tail multiplied by 2500 in power. At bias point 0, the noise current into ph0 at
   10 MHz is 4.4e-20 A^2/Hz with bias and 1.7e-21 A^2/Hz with a noiseless 20 uA (one .noise,
   diagnostic). This noise is common to all four tails: it is frequency modulation, so the
   coherent figure (mc = 64) is the better of the two. With it, the estimated RSS (4.2 ps) misses
   the 3 ps row. Ways to fix it, not yet done: make bias's ibias output a low-noise source
   (strong inversion or a degenerated output device, so that it has a low gm per amp), or filter
   the tail gate line. A capacitor on ibias gives a pole at gm(Mdb)/(2 pi C), about 24 MHz per pF.
   Only tens of pF would help below 10 MHz, and they would slow the start-up (DR-11).
2. **The pump and the filter resistor together give 1.56 ps, not 1.0 ps.** The resistor part
   (1.13 ps) is fixed by R = 12 kohm at fc = 8.2 MHz (DR-8 found 0.85..1.0 ps). The pump part
   rests on the assumed 45 ps duty and on its noise at 20 uA.
3. **The ring's own devices** (diagnostic with a quiet bias current) give 1.7..1.9 ps at 3.4 mW,
   against 1.4 ps at 4.5 mW. At the same figure of merit, 4.5 mW would give about 1.5..1.65 ps.
4. The ISF is asymmetric: +0.030 rad/fC on ph0's rising edge and -0.018 rad/fC on its falling
   edge. Its mean (0.0031 rad/fC, a quarter of its rms) is what turns slow noise (flicker and the
   bias lines) into phase noise.

## The ring near 4.75 GHz, tt (schematic)

| temp | band | vctrl for 4.75 GHz | local Kvco there | run |
|---|---|---|---|---|
| 0 C | 14 | 0.322 V (0.46 VDD), interpolated between VM - 0.05 VDD and VM + 0.05 VDD | 6.08 GHz/V | `signoff sim signoff/pll.toml ring --corner tt` |
| 25 C | 13 | 0.325 V (0.465 VDD) | 5.2 GHz/V | benches/noise.sh, first deck |
| 105 C | 10 | 0.377 V (0.54 VDD) | 2.96 GHz/V | `signoff sim signoff/pll.toml ring --corner tt` |

The ring's gain falls hot: the tails' shared node leaves the V-to-I's extra current less room. The
pump trim (code = K0 N / dcount) has to absorb about 2x between 0 C and 105 C at tt.

## Method and its limits

- h(tau) = -2 pi (shift of ph0's differential rising edge three cycles after the kick) / T / dq,
  with T measured before the kicks. The kicks are 0.5 fC. A node holds about 130 fF x 0.37 V
  = 48 fC at this band, so a kick is about 1 % of it.
- The phase noise is L(f) = [M <h^2 S_w> + Mc <h sqrt(S_slow(f))>^2] / (2 (2 pi f)^2). S_w is the
  short-circuit noise current at f0, the noise that folds down from the harmonics. S_slow(f) is
  the excess over it at f (flicker, and the bias lines, which roll off above about 1 GHz). The
  averages run over the 32 bias points. M = 8 nodes are taken as independent. The slow part is
  shown both ways (Mc = 8 and Mc = 64), because its bias-line share is common to all nodes.
- The ph4 noise at the same instant is correlated with ph0's through the shared tail. It is
  treated as independent here.
- Not estimated: phase buffers, divider, PFD, refbuf, and the V-to-I's noise as a vctrl-referred
  source. The V-to-I is inside the ring's .noise at each bias point, but only as it reaches ph0.
- One corner (tt, 25 C), one band, one N. The row is judged at the worst corner and N (model
  bench), which this estimate does not cover.
- Plots (docs/plots/phase-noise-by-source.png, docs/plots/tuning-curves.png) were not made:
  matplotlib is not installed here. The spectra are in the run folder's budget_psd.txt (f, then
  L(f) of ring, pump, R and reference), written by the integrator.
