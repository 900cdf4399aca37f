# frac_mod: the modulator's dither, chosen on the model's spur scan (F-8, F-9)

**What failed.** F-8: MASH 1-1 with a one-LSB dither left tones of -40..-45 dBc over the set of N.F.
The logic's own modulator (rtl/frac_mod.sv before this change: 22-bit stages, input {F[20:0], d} with
d one LFSR bit, so half an LSB of F) read the same in the model, ideal taps, matched pump, 16384
reference cycles: -40.0 dBc at 62.2 MHz at 14.0625, -44.2 dBc at 20.0 MHz at 16.01, -45.0 dBc at
14.01, -44.6 dBc at 49.3 MHz at 17.3 (ff). The worst of each corner is in the table below (m11).

**Cause.** The dither is too small to move the two stages in a record. With acc1 and acc2 the
stages (units of 2^-22 eighths), the accumulated phase error is p = c2 - acc1/2^22: it carries the
first stage's sawtooth, at 8F fref folded, and the second stage follows it almost
deterministically. Half an LSB a cycle moves acc1 by about sqrt(n)/2 LSB, about 64 LSB of the
2^22 over 16384 cycles, so:
- at 14.0625, F[20:0] = 2^20 puts the first stage at exactly half scale: the period-4 cycle
  (fref/4, 62.5 MHz) stays put through the record;
- at busy fractions the tones sit at the sawtooth's harmonics (20 MHz at 14.01 and 16.01, 8F fref;
  49 MHz at 17.3). They drift as the dither moves the stages: over 65536 cycles the same run reads
  -51.1 dBc at 9.5 MHz at 16.01 (study/results/long-ff.txt), against -44.2 over 16384.

They are not an artefact of sampling the output phase at the reference edge. With the phase sampled
half a period later (every PFD pulse of the cycle over) the tone still reads -42.3 dBc at 14.0625
(study/results/mid-ff.txt).

**Candidates.** Each is a bit-level C++ copy of an RTL modulator, used as the FracSource of
frac_run. The words are the set of N.F (F-7): 14.01, 14.03, 14.06, 14.0625, 15.99, 16.01, 16.5,
17.3, 18.97, 18.999, and k + 2^-10 and k + 1 - 2^-10 for k = 14..18. Every candidate uses the RTL's
LFSR (x^23 + x^18 + 1, seed 0x5A3C96) and is reset at every write, so every figure repeats.
- m11: the present logic.
- m11-d16 (a): 16 LSB-bits of dither into the second stage's input, first-order shaped at the
  output. It is dropped in a cycle where it would carry 2.
- m11dd-d16 (a): d[n] - d[n-1] at the first stage.
- m11s2-d22 (a, pushed further): d[n] - d[n-1] into the second stage, second-order shaped, with a
  full-scale d.
- efm2-d22-s6: MASH 1-1 written as its error-feedback equivalent. It is bit-identical to m11
  undithered, with a threshold dither of 3/4 of the quantiser's step.
- ef-a4: the noise transfer function (1 - z^-1)^2 (1 - z^-1/2), between the orders 2 and 3.
- m111 (b): MASH 1-1-1 with the present half-LSB dither.
- m11w-d12-g: the whole word dithered by a centred 12-bit window (zero mean), none when
  F[20:0] = 0.
- m11o-d7-o32-g and m11o-d6-o32-g: the whole word dithered by a 7- or 6-bit window with a mean of
  32 LSB, none when F[20:0] = 0. m11o-d6-o32-g is the choice (below).

Figures, model only (the loop model with model/fits/tt.txt, ss.txt and ff.txt as in 6d7fe56):
- qn: the quantisation line, the jitter of frac_run (ideal taps, matched pump), 100 kHz..125 MHz.
- tone: the largest tone, in dBc.
- Both are the greatest over the set, given with the N.F and, for tones, the offset.
- p: the modulator's own accumulated phase error over 2^16 cycles about its mean (in eighths of
  T, then in ps at 3.5 GHz / 4.75 GHz).
- PFD: the loop's PFD error t_fb - t_ref over the record at ff, about its mean.

| candidate | qn tt / ss / ff, ps (N.F) | tone tt / ss / ff, dBc (N.F, MHz) | p, eighths (ps at 3.5 / 4.75 GHz) | PFD ff, ps |
|---|---|---|---|---|
| m11 (today) | 1.340 (14.03) / 1.214 (14.001) / 1.431 (14.001) | -40.6 / -42.0 / -40.0 (14.0625, 62.2) | 1.00 (35.7 / 26.3) | -37.6..+38.3 |
| m11-d16 | 1.363 / 1.231 / 1.461 | -41.3 / -42.7 / -40.8 (14.0625, 60.3) | 1.00 (35.9 / 26.4) | -37.6..+38.6 |
| m11dd-d16 | 1.363 / 1.231 / 1.461 | -41.3 / -42.7 / -40.8 (14.0625, 60.3) | 1.00 (35.7 / 26.3) | -37.6..+38.7 |
| m11s2-d22 | 2.014 / 1.899 / 2.067 | -46.3 / -46.2 / -46.7 (16.01, 20.0) | 1.00 (35.7 / 26.3) | -40.4..+41.9 |
| efm2-d22-s6 | 1.757 / 1.642 / 1.865 (14.03, 14.01) | -50.9 / -51.0 / -50.2 (14.0625 and 18.999) | 1.36 (48.7 / 35.9) | -50.7..+50.9 |
| ef-a4 | 1.391 / 1.167 / 1.514 (14.03) | -40.5 / -42.2 / -39.0 (16.5, 124.8; 14.0625) | 1.45 (51.7 / 38.1) | -52.8..+54.7 |
| m111 (b) | 1.680 / 1.416 / 1.875 (14.03, 14.06, 14.01) | -53.8 / -55.8 / -52.2 (18.99902, 114.4) | 2.00 (71.3 / 52.5) | -75.1..+74.0 |
| m11w-d12-g | 1.422 / 1.293 / 1.482 (14.0625) | -53.1 / -53.3 / -52.5 (14.0625) | 1.06 (37.8 / 27.9) | -38.6..+38.9 |
| m11o-d7-o32-g | 1.370 / 1.232 / 1.434 (14.0625, 14.001) | -55.0 / -55.8 / -55.1 (14.0625, 41.8) | 1.00 (35.7 / 26.3) | -38.6..+38.7 |
| **m11o-d6-o32-g** | **1.373 / 1.236 / 1.430 (14.0625)** | **-54.7 / -54.8 / -54.3 (17.3, 25.6; 124.6 at ff)** | **1.00 (35.7 / 26.3)** | **-38.7..+38.9** |

Runs (branch fracmod-study):
- The table: `study/run.sh` at dd0757c, results in 32f6a58, `study/results/loop-{tt,ss,ff}.txt`,
  `mod.txt` and `summary.txt`.
- The product's copy: `study/equal.sh` at d3bd3e0 shows pll::FracMod of fracmod 9a1bf3d
  bit-identical to m11o-d6-o32-g over 2^16 cycles at every word of the set and beside it, and with
  the same 20 loop lines at ff.
- Long records: 6d75574.

Widths explored at ff only (the same frac_scan, interactive runs, not in study/results):
- an 8..20-bit dither into the second stage: -38.5..-49.5 dBc (19 bits the closest, at qn 1.68 ps);
- d[n] - d[n-1] into the second stage at 18..21 bits: -39.8..-41.7 dBc;
- the error-feedback form with a full-scale threshold dither: -51.2 dBc, qn 2.15 ps, PFD ±55 ps;
- ef-a1..a6 with the half-LSB dither: -34.5..-39.0 dBc, mostly at 14.0625.

**Choice: m11o-d6-o32-g.** It is the MASH 1-1 on the word plus a 6-bit dither that is not
shaped. Each fb cycle, in 2^-22 eighths:
- X = 2F + b + v, with v the LFSR's top six bits and b its bit 0 (their mean is 32).
- X splits into f3 = X / 2^22 (0..8) and the MASH's input X mod 2^22.
- m = f3 + y, with y = c1 + c2 - c2[n-1] in {-1, 0, 1, 2} as before, so m runs -1..10 and c is
  still in {-1, 0, 1}.
- When F[20:0] = 0 the word is not dithered: the phase selection alone is then exact, and m = f3
  every cycle.

It meets -50 dBc at every word of the set at the three corners, with 4.3 dB in hand. Its
quantisation line is that of today's modulator: 1.373 / 1.236 / 1.430 ps against 1.340 / 1.214 /
1.431. It is now greatest at 14.0625, which no longer sits in its limit cycle (the point of F-7).
The PFD error is unchanged: p = c2 - acc1/2^22 keeps it within one eighth (35.7 ps at 3.5 GHz),
and the loop reads -38.7..+38.9 ps at ff, 21 ps inside the 60 ps fractional window. So the window
of F-2 needs no change.

Why each part:
- **The dither's size.** v moves acc1 about forty times faster than half an LSB (18 LSB rms a cycle against 0.5). That breaks
  the busy fractions' tones. Shaped dithers need not apply: they barely move acc1 (m11-d16,
  m11dd-d16), or they add noise on the order of the MASH's own (m11s2-d22, efm2).
- **Its mean of 32 LSB.** It detunes exact simple fractions: at 14.0625 the first stage moves
  2^19 over the record and leaves its period-4 cycle. The zero-mean m11w needs 12 bits for that,
  and its random walk then keeps a word just above a multiple of 1/8 slow: -48.1..-48.9 dBc at
  ff at 16.5 + 2^-24 and 14.125 + 3 2^-24 (study/results/extra-ff.txt). The choice reads -57.6..-58.8
  dBc there.
- **No dither at F[20:0] = 0.** It keeps 16.125, 16.5 and the integers with frac on free of
  quantisation noise (0.000 ps). Dithered, they would be slow ramps, at qn 1.55 ps at ff.
- **Six bits, not seven.** The two are equal within 1 dB. Six keep the dither unsigned (one
  adder) and read about 2 dB better beside the set (an interactive run at tt and ff: worst -57.3
  against -55.5 dBc).

The mean's cost is a fixed, known offset of 2^-17 eighths a fb cycle: +0.068 ppm at 14.0 and
+0.050 ppm near 19.0, 7 % of the 1 ppm row, given by FracMod::mean_ratio(). frac_run's frequency
error over 4096 fb cycles, greatest over the set, is 0.19..0.20 ppm against m11's 0.21..0.25. The
window's residue, not the offset, sets it.

**The logic and its copy (F-9).** rtl/frac_mod.sv carries the choice with its ports, handshake,
reset and restart unchanged. Its output timing is also unchanged: P and S at fb edge k, step one
edge later (the word's crossing: frac-word-while-fb-stopped.md). model/frac_mod.hpp is its
bit-exact copy pll::FracMod. next() gives, from the take, {N, 0} and then {N + c[k], a[k]} in the
divider's order. The model's fractional figures themselves come from the Verilated logic (design
note "loop model: how the fractional figures are made"); the copy serves the modulator's bench and
the model's tests.

tb/frac_mod_bench.cpp compares every command of every case with pll::FracMod: mean, range,
repeat, and kat. The case kat takes 16 words over 2^16 commands each: 14.01, 14.0625, 16.5,
18.999, 19.0 and 14.0 with frac on, F = 2^-24 and 1 - 2^-24, 15.99, 16.01, 17.3, 18.97, 16 ± 2^-10,
14.03 and 14.06. All are equal (fracmod 9a1bf3d, `make test`). A copy made wrong on purpose (five
dither bits, or one extra LSB in 1 cycle of 256) fails within 127..2782 commands.
model/tests/model_test.cpp (fracmod_known) checks:
- the copy's hash of 2^16 commands at 14.01 and 14.0625 against the bench's;
- from_word;
- the mean over 2^21 cycles.

`build/bin/pllmodel frac model/fits/ff.txt` now prints frac_qn_ps 1.4303 at 14.0625 and
frac_spur_taps0_dbc -57.7. These equal the study's figures for the same words.

**What is left.**
- **Tap-mismatch spurs.** No modulator removes them. This is a what-if, not a figure of any row:
  the lane spacing errors of seed 22 at tt taken as tap errors (model-frac-taps.md), with the
  fitted pump (study/results/taps-tt.txt). Both modulators then read -42.9 dBc at 0.73 MHz at
  18.999 and at every k ± 2^-10, and -45.1..-46.8 dBc at 7.5 MHz at 14.01, 15.99, 16.01 and 18.97. The
  two agree within 0.05 dB: these spurs come from the pointer's rotation, which the mean fraction
  sets. model.frac_spur_dbc waits for the phases bench's measured taps. If they spread as the lanes
  do, the row fails whatever the modulator.
- **Lock cases.** With the integer 22 ps window the lock case at 14.0625 now fails at tt: the old
  modulator's limit cycle kept its error small. With pfd.wide_window_frac = 60e-12 (a copy of the
  tt fits), 14.0625, 16.5 and 18.999 lock; 15.99 and 16.01 fail on F-1's LOL count, as in
  model-frac-lock-cases.md.
- **The output phase's sampling instant.** In frac_run the output phase sampled at the reference
  edge adds to the quantisation line: at ff it reads 1.43 ps, against 1.16 ps sampled mid-cycle,
  for both modulators (study/results/mid-ff.txt). This is for the model's owner.
- **Stale wording elsewhere.** The architecture's Division paragraph ("f3 is the top three bits of
  F', y from a MASH 1-1 on its other 21 bits") should read: f3 and the MASH's input from the word
  plus the dither, m = f3 + y in -1..10. The comments in model/pll_model.hpp, divider.hpp and
  frac.hpp still name the model's MASH 1-1.
