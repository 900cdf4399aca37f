# pllmeas tone --detrend: a fitted line took part of the tone with it

**What failed.** The first `--detrend` of `tone` and `spur` (design review R-11: the spur on aligned
locked cycles with the trend removed) subtracted the least-squares straight line of the window and
then took the Fourier component. The measurement tests (`make meas-test`) read 0.968 mV for a pure
1 mV tone at 250 MHz over four whole periods ("spur: --detrend on a pure tone"), and the same under
a drift of 0.5 mV a ns; `spur` gave -42.22 dBc where -41.94 was right.

**Cause.** A sine over whole periods is not orthogonal to a straight line: its product with
(t - t_mid) integrates to A L / (2 pi k) over k periods of a span L, so the fitted line carries a
slope that belongs to the tone, and removing it removes 3 % of the tone at four periods (more over
fewer periods).

**Fix.** With `--detrend` the line and the tone are fitted together: continuous least squares of the
record on 1, (t - t_mid), cos and sin over the whole periods (trapezoid integrals, a 4 x 4 solve),
and the amplitude is that of the cos and sin terms. Without `--detrend` nothing changed (the mean
is orthogonal to the tone over whole periods). The tests now read 1 mV to within 2 uV with and
without the drift, and -41.94 dBc.

**Run.** `make meas-test`: 177 passed, 0 failed after the fix (5 failed before it).
