# ring: the band map centred, on a ring of twice the size (R-19, R-21)

**What failed.** Two things at once. (1) The ring's own noise line (ISF) in the jitter estimate
was 2.10 ps at ss, 1.75 tt, 1.54 ff, against a 1.5 ps share (design review R-19): at a fixed
swing and frequency its noise power goes as the inverse of its current. (2) The band map ran out
at the top (R-21): f(VM) of band 15 was 4.53 GHz at ss 105 C, so N = 19 locked 46 mV above VM,
while band 0 at VM sat at 2.89..3.44 GHz and 20..29 % of the map lay unused under 3.5 GHz.

**Cause.** (1) The ring's size. (2) The first build's map was placed for the range at tt; its
spread over the corners is wider at the top than the bottom (band 0 at VM 2.89 ss 105 C ..
3.44 GHz ff 105 C, band 15 4.53 .. 6.04 GHz), and band 15 at ss 105 C was a bound that no row
held. The bank's switched part is a MOS gate that tracks the process more than the node's fixed
part (junctions, the phase buffers' inputs), so the map is 2.1x wide from band 0 to 15 at ff and
only 1.75x at ss: widening it to reach both ends at the slow and fast corners widens the fast
corner's top steps most.

**Fix.** Every ring device and capacitor doubled (tails, input pairs, loads, replica, band-line
drivers), the tails' extra current from a doubled mirror ratio (Mtf 405 fins against Mdb's 16;
Mdb at 8 fins would run at twice the tails' density, a systematic mirror error with its own
temperature slope, and change bias's load). The bank unit is 104 fins (the first build's 45
doubled and 16 % more) and Mcf 400 fins (not 600): the map is wider and higher, with band 15 over
4.9 GHz at ss 105 C (room for the doubled wire load) and band 0 under 3.4 GHz at ff 105 C. The
V-to-I chain changed with it (design note "ring: the V-to-I's noise"). The ring bench prints
f(VM) of bands 15 and 0 (fvm_b15_min_ghz, fvm_b0_max_ghz).

**Attempts** (ring-table deck by hand, bands 0, 8, 15, 1.5 ns of band settling, on signoff's corner
headers and cells with the vco replaced; f(VM) in GHz):

| attempt | tails, bank unit, Mcf, Rdeg | band 15 ss 105 C | band 0 ff 105 C | tuning (least of 3 bands) |
|---|---|---|---|---|
| first build (bench) | 200, 45, 300, 3.5 k | 4.528 | 3.441 | 13.8 % (ss 0 C, bench) |
| 1 | doubled: 400, 90, 600; chain gain 20, 1.0 k | 4.557 | 3.379 | 12.4 % (ss 0 C) |
| 2 | 410, 100, 440, 1.1 k | 4.883 | 3.368 | ss 0 C did not run (design note "ring bench: the ring-table deck's start failed at ss 0 C") |
| 3 | 410, 104, 400, 1.1 k | 4.960 | 3.341 | 11.3 % (ss 0 C) |
| 4 (bench) | 410, 104, 400; chain gain 12, 0.65 k | 4.977 | 3.352 | 10.96 % (ss 0 C) |
| 5 (design, bench) | 405, 104, 400, 0.62 k | 4.989 | 3.363 | 11.35 % (ss 0 C) |

Attempt 1 (the doubling with the new chain) moved band 15 at ss 105 C by 0.6 % (the phase buffers' load, now a smaller part of
the node, is a smaller part of A in T = A + B (15 - b)); the bank had to grow 16 % and Mcf shrink.

**Design figures** (`signoff sim signoff/pll.toml ring --corner tt`, `ss`, `ff`, schematic,
2026-12-23, 0 / 105 C; first build's figures from the same bench the same day in brackets):

| corner | fmin | fmax | overlap_min % | tune_min % | step_max % | fvm_b0 | fvm_b15 | ring_power_mw | tail_min_v | fvm_b8 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 0 | 2.713 (2.638) | 6.909 (6.223) | 78.4 (86.7) | 12.98 (15.88) | 6.37 (4.78) | 3.167 (3.188) | 6.070 (5.366) | 6.45 (3.25) | 0.173 (0.166) | 4.2701 (4.0772) |
| tt 105 | 2.619 (2.581) | 6.616 (5.998) | 80.6 (87.6) | 13.63 (15.84) | 6.21 (4.67) | 3.131 (3.188) | 5.851 (5.258) | 5.78 (2.92) | 0.198 (0.189) | 4.1879 (4.0503) |
| ss 0 | 2.578 (2.501) | 5.883 (5.358) | 77.3 (85.1) | 11.35 (13.82) | 5.70 (4.40) | 2.941 (2.939) | 5.218 (4.670) | 4.62 (2.30) | 0.144 (0.139) | 3.8548 (3.6758) |
| ss 105 | 2.416 (2.368) | 5.607 (5.132) | 81.0 (87.5) | 12.79 (14.84) | 5.59 (4.25) | 2.856 (2.888) | 4.989 (4.528) | 4.07 (2.03) | 0.170 (0.163) | 3.7226 (3.5939) |
| ff 0 | 2.797 (2.729) | 7.992 (7.057) | 77.9 (87.0) | 14.05 (17.18) | 7.25 (5.33) | 3.315 (3.359) | 6.960 (6.044) | 9.22 (4.67) | 0.201 (0.193) | 4.6152 (4.4077) |
| ff 105 | 2.807 (2.780) | 7.756 (6.892) | 78.3 (86.6) | 13.70 (15.95) | 7.08 (5.21) | 3.363 (3.441) | 6.832 (6.041) | 8.45 (4.29) | 0.221 (0.211) | 4.6385 (4.4806) |

Frequencies in GHz. Drift at a fixed band (half-spread of fvm_b8 over 0 / 105 C): 0.97 % tt,
1.74 % ss, 0.25 % ff (first build 0.33, 1.13, 0.82 %): the row's 3 % holds, but the margin is
smaller. With Kvco at about 0.85x the V-to-I's rise hot (its Vgs falls) is smaller against bias's
falling current, so the ring now runs faster cold; bias is not this block's. Filter deck: ctf_pf
6.51..8.74, filt_pole_khz 6.1..12.2, ibf_settle_ns 30.9..93.4 (first build 30.5..92.9),
tailfilt_drop_mv 0.13..0.27 (0.09..0.15: twice the tails' gates). phbuf_power_uw at tt 107.1 /
116.6 (row 130). Every ring row is met at every corner and temperature.

Doubled wire load at ss (`signoff sim signoff/pll.toml ring --corner ss --at cw=3e-16`, 0 / 105 C):
fvm_b15 5.188 / 4.959 GHz, fvm_b0 2.931 / 2.846, tune_min_pct 11.34 / 12.78, step_max_pct
5.66 / 5.53, tail_min_v 0.144 / 0.170. Phase spacing (`signoff sim signoff/pll.toml phases
--corner tt`): err_max_ps 1.354 (1.40 before; band 10, vctrl 0.371 V, K 5.07 GHz/V).

**Left.** step_max_pct at ff 0 C is 7.25 % against 8 % (bands 12 to 13): the map's width at ff
is what the ss corner's top needs, and a binary bank's relative step grows toward the top.
ring_power_mw at tt is 5.8..6.4 mW, over the architecture's 4.5 mW for the vco (Blocks: vco) and
its jitter budget's "ring 1.5 ps (4.5 mW)": doubling the ring for its noise doubles its power, so
that budget line has to follow. The ISF line, by the estimate's own scaling (noise power as the
inverse of the current at the same swing), should come to about 1.24 ps tt, 1.48 ss, 1.09 ff;
the model bench was not run here.
