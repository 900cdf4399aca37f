# jitter: how each source's share moves with the loop's bandwidth and the filter's impedance (model what-ifs)

**What failed.** The jitter row (model.rj_ps <= 3 ps, stretch 2.5) was unmet at ss: 3.49 ps
(tt 2.85, ff 2.44), with the ring 2.46, the loop filter's R 1.85 and the pump 1.57 ps at the worst
N (18) at ss. Two attempts are recorded (design notes "cp: the pump's noise current was the
largest random-jitter source" and "ring: the tail-gate filter resistor's noise"). This note works out
which lever moves which share, before the third.

**Scaling (the loop budget's linear loop, type II, third order).** Above the zero, fc ~ Icp R
Kvco / (2 pi N); the zero 1/(2 pi R C1) and the pole 1/(2 pi R Cs) set PM against fc.
- Ring (and the tail line): free-running L(f) ~ 1/f^2 above 100 kHz (the ss spectrum falls
  19..21 dB a decade from 100 kHz to 10 MHz), high-passed at fc: sigma^2 ~ 1/fc.
- Filter R: 4kTR at vctrl is a 1/f^2 phase noise Kvco^2 4kTR / f^2, high-passed at fc:
  sigma^2 ~ R / fc ~ N / (Icp Kvco) at a given fc.
- Pump: its noise current grows with the code (S ~ Icp), is referred to the input by (2 pi /
  Icp)^2 N^2 and passes below fc: sigma^2 ~ Icp fc / Icp^2 = fc / Icp.
- Reference, divider floor: ~ fc, small (0.1 and 0.4 ps); buffers: fixed (0.3 ps).
So a wider loop (K0 up, filter fixed) moves the ring and R down as 1/sqrt(fc) and leaves the pump
where it is; a lower impedance (R / a, C1 and C2 x a, Icp x a: fc and PM unchanged) moves R and
the pump down as 1/sqrt(a) and leaves the ring. Icp is bounded by the DAC: code = round(K0 N /
dcount) was 21..26 at K0 240 over the three corners, and 63 is the top code; fc is bounded by
bw_high (12 MHz at ff, the fastest corner) and by PM >= 50 deg (ff has the least).

**What-ifs (model, not ngspice).** `build/bin/pllmodel corner` on copies of the model bench's ss
parameters file (the run of 2026-12-22, 02:39..02:51 UTC, tree before this change) with keys
edited: K0 x k emulated by the pump's tables and its noise (noise.cp.s) x k (the same as the code
x k but for rounding); the filter by lpf.r, lpf.c1, lpf.c2. Figures at ss, worst N; shares in ps.

| change | rj_ps | ring | R | pump | bw_min..bw_max MHz | pm_min deg |
|---|---|---|---|---|---|---|
| none (K0 240, R 12 k, C1 7 p, C1/C2 20) | 3.49 | 2.46 | 1.85 | 1.57 | 5.78..6.65 | 60.5 |
| K0 x 1.25 | 3.31 | 2.28 | 1.67 | 1.63 | 7.09..8.15 | 58.7 |
| K0 x 1.5 | 3.20 | 2.14 | 1.54 | 1.69 | 8.36..9.61 | 56.4 |
| a = 1.5 (R / 1.5, C x 1.5, K0 x 1.5) | 3.20 | 2.46 | 1.51 | 1.28 | 5.78..6.65 | 60.5 |
| a = 2 | 3.05 | 2.51 | 1.26 | 1.06 | 5.78..6.65 | 60.5 |
| a = 3 (codes past 63: not buildable) | 2.91 | 2.61 | 0.90 | 0.77 | 5.78..6.65 | 60.5 |
| K0 x 2.1, R x 0.65, C1 7 p, C1/C2 20 | 2.91 | 2.12 | 1.30 | 1.37 | 7.97..9.17 | 58.7 |
| K0 x 2.1, R x 0.65, C1 7 p, C1/C2 30 | 2.83 | 2.03 | 1.30 | 1.35 | 8.15..9.41 | 62.4 |
| K0 x 2.1, R x 0.65, C1 7 p, C1/C2 40 | 2.79 | 1.98 | 1.30 | 1.34 | 8.24..9.52 | 64.2 |
| K0 x 2.3, R x 0.6, C1 x 1.2, C1/C2 20 | 2.86 | 2.13 | 1.24 | 1.31 | 7.98..9.18 | 58.7 |

Both levers are needed and they share the code range: K0 x 2.1 puts the codes at about 44..55
(the top code 63 leaves 15 % for Kvco's drift over 0..105 C, under 10 % by row model_kvco_drift).
At ff the same K0 x 2.1, R x 0.65 gives PM 53.0 deg with C1/C2 20 and 56.3 deg with C1/C2 40
(bw_max 9.9 and 10.2 MHz): the pole moved out pays for the wider loop's phase. The chosen change
and its bench runs are in design note "jitter: the third attempt".

**How far the stretch (2.5 ps) is.** At ss the fixed part is 0.54 ps (divider floor 0.43, buffers
0.3, reference 0.11). bw_high caps the loop near 10 MHz at ss (ff crosses about 1.07x higher);
there the ring is about 1.9 ps, which leaves R and the pump together about 1.5 ps. At the top of
the code range (K0 x 2.42, R x 0.6, C1 7 pF, C1/C2 40: codes up to 63, no room for drift) the
model gives 2.70 ps at ss with the ring 1.92, the pump 1.31 and R 1.21 ps (1.78 together), fc
8.6..10.2 MHz. The stretch needs a quieter ring (the ring's share goes as the inverse square root
of its power at a fixed swing) or a pump DAC with more range, not more of these two levers.
