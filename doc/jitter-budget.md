# Random-jitter budget: second estimate (schematic sensitivities and device noise)

**This is an estimate.** ngspice has no periodic noise analysis and its devices are silent in
transient, so no number here is a simulated jitter. The ring's phase noise comes from its impulse
sensitivity function (ISF, from small charge kicks in one noiseless transient) and from .noise at
the bias points of one cycle. The pump comes from its own .noise and an assumed duty. The loop
filter's resistor is 4kTR. The tail-gate filter's resistor Rtf (design review R-6, R-16) is its own
line, by two routes (below). All of it is shaped by the linear loop model of the architecture, "Loop
budget". It is set against the architecture, "Jitter, spacing and power budgets" and against the
specification's random-jitter row (3 ps; stretch 2.5 ps), 100 kHz to 125 MHz. The first estimate
(2.89 to 4.20 ps) was made on the first-cut ring and bias; everything below replaces it.

**Since this estimate.** The row is judged on the model bench's estimate at every corner and N
(definitions, model.rj_ps), which takes its spectra from the same kind of runs at the corner. Two
changes there follow from this table: the pump's noise current (design note "cp: the pump's noise
current was the largest random-jitter source") and a wider loop on a lower filter R (K0 504, R 7.8
kohm, C1/C2 40; design note "jitter: the third attempt, a wider loop on a lower filter R"). The
model now also counts Rtf as frequency modulation (point 2 below), from the line's gain Kl, Rtf and
Ctf at the corner (keys noise.tail.kl, .rtf, .ctf; Kl 23.8, 32.9, 35.8 GHz/V at ss, tt, ff). The loop of the table below (R 12 kohm, Icp 14.5 uA, fc 8.17 MHz) is the design as
it was then.

## What was run

All runs are on schematics: the blocks in spice/ as of this change (vco with the tail-gate filter
in, bfast low as in lock: Rtf 2.5 Mohm x rs and Ctf a 7.5 pF capacitor x cs, design note "ring: the
tail-gate filter resistor's noise"; bias with its falling-with-temperature branch; phbuf,
sampler_load and clk_load as they stand in the tree; the pump as in its earlier run, below), at the
typical corner: tt models, 0.70 V, 25 C,
rs = cs = 1, cw = 0.15 fF. They were run outside signoff with a header of the same form as
signoff's (models, .temp, vdd, rs, cs, cw, the junction geometry) and the cells renamed for the
OSDI devices as signoff does. No run here is a signoff bench.

| step | command (from the project's root, SIGNOFF_* set for tt at 25 C) | result |
|---|---|---|
| vctrl for 4.75 GHz | `bash benches/noise.sh 12 4.75e9` (its first deck) | band 12: f = 4.285, 4.733, 5.142 GHz at 0.40, 0.50, 0.60 VDD; 4.75 GHz at vctrl = 0.504 VDD; local Kvco 5.85 GHz/V (0.5..0.6 VDD) |
| ISF | same run, second deck: 32 kicks of 0.5 fC into ph0, one every 4 cycles, 1/32 of a cycle apart | measured period 210.37 ps; h(tau) rms 0.0123 rad/fC, mean -0.00084 rad/fC |
| ring noise | same run, third deck: the 8 phases held at each kick's voltages through noiseless 1 ohm, .op and .noise, 10 kHz..10 GHz, with each device's share | short-circuit noise current into ph0 at each of the 32 bias points, and Rtf's share of it |
| pump noise | `bash benches/noise_cp.sh 40`, an earlier run, not repeated with the filter change (its spectrum file copied into the run folder) | both currents steered into vctrl at VM: 3.75e-22 A^2/Hz at 1 MHz, 4.3e-22 at 10 MHz, 1.1e-21 at 10 kHz |
| the line's gain | design decks of the loaded ring (tt, 25 C, band 12, VM), bias replaced by an ideal 66 and then 70 uA into the vco; run with the earlier filter, not repeated (the filter passes DC: the line's voltage moved by under 1 mV with the change, bench ring tailfilt_drop_mv) | f 4.8015 -> 4.9399 GHz while ibf moved 0.35461 -> 0.35881 V: df/dv of the tails' gate line, Kl = 33 GHz/V |
| integration | `make`, then `build/bin/jitter-budget DIR 4.75e9 5.85e9 icp=14.5e-6 mc=8 kvline=33e9 rtf=2.5e6 ctf=7.56e-12` (and `mc=64`) | the table below |

CPU of benches/noise.sh: 921 s (all three decks; the machine was shared with other runs).
The first run of this estimate (filter Rtf 800 kohm with 2.75 pF of MOS gate) gave the Rtf line
1.05 ps as frequency modulation, 0.11 / 0.32 ps through the ISF, the ring line 1.75 / 1.78 ps and
the RSS 3.51..3.53 ps estimated; that run's tree also had other blocks as they were then, so the
ring line's change below is not the filter's alone.
The pump run's bias had its ibias output into a 2-fin diode (benches/noise_cp.sh then; now 16
fins, as the vco's Mdb, not rerun); its iunit path does not depend on that load, and the same deck
with iunit from a noiseless source gave the same spectrum (point 3 below). The bias in these runs
had its pass device and iunit copy at 80 nm without the series resistor Rsd of spice/bias.sp now
(design note "bias: the pump's unit current sat 3.8..5.3 % above"): iunit 4.85 instead of 4.71 uA.

The loop in the integrator: R = 12 kohm, C1 = 7 pF, C2 = C1/20, N = 19, fref = 250 MHz with
the e^(-s Tref/2) sampling delay, Kvco = 5.85 GHz/V (the local slope measured above), and
Icp = 14.5 uA, the pump current that puts the unity-gain frequency at 8.17 MHz (the trim's
target, 8.2 MHz). The pump's noise was taken at code 40. It flows into vctrl only while both
currents are steered there, which is the PFD's reset pulse in lock; the duty assumed is 45 ps of
each 4 ns. Rtf = 2.5 Mohm and Ctf = 7.56 pF, the line's capacitance (bench ring,
`signoff sim signoff/pll.toml ring --corner tt`: ctf_pf 7.566 pF at 0 C and 7.559 pF at 105 C):
a pole at 8.4 kHz.

## Sources, integrated 100 kHz..125 MHz at N = 19, 4.75 GHz, tt (estimate)

| source | made by | ps rms (estimate) | architecture budget |
|---|---|---|---|
| ring, every device but Rtf: slow noise independent node to node (mc = 8) / common to all eight (mc = 64) | ISF + .noise, integrator | 1.83 / 1.85 | 1.5 |
| tail-gate filter resistor Rtf, through the ISF's mean (mc = 8 / 64) | ISF + .noise (Rtf's share), integrator | 0.03 / 0.09 | 0.3 |
| tail-gate filter resistor Rtf, as frequency modulation | Kl and 4kTRtf through the pole, integrator | 0.22 | 0.3 |
| pump (.noise x duty) | noise_cp.sh, integrator | 2.56 | 1.4 with R |
| loop filter R, 4kTR | integrator | 1.27 | (with the pump) |
| reference, -150 dBc/Hz floor | integrator | 0.12 | 0.2 |
| divider, PFD, refbuf | allocation, not estimated | 0.4 | 0.4 |
| phase buffers | allocation, not estimated | 0.3 | 0.3 |
| **RSS, Rtf through the ISF's mean** | | **3.43 .. 3.44** (3.39 .. 3.41 estimated, with 0.5 allocated) | 2.1 |
| **RSS, Rtf as frequency modulation** | | **3.44 .. 3.45** (3.40 .. 3.41 estimated, with 0.5 allocated) | 2.1 |

The free-running ring without Rtf is at -82.6 dBc/Hz at 1 MHz and -102.6 dBc/Hz at 10 MHz (the
run before the filter change: -83.0 and -103.0; the first estimate: -80.1 and -100.3 with bias's
noise unfiltered). Rtf alone, as frequency modulation, is at -88.0 dBc/Hz at 1 MHz free-running
(the same formula; -74.3 with the earlier filter); the loop takes most of it out below fc.

## What the estimate says

1. **The tail-gate filter took the bias line out of the ring's line.** The ring line no longer
   depends on whether its slow noise is common to the nodes (1.83 against 1.85 ps; it was 2.37
   against 3.86 ps with bias's noise mirrored 50x into the tails unfiltered). The ring is 0.33 ps
   over its 1.5 ps budget at 3.3 mW (bench ring, tt: 3.26 mW at 0 C, 2.92 mW at 105 C).
2. **Rtf's line depends on the route, and the FM route is the one to believe.** The line moves
   all four tails at once, so it is frequency modulation. A charge kick into one node reads that
   only through the ISF's mean, which is close to zero here (a thirtieth of its rms) and so is a
   small difference of large numbers: the ISF route gives 0.03..0.09 ps, the FM route 0.22 ps,
   within the 0.3 ps budget. The FM line below the pole is 4kTRtf Kl^2, which the loop mostly
   removes; what is left is the part above the pole, 4kT / (Rtf (2 pi Ctf f)^2) Kl^2, set by Rtf
   Ctf^2. With 800 kohm and 2.75 pF of MOS gate it was 1.05 ps; Rtf Ctf^2 is now 24x that (Rtf
   2.5 Mohm, Ctf a 7.5 pF capacitor, which does not leak through Rtf as a MOS gate would), and
   the line still settles through the bypass within the bias wait (bias_ok and at least 0.2 us,
   bfast high): 31..93 ns small-signal (the filter deck of bench ring, tt, ss, ff) and 57..159 ns
   from bias's start (a start-up transient run outside signoff; design note "ring: the tail-gate
   filter resistor's noise"). At ff (Rtf x 0.8, Ctf x 0.85) Rtf Ctf^2 is 0.58x tt's: about
   0.29 ps if Kl is the same there (not measured).
3. **The pump's line grew from 1.09 to 2.56 ps.** Its .noise at code 40 is 3.75e-22 A^2/Hz at
   1 MHz against 9.4e-23 in the first estimate. The same deck with bias's iunit output replaced by
   a noiseless 4.83 uA gave the same spectrum (3.74e-22 A^2/Hz at 1 MHz), so the increase is the
   pump's own (spice/cp.sp has changed since the first estimate), not its reference's. The pump
   and the loop filter's R together are 2.86 ps against 1.4 ps: the largest miss.
4. **The bias lines' noise as frequency modulation is not in the table.** The ring line carries
   the bias's and Mdb's noise only through the ISF's mean, like Rtf's first route; by the FM
   route it would be Kl^2 S_I / gm^2 of the line through the same pole. Not estimated here.

## Method and its limits

- h(tau) = -2 pi (shift of ph0's differential rising edge three cycles after the kick) / T / dq,
  with T measured before the kicks. The kicks are 0.5 fC, about 1 % of a node's swing charge.
- The phase noise is L(f) = [M <h^2 S_w> + Mc <h sqrt(S_slow(f))>^2] / (2 (2 pi f)^2). S_w is the
  short-circuit noise current at f0, the noise that folds down from the harmonics. S_slow(f) is
  the excess over it at f (flicker, and the bias lines below the filter's pole). The averages run
  over the 32 bias points. M = 8 nodes are taken as independent. The slow part is shown both ways
  (Mc = 8 and Mc = 64). The ring line uses S_i less Rtf's share (ngspice's per-device .noise
  output); Rtf's ISF line uses its share alone.
- The FM line takes Kl from two ideal bias currents 6 % apart at VM (a secant) and treats Rtf's
  noise as a voltage on the line through Ctf alone: Mdb's low impedance on the other side, the
  tails' gate capacitance counted in Ctf.
- Not estimated: phase buffers, divider, PFD, refbuf, the V-to-I as a vctrl-referred source, and
  the bias lines as frequency modulation (point 4).
- One corner (tt, 25 C), one band, one N. The row is judged at the worst corner and N (model
  bench), which this estimate does not cover.
- Plots (phase noise by source) were not made here. The spectra are in the run folder's
  budget_psd.txt (f, then L(f) of ring, pump, R, reference and Rtf by the ISF route), written by
  the integrator.
