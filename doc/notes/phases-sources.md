# phases bench: where the spacing error comes from

Not a failure: the row phase_spacing is met at every corner (bench phases, `signoff sim
signoff/pll.toml phases --corner tt|ss|ff`, schematic, 30 seeds each):

| corner | err_max_ps | worst seed, pair k | err_rms_ps | err_nom_ps | band | f over the seeds (GHz) |
|---|---|---|---|---|---|---|
| tt, 25 C | 1.40 | 22, 0 | 0.50 | 0.004 | 12 | 4.748 .. 4.763 |
| ss, 105 C | 1.83 | 22, 4 | 0.63 | 0.014 | 15 | 4.736 .. 4.769 |
| ff, 0 C | 1.40 | 20, 5 | 0.47 | 0.041 | 10 | 4.727 .. 4.772 |

The worst error is about 2.9 times the rms over the 240 spacings of a corner, as a normal sample of
that size gives; the limit (3 ps) is 4.7 rms at ss. The same 30 seeds run at each corner, so the
corners' worst cases share seeds (22 is the worst or near it at all three).

**Which devices.** Seed 22 at ss, 105 C, rerun with the draws of one group of instances only and
the rest nominal (the bench's own sequence and draws; hand runs of a copy of the bench with an
instance filter, schematic). Spacing error of pair 4 (out4 to out5), the worst of the full draw,
-1.83 ps:

| draws on | pair 4 (ps) | greatest over k (ps) |
|---|---|---|
| every device | -1.83 | 1.83 |
| the eight lane buffers only | -1.63 | 1.63 |
| the ring (vco) only | -0.22 | 0.28 |
| the 32 sampler loads only | 0.01 | 0.03 |
| the eight tap buffers and their clk_load only | -0.02 | 0.02 |
| bias and its iunit load only | -0.01 | 0.02 |

The lane buffers' own mismatch is the error: a spacing is the difference of two buffers' delays,
so its sigma is about 1.4 times the buffer's delay sigma (0.33 to 0.37 ps by the phbuf design decks,
design review DR-4), 0.47 to 0.52 ps, against the 0.47 to 0.63 ps rms measured here; the ring adds
about 0.2 ps and the loads, taps and bias nothing that the bench resolves (its nominal error,
0.004 to 0.041 ps, is the floor). More margin, if it were needed, would come from the buffer's
input pair and mirror (design note phbuf-sigma-slow-cold), not from the ring or the taps.
