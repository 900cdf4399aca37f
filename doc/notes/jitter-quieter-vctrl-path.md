# jitter: the quieter vctrl path, pump and ring (project row rj_margin)

**What failed.** With every noise source in one line (design note "jitter: every source counted once
misses the specification at ss"), the model's estimate of commit 0624301's design was 2.58 ps (tt),
3.25 ps (ss) and 2.26 ps (ff) against the specification's 3 ps and the plan's 2.5 ps at every corner
(the room for the fractional mode's quantisation; architecture, "Jitter budget"). Shares at ss:
V-to-I 2.03, ring 1.43, R 1.30, pump 1.29, load line 0.79, divider 0.52 ps.

**Cause.** Three lines of about the same size: the V-to-I chain's weakly inverted mirror with a gain
of 45 into the tails (FM through Kvco); the filter R (7.8 kohm) and the pump (0.47 uA a code, units
in weak inversion) against a small pump current; the ring's own noise at its current.

**Attempts** (model.rj_ps and the largest lines at the worst N, ps; model estimate, model bench
`signoff sim signoff/pll.toml model --corner tt,ss,ff` unless named):

| attempt | change | tt | ss | ff | ss: vtoi / ring / R / pump / load |
|---|---|---|---|---|---|
| 0 | commit 0624301's design, every line counted | 2.582 | 3.245 | 2.261 | 2.03 / 1.43 / 1.30 / 1.29 / 0.79 |
| 1 | a what-if on attempt 0's fitted parameters (not a circuit): Icp x 2, R x 0.625, C1 x 1.6, C2 x 2, Kvco x 0.8, the ring's line -3 dB, the load line x 0.5, the V-to-I's x 0.4 | 1.69 | 2.11 | 1.49 | - (PM at ff 52.0 deg) |
| 2 | the circuits of that plan: the ring at twice its size and current, the V-to-I at gain 12 and six times its current (7.3 nV/rtHz at 1 MHz, tt, was 16.8; Kvco about 0.85x), the pump at code x 2 Iunit with units in strong inversion, R 4.6 kohm, C1 12 pF, C2 0.6 pF, K0 428 | 1.483 | 1.905 | 1.321 | 0.77 / 1.14 / 0.88 / 0.35 / 0.67 |

Attempt 2's runs: the model bench at tt, ss and ff on the tree that joins the vco, lpf and pfd
changes with the pump's first strong-inversion build (2026-12-23, 05:20..05:56 UTC; ff after the
noise deck's gmin fallback, design note "model-psd: two of the ring's bias points failed their
operating point"); bw 8.81..9.10 MHz (tt), 8.32..8.73 (ss), 9.39..9.55 (ff); PM at least 57.3,
59.0, 53.0 deg. The figures of the final tree are in the README's table (the CI run it names).

**Fix.** Attempt 2 is the design. The largest line is now the ring's own (1.14 ps at ss), then the
filter R (0.88) and the V-to-I (0.77); the divider's allocation (0.5 ps) is the fourth. The ring's
power rose with its size (5.8..6.45 mW at tt against the architecture's 4.5 mW; loop power_mw 8.49 mW
at tt, loop bench, against the specification's 36 mW).
