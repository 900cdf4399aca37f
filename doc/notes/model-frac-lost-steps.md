# loop model: fractional steps lost when phsel took one a prescaler cycle

**What failed.** The first `pllmodel frac model/fits/tt.txt` (the model's MASH 1-1, taps ideal)
gave fout 3700 to 9200 ppm off N.F fref at 15.99, 16.01 and 18.999 and a "quantisation line" of
47 to 560 ps; only 16.5 (a = 4 every cycle) came out right.

**Cause.** The fractional divider took phsel's steps one a prescaler cycle. A fb cycle has P = 3 or
4 prescaler cycles, so a command of a = 5..7 steps kept only 3 or 4 of them, and the next reload
overwrote the rest: the fb periods were shorter than 8 (N' + c) + a eighths whenever a > P. The
architecture's rule is one step a ring period at most (phsel, "Fractional-N and spread-spectrum
mode": 7 steps need 7 of at least 13 ring periods), not one a prescaler cycle.

**Fix.** A prescaler cycle of 4 or 5 ring periods takes up to 4 or 5 of the fb cycle's steps
(model/divider.hpp), so the a <= 7 steps fall in the first two of its prescaler cycles. The model
test `frac_divider_commanded` drives the divider with a fixed (c, a) sequence that has a = 5 and 7
with c = -1, 0 and +1 and checks every fb period against 8 (N' + c) + a eighths (and, with eight
tap errors, the change of tap error across it).

**Run.** The same command after the fix: fout within 0.18 ppm at every N.F, the quantisation line
1.19..1.28 ps against the linear estimate 1.10..1.18 ps (model, tt fits of model/fits).
