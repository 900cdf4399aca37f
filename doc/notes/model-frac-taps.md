# loop model: the tap errors of the fractional figures are not measured yet

**What is missing.** model.frac_rj_ps and model.frac_spur_dbc are defined with the worst seed's tap
errors. The model takes them as the parameters key `taps.err` (eight delays in s, tap j against
j T/8, tap 0 the reference), but the model bench measures none. Until it does, `pllmodel frac`
takes the worse of two stated patterns at the specification's 3 ps spacing limit (one tap 3 ps
late; +/-1.5 ps alternating), which miss -50 dBc by about 16 dB at the near-integer fractions
(design note 'loop model: how the fractional figures are made, and what they show'). Benches share
no results, so the phases bench's numbers cannot be copied in.

**How the model bench would measure them.** One seed, at the bench's own corner: the phases bench's
deck (benches/decks/phases-ring.sp: the ring, eight lane buffers, eight tap buffers with their
clk_load, bias) with the DELVTRAND draws of the phases bench for that seed (its Park-Miller and
Box-Muller sequence over the deck's instances, one function shared in benches/lib.sh), the tap
buffers' outputs written beside out0..out7, vctrl at the lock point of the noise run; e_j = mean of
(tap j's rising edge - tap 0's) - j T/8 over >= 10 cycles, written as `taps.err`. The seed: the
phases bench's worst (22 at tt and ss, near the worst at ff), a fixed number in the bench; the worst
of the taps' own spacing may be another seed, which only a run of all 30 would show. Cost: one seed's
two runs, about 0.3 CPU-minute by the phases bench's 7.2..9.8 CPU-minutes for 30 seeds, plus the
nominal start run.

**A what-if (model, not a figure of any row).** The tt fits with the lane spacing errors of seed 22
from a phases bench run at tt (cw 0.3 fF) taken as tap errors (0, 1.40, 0.99, 0.95, 2.01, 0.61,
1.72, 1.29 ps, the running sum of its eight spacing errors): the largest tone is -44.7 dBc at
0.73 MHz at N.F = 16 + 2^-10 (the pointer turns once in 1024 fb cycles, inside the loop's band, so
the loop does not filter it), -58.5 dBc at 16.125 and -59.4 dBc at 16.5; the rj with every line
2.11 ps at 16.01. If the tap buffers spread as the lane buffers do, the -50 dBc plan at 2^-10 is
not met; that is for the measured taps to show.
