# lpf: the released filter leaked 115 nA into vctrl at 105 C (design review R-5)

**What failed.** With the presets released (pre = 00) and vctrl held at VL, VM, VH by a source, the
filter pushed 110 to 119 nA into vctrl at ss 105 C (tt 105 C: 93 to 103 nA; ff 105 C: 64 to 76 nA;
under 1 nA at 25 C), against 10 nA.

**Cause.** While released the ladder floated. Its PMOS end switch (160 fins) leaks more than the
NMOS one (128 fins) hot, so the whole ladder drifted to about 0.6 V (ss 105 C), 65 mV under VDD,
where the off PMOS preset gates (gate at VDD, source on the ladder) are barely off: per device
currents from the DC run show 34 nA in each 96-fin PMOS gate to rc and 6 nA in each 16-fin one to
vctrl, and about 0.3 nA in the NMOS ones. Stacking the end switches or doubling their length only
brought it to 82 to 89 nA: the ladder's voltage, not the end switches' current, set the leak.

**Fix.** Two 50 kohm resistors (x rs) from the ladder's ends to the rails, always on (7 uA), hold the
released ladder at VDD/2, so every off preset gate is at least 0.2 V beyond off for any vctrl in
VL..VH. While a preset is on they sit across 38 ohm end switches: no tap error. Leak after the fix:
at most 2.42 nA (ff 105 C), 2.05 nA at ss 105 C, 2.16 nA at tt 105 C; the worst is at VH, through the
PMOS gates with 0.2 V of Vsg beyond off.

**Run.** DC sweeps of the lpf cell alone outside the benches (ss, tt, ff at 105 C), then the lpf
bench's leak run: `signoff sim signoff/pll.toml lpf --corner ss,ff` and `--corner tt` (schematic).
