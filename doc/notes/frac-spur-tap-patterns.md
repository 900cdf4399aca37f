# fractional spur: the stated tap patterns miss -50 dBc whatever the modulator does

**What fails.** The row frac_spur (model.frac_spur_dbc <= -50 dBc, design review F-8) reads about
-34 dBc at every corner. Until the transistor taps are measured, the model bench judges the mode
with two stated tap patterns at the specification's phase-spacing limit (3 ps between adjacent
taps): tap 4 late by 3 ps (pattern A), and +1.5 ps on the even taps with -1.5 ps on the odd ones
(pattern B). The worst tone is pattern B's at N.F 18.999, 0.98 MHz off the carrier. With ideal
taps and a matched pump the modulator's own largest tone over the set is under -50 dBc at every
corner (frac_tone_ideal_dbc, printed beside the row), so the miss is the taps'.

**Cause.** A tap error repeats with the pointer. Near an integer N.F the pointer turns slowly and
the tone falls inside the loop's band, where the output follows the divider's phase one for one.
Pattern A's fundamental has an amplitude of 2 (3 ps / 8) sin(pi/8) / (pi/8) = 0.73 ps, pattern B's
(4/pi) 1.5 ps = 1.91 ps; a phase tone of amplitude a at fout reads 20 log10(pi fout a) dBc, so at
4.75 GHz they give -39.2 and -30.6 dBc (the model reads -39.5 and -34.2 dBc: its pointer sits a
tap off its mean in some cycles, which averages pattern B's two-tap period). -50 dBc at 4.75 GHz
needs the fundamental under 0.21 ps: one tap under about 0.9 ps late, or an alternating error under
about 0.17 ps. Worse, the worst pattern that the 3 ps spacing limit allows is a triangle of 12 ps
peak to peak, whose fundamental is about 4.9 ps. So no part is guaranteed the spur row by meeting
phase_spacing; only taps measured on the transistors can show it.

**Attempts.** Each run on the model (study branch fracmod-study, commit b819016,
`build/bin/frac_scan loop model/fits/tt.txt --taps ... --fitted-pump CAND`, the set of N.F, fitted
pump, 16384 reference cycles; its harness sets the loop's own band and trim, so its figures sit a
little beside the model bench's):

| attempt | pattern A | pattern B | quantisation at that word | PFD error |
|---|---|---|---|---|
| 1. the tone-free modulator (MASH 1-1, 6-bit dither; the product) | -39.2 dBc (18.97) | -34.2 dBc (18.999) | 1.41..1.57 ps | +/-32 ps |
| 2. the pointer spread over two taps, white (m + r[k] - r[k-1], r in 0..1) | -37.6 dBc | -37.6 dBc | 5.2 ps | +/-52 ps |
| 3. the pointer spread over three taps, first-order shaped | -39.7 dBc | -49.8 dBc | 2.6 ps | +/-59 ps |

A pointer spread over four taps (white) read -29.9 dBc with 14 ps of jitter and +/-125 ps at the
PFD. Spreading the pointer averages the pattern over adjacent taps: it cancels pattern B's two-tap
period (attempt 3) but takes only 0.7 to 1.4 dB off pattern A's eight-tap period, and it adds its
own phase noise and PFD error. Cancelling pattern A would need the pointer spread over all eight
taps, a PFD error near a whole ring period against the fractional window's 77..80 ps.

**Fix.** None in the modulator or the logic. The row stays pending with its best figure, the
product's -34.2 dBc, until the tap errors are measured on the transistors (the worst seed of the
phases bench); if the measured taps also miss, the taps themselves (their buffers' matching, or a
trim) are the place to act.
