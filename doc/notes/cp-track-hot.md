# cp: tracking error over 10 mV at ff 105 C with the real loads

**What failed.** With the lpf cell and the vco's input on vctrl (design review R-10) and one
steering event a code, the cp bench gave track_err_mv 10.40 at ff 105 C (8.39 at ff 0 C, 8.12 at tt
105 C; limit 10 mV).

**Cause.** Two parts that add. (1) The event's single-sided 50 ps puts code x Iunit x 50 ps on C2
before the dump amplifier can move: 4.5 mV at code 63 at tt, about 7 mV at ff (Iunit x 1/rs, C2 x
cs). This is the figure's own content, as in the earlier bench. (2) The dump amplifier's idle
offset at VL: -3.0 mV at tt 105 C, -3.2 mV at ff 105 C (operating points with no steering). At VL
only its PMOS pair works; the second stage Mo (32 fins at 2.5 uA a fin) has its drain at vctrl,
0.2 V, against 0.37 V on the mirror diode it copies, and settled with v(ax) 15 mV under v(db). The
up-first events add (1) on top of (2).

**Fix.** Mo is 28 fins: idle offset within 1.7 mV at VL, VM, VH at every corner and temperature
(ss 105 C, VL: +1.66 mV; 24 fins went to +3.1 mV at VL, tt 105 C).

**Run.** Operating points of cp and bias, idle, outside the benches (six corners and
temperatures); `signoff sim signoff/pll.toml cp --corner ff` before the fix (schematic). After the
fix, `signoff sim signoff/pll.toml cp --corner tt|ss|ff` (schematic): track_err_mv 5.26 / 6.09 (tt
0 / 105 C), 4.16 / 5.10 (ss), 7.76 / 8.71 (ff); the worst is an up-first event at code 62 (up
first falls on the even codes), at VL at 105 C and at VM at 0 C.
