# ring: the tail-gate filter resistor's noise was 3.5x its jitter share (R-16)

**What failed.** The jitter estimate (random-jitter budget, second estimate: tt, 25 C, band 12,
4.75 GHz, N = 19) put the tail-gate filter resistor Rtf, as frequency modulation through the
line's df/dv (Kl = 33 GHz/V), at 1.05 ps rms against its 0.3 ps share. The filter then was Rtf
800 kohm x rs with Ctf an NMOS gate of 32000 fins and a 2100-fin PMOS gate balancing its
leakage: 2.6..2.9 pF at tt (bench ring, ctf_pf), a 72 kHz pole.

**Cause.** The filter was sized by its pole and by the bias noise it removes, not by its own
noise. Above the pole the line carries S_v = 4kT / (Rtf (2 pi Ctf f)^2), which the loop does not
remove between the pole and fc: the line is set by Rtf Ctf^2, and had to grow about 12x. More MOS
gate at the same Rtf would have made the leakage drop across Rtf grow with it (drop = j / c /
(2 pi f_pole): 3.5x the capacitance at the same Rtf is 3.5x the drop, -1.5..+3.9 mV), and more Rtf
with MOS gate more still.

**Fix.** Ctf is a capacitor (x cs, as the specification allows where the kit has none), which
does not leak; the PMOS balance went with the NMOS gate. Attempts (the filter deck of bench ring
and a start-up transient run outside signoff on the vco with bias, signoff's headers of the ring
runs, at tt, ss, ff, 0 and 105 C; the Rtf line from the jitter integrator, tt 25 C, Kl 33 GHz/V,
ctf = the line's capacitance at tt):

| attempt | Rtf, Ctf | line C at tt (pF) | Rtf FM line (ps, tt) | small-signal settle, bfast high (ns) | start-up settle (ns) | drop (mV) |
|---|---|---|---|---|---|---|
| before | 800k, 32000-fin NMOS + 2100-fin PMOS | 2.60..2.90 | 1.05 | 17.0..24.9 | 70 (ss 105 C) | -0.44..+1.10 |
| 1 | 1.2M, 11 pF capacitor | 11.07 | 0.215 | 44.5..135.9 | 224 (ss 105 C), 209 (ss 0 C) | +0.04..+0.07 |
| 2 | 2.5M, 7.5 pF capacitor | 7.56 | 0.218 | 30.5..92.9 | 159 (ss 105 C), 150 (ss 0 C), 96..104 (tt), 57..65 (ff) | +0.09..+0.15 |

Start-up settle: bias enabled at t = 0 with bfast high, the time after which v(ibf) stays within
0.6 mV (about 1 % of the tails' current) of its value at 1 us; bias_ok rose at 8..29 ns. At tt
0 C the enable's 1 ns edge stopped ngspice (time step too small at bias's enable buffer, as in
design note "bias: ngspice time step collapses at the bias_ok edge"); that run used a 10 ns edge. Attempt 1
missed the bias wait (bias_ok and at least 0.2 us): from zero the diode first slews the line
(C V / I) and then settles with C / gm, both in proportion to C. For the same Rtf Ctf^2, a larger
Rtf and a smaller Ctf settle faster; the price is the drop of the tails' gate leakage (850 fins)
across Rtf, still +0.15 mV at most, and a lower pole (6..12 kHz), which also filters more of the
bias line's noise. Attempt 2 is the design.

**Runs.** Filter deck and start-up transient: outside signoff (headers and cells of
`signoff sim signoff/pll.toml ring`, the vco replaced by spice/vco.sp as changed), ngspice, one
thread each. Rtf line: `build/bin/jitter-budget DIR 4.75e9 5.85e9 icp=14.5e-6 mc=8 kvline=33e9
rtf=RTF ctf=CTF` on the estimate's run folder (attempt 1 on the earlier run's spectra, attempt 2
on benches/noise.sh rerun with the change: 0.218 ps, mc = 8 and 64). Bench ring on the design,
`signoff sim signoff/pll.toml ring --corner tt`: ctf_pf 7.566 / 7.559 pF, tailfilt_drop_mv 0.098 /
0.125, every ring row met (0 / 105 C); `--corner ss`: ctf_pf 8.683 / 8.678 pF, tailfilt_drop_mv
0.114 / 0.150, ibf_settle_ns 88.7 / 92.9, every ring row met (tune_min_pct 13.28 at 0 C); `--corner ff`: ctf_pf 6.453 / 6.444 pF,
tailfilt_drop_mv 0.089 / 0.109, ibf_settle_ns 30.5 / 39.2, the filter and ring rows met
(phbuf_power 157 / 169 uW against 130: the bench's ring deck holds the bypass closed, so the filter
does not reach it). The random-jitter budget, "What was run", has the rest.

**Later.** From the third jitter attempt on, the model counts this line as frequency modulation
(design note "jitter: the third attempt, a wider loop on a lower filter R"): Kl measured at each
corner (23.8 GHz/V at ss, 32.9 at tt, 35.8 at ff), 0.11 to 0.18 ps with the wider loop.
