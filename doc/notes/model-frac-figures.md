# loop model: how the fractional figures are made, and what they show

Every fractional figure of the model bench comes from `pllmodel frac PARAMS`, and every run in it
is a cold start under the Verilated logic, started as a user would start the mode: N' written at
0.1 us, then F (0x5, 0x6, 0x7) and, for 14.0 or 19.0 exactly, frac_en (0x8). The logic calibrates,
closes the loop, and its own modulator drives P, S and step[2:0] (design review F-9), so no
model-side modulator enters a figure. While the logic's frac_en is high the pfd's `wide` window is
the parameters key pfd.wide_window_frac, read when frac_en first rises; a parameters file without
it fails the run. The set of N.F is the one of design review F-7: 14.01, 14.03, 14.06, 14.0625,
15.99, 16.01, 16.5, 17.3, 18.97, 18.999, and k + 2^-10 and k + 1 - 2^-10 for k = 14..18 (20
words).

## The runs and what they share

Each N.F runs three cold starts. We record from 4 us after the loop closes (the lock deadline):
the ring's phase at 4097 fb edges, and the ring's phase and vctrl at 16384 reference edges.

| run | pump | taps | figures taken from it |
|---|---|---|---|
| quantisation | Iup = Idn = their mean | ideal | frac_qn_ps |
| pattern A | fitted Iup, Idn | tap 4 late 3 ps | frac_freq_err_ppm, frac_rj_ps, frac_spur_dbc, frac_lock_fail, frac_bw_min_mhz, frac_bw_max_mhz, frac_pm_min_deg |
| pattern B | fitted Iup, Idn | +1.5 ps on taps 0, 2, 4, 6 and -1.5 ps on 1, 3, 5, 7 | the same as pattern A |

Each figure takes the worse of patterns A and B, then the worst over the set. A case of
frac_lock_fail fails if either pattern's run fails. The figures from one run are:

- the mean fout over 4096 fb cycles, as the ring's phase gained between the first and the 4097th
  fb edge over their time, against the word written (N' + F / 2^24) times fref;
- the output's phase spectrum, Welch over Hann segments of 4096 reference cycles, then the
  jitter integrated from 100 kHz to 125 MHz and the largest tone. Sampled at fref, the reference's
  own spur folds onto DC, so the largest tone is the largest one other than the reference's;
- fc and PM of L (linearise_nf) at the logic's band and code, the record's mean vctrl and N.F;
- frac_rj_ps, an estimate: the RSS of the integer mode's lines at that lock point (pll::jitter)
  and the run's own output jitter. The latter is deterministic (quantisation, the pump's folding
  of it, and the tap tones), not random jitter;
- lock: lock must rise within 4 us of the first reference edge with en_pump high, then neither
  fall nor meet LOL over the next 100 us (25000 reference cycles). The spread cases of the
  definition do not exist yet (no spread profile in the logic), and pllmodel says so.

The tap errors are not measured yet. Until they are, the two patterns above stand at the
specification's phase-spacing limit: each has 3 ps between some adjacent pair of taps. When the
parameters hold taps.err, that pattern alone is used. A corner costs 37 to 45 CPU-seconds, 60
runs of about 0.6 to 1.2 s each.

## Figures

Run: `build/bin/pllmodel frac` on copies of model/fits/{tt,ss,ff}.txt (the committed fits) with
the line `pfd.wide_window_frac = 70e-12` added, tree of 8ba96b9, model. The logic of that tree still
calibrates at the integer N' (band search, Kvco counts, trim) and counts LOL as 16P +/- 1 pclk
edges. Where each figure is worst is in parentheses.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| frac_freq_err_ppm | 0.20 (14.999023, A) | 0.15 (14.999023, A) | 0.23 (14.999023, B) | 1 |
| frac_qn_ps | 1.97 (14.000977) | 1.61 (14.000977) | 2.26 (14.000977) | no row |
| frac_rj_ps, estimate | 2.61 (14.000977, B) | 2.65 (14.000977, B) | 2.76 (14.01, A) | 3 |
| frac_spur_dbc | -34.2 (18.999, B, 0.98 MHz) | -34.2 (18.999, B, 0.98 MHz) | -34.1 (18.999, B, 0.98 MHz) | -50 |
| frac_lock_fail | 4 | 4 | 4 | 0 |
| frac_bw_min_mhz | 7.77 (16.999023) | 6.59 (14.999023) | 8.40 (14.999023) | 5 |
| frac_bw_max_mhz | 9.10 (14.000977) | 8.73 (16.000977) | 9.55 (15.000977) | 12 |
| frac_pm_min_deg | 56.8 (16.999023) | 59.0 (16.000977) | 51.9 (14.999023) | 50 |
| CPU of pllmodel frac | 44.6 s | 36.6 s | 38.7 s | |

At its worst word the quantisation line runs 10 to 17 % above its linear estimate at the same
lock point (1.73, 1.46 and 1.93 ps at 14.000977); at 14.0625, 16.5 and 17.3 it is at or under it.
The logic trims at N', so each word takes the fc of its integer part (9.1 MHz at 14.x at tt, as the
integer N = 14 has).

## What misses its limit

**frac_lock_fail = 4 at every corner.** The four cases are 15.99, 16.01, 16 - 2^-10 and 16 + 2^-10.
Each locks 0.38 to 0.53 us after the loop closes and then drops lock with LOL. These are exactly the
words whose count N' + c crosses 16, so P moves between 3 and 4 and the integer LOL count (16P +/- 1
pclk edges over 16 cycles) trips (design review F-1). Every other word keeps P fixed and holds lock
for 100 us. With the 70 ps window the modulator's steps do not trip LOL through `wide` (F-2). Fix:
the logic's LOL count of fb edges over 64 reference cycles (F-1, F-10), which is not in this tree.

**frac_spur_dbc = -34 dBc against -50.** There are two causes.

The tap patterns. A tap error repeats with the pointer. When the fraction sits near an integer, the
pointer turns slowly and the tone falls inside the loop's band, where the output follows the
divider's phase one for one. Take 18.999: the pointer drifts back by 8 x 0.001 of a tap a cycle.
Pattern A has a single tap late by d = 3 ps, so its fundamental, at F fref = 0.25 MHz, has an
amplitude of 2 (d/8) sin(pi/8)/(pi/8) = 0.731 ps, the last factor for the pointer's dwell on each
tap. Pattern B is a square wave of 1.5 ps over a period of two taps, so its fundamental, at 4F fref
= 1.0 MHz, has an amplitude of (4/pi) 1.5 ps = 1.91 ps. A phase tone of amplitude a at fout gives 20
log10(pi fout a) dBc. The closed loop H = L/(1 + L) at tt's lock point (fc 7.95 MHz, the filter's
zero at 2.87 MHz) adds 0.02 dB at 0.25 MHz and 0.35 dB at 1 MHz.

| N.F, tt | pattern | expected | model |
|---|---|---|---|
| 18.999 (4.75 GHz) | A, 0.25 MHz | -39.2 dBc | -39.5 dBc |
| 18.999 | B, 1.0 MHz | -30.6 dBc | -34.2 dBc |
| 14 + 2^-10 (3.50 GHz) | A, 0.24 MHz | -41.9 dBc | -43.1 dBc |
| 14 + 2^-10 | B, 0.98 MHz | -33.3 dBc | -37.6 dBc |
| 14.01 (3.50 GHz) | A, 2.5 MHz (H +1.3 dB) | -40.6 dBc | -40.9 dBc |
| 14.01 | B, 10 MHz (H -0.2 dB) | -33.7 dBc | -36.9 dBc |

Pattern A lands within 0.3 to 1.2 dB of the expectation, and pattern B 3.1 to 4.4 dB under it.
The modulator moves the pointer around its mean by a tap or so (y in -1..2). If the pointer sits
one tap off its nominal place in about a sixth of the cycles, pattern B's fundamental is cut by
1 - 2/6 (3.5 dB). Pattern A's fundamental, whose period is eight taps, loses only about 0.4 dB.
To reach -50 dBc at 4.75 GHz the fundamental must stay under 0.21 ps (0.29 ps at 3.5 GHz). That
allows a single tap about 0.9 ps late, or an alternating error of about 0.17 ps (0.33 ps between
adjacent taps, a few dB more with the pointer's spread). A pattern at the specification's 3 ps
spacing limit misses -50 dBc by about 16 dB whatever the modulator does. The row can only be met
with tap errors near those levels, measured on the taps themselves.

The modulator. With ideal taps and a matched pump the logic's MASH 1-1 already gives tones over -50
dBc: -37.2 / -39.6 / -35.8 dBc (tt / ss / ff) at 62.2 MHz at 14.0625 (its fref/4 limit cycle), -42.3
/ -43.1 / -42.0 dBc at 20.1 MHz at 14.01, with 16.01 within 0.5 dB of it (8F fref, the first stage's
sawtooth), and -43.6 / -46.1 / -42.6 dBc at 50.7 MHz at 17.3. That is design review F-8. The
tone-free modulator that replaces rtl/frac_mod.sv is the fix.

**frac_rj_ps** holds 3 ps (2.61..2.76 ps) with the tap tones in it. At its worst case at tt
(14 + 2^-10, pattern B) the run's own jitter is 2.15 ps against the quantisation run's 1.97 ps, so
the taps and the pump's folding add about 0.86 ps in quadrature; without them the figure would be
about 2.46 ps.

## The model bench

`signoff sim signoff/pll.toml model --corner tt` on the tree of 39ac1c1 (schematic blocks, then the
model; 12.0 CPU-minutes, 6.4 minutes of wall time) fails, as expected until the pfd's fractional
window is measured: its parameters file has no pfd.wide_window_frac, so `pllmodel frac` exits 1 on
the missing key when the logic raises frac_en (0.137 us), prints no fractional figure, and the bench
reports each of the nine as missing. The integer figures of the same run are printed (bw 8.81..9.10
MHz, PM 57.3 deg, lock 2.62 us, rj 1.48 ps, an estimate). Its parameters equal the committed tt fits
line for line, so the tt column above is what the bench would print with a 70 ps window.

## What must run again

| change | figures to rerun |
|---|---|
| the logic calibrating on N.F (band, Kvco counts, trim = round(K0 N.F / dcount)) | every figure: the band, code and fc move, and with them qn, rj, the tones' loop response, freq err, bw and PM |
| the logic's LOL count of fb edges over 64 reference cycles | frac_lock_fail (the four cases above) |
| the tone-free modulator | frac_qn_ps, frac_spur_dbc, frac_rj_ps, frac_freq_err_ppm, frac_lock_fail |
| the pfd's fractional window measured by the model bench (pfd.wide_window_frac) | every figure from the bench's own fits in place of 70 ps; frac_lock_fail most |
| the taps measured (taps.err) | frac_spur_dbc, frac_rj_ps, frac_freq_err_ppm, frac_lock_fail |
