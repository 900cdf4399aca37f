# lpf: the presets did not settle a 12 pF C1 in 10 ns at ss

**What failed.** With the filter scaled for twice the pump current (R 4.6 kohm, C1 12 pF, C2 0.6 pF;
design note "jitter: the quieter vctrl path, pump and ring"), the lpf bench's preset row
(lpf.settle_mv <= 2 mV, 10 ns after a preset step) read 9.96 mV at ss (0 and 105 C;
`signoff sim signoff/pll.toml lpf --corner ss`, schematic, 2026-12-23); ff read 0.27 mV.

**Cause.** The preset charges C1 through the ladder tap and the rc transmission gate, about 250 ohm
at ss; with 12 pF x cs (13.8 pF) that is a 3.5 ns time constant, under three in 10 ns.

**Fix.** The ladder at half its resistance (60 + 40 + 40 + 60 ohm, end switches twice as wide, about
19 ohm each; 3.5 mA only while a preset is on) and the rc gates twice as wide (192 fins), their select
buffers at 4 fins. Same bench: settle_mv 0.85 / 0.94 mV (ss 0 / 105 C), 0.044 / 0.058 (tt), 0.0020 /
0.0023 (ff); leak_na up with the wider gates, 3.77 (ss 105 C), 3.98 (tt 105 C), 4.46 nA (ff 105 C)
against 10; VL, VM, VH taps 30.1..30.9, 48.8..49.9, 67.1..69.4 % of VDD as before.
