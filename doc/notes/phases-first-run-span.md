# phases bench: a slow seed's first run held no full cycle

**What failed.** `signoff sim signoff/pll.toml phases --corner ff --at cw=3e-16` (schematic, the
doubled wire load): the bench stopped at seed 7 with "no frequency in phases.dat". pllmeas had
reported "found 0 full cycles in the window, fewer than the 1 asked" on run s7_1. Seeds 1..6 had
measured (117 CPU-s to the stop).

**Cause.** The bench, not the circuit or the wire load. A seed's first run measures 0.45 ns after
0.15 ns of settling, at the nominal vctrl. Its frequency only sets the first correction of vctrl,
so one full cycle of out0 (two rising crossings) is enough. Two rising crossings need up to two
periods, so 0.45 ns holds one for certain only above 4.44 GHz. With its threshold draws, seed 7
runs at 4.22 to 4.23 GHz at ff, 11 % under 4.75 GHz (a period of 236 ps), at 0.15 fF and at 0.3 fF
alike. Whether its span held two rising edges of out0 then depended on the phase at which the run
began. At 0.15 fF it did; at 0.3 fF out0 crossed at 0.383 ns and next at about 0.62 ns, after the
run's end at 0.6 ns. The seeds' first frequencies at ff span 4.22 to 5.12 GHz.

**Fix.** benches/phases.sh: when a seed's first run holds no full cycle, the run is made again from
the same start with 0.9 ns measured (run sS_1b). That holds a full cycle down to 2.2 GHz. Seeds
whose first run measures are unchanged. The judged run, at 4.75 GHz +/- 0.5 % over 10 cycles or
more, is as before. The bench also writes phases_runs.txt, each measured run's vctrl and
frequency.

**Runs** (schematic, ff; machine shared, loaded; one job, `-j 1`):

| run | err_max_ps | worst seed, pair | err_mean_ps | err_rms_ps | err_nom_ps | f_ghz_min..max | band, vctrl_v | corr. max | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 fF, bench before | 1.396 | 20, 5 | 0.7998 | 0.4667 | 0.0406 | 4.727..4.7722 | 10, 0.36347 | 2 | 6.6 min |
| 0.15 fF, bench after | 1.396 | 20, 5 | 0.7998 | 0.4667 | 0.0406 | 4.727..4.7722 | 10, 0.36347 | 2 | 6.5 min |
| 0.3 fF, bench before | no figure (seed 7) | | | | | | 10, 0.36940 | | 2.0 min |
| 0.3 fF, bench after | 1.3711 | 20, 5 | 0.8007 | 0.4676 | 0.0177 | 4.7263..4.7718 | 10, 0.36940 | 2 | 7.6 min |

At 0.15 fF the run after the fix took no run 1b, and phases_seeds.txt (240 signed errors) is
identical to the run before it. At 0.3 fF seed 7 took run 1b (4.2335 GHz), then two corrections
(4.680, then 4.745 GHz).
