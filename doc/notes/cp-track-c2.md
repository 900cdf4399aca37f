# cp_track at ff: C2 too small after the third jitter attempt

**What failed.** The CI run of 67ae169 (the filter of the third jitter attempt: R 7.8 kohm,
C2 = C1/40 = 0.175 pF) printed cp_track 14.36 mV at ff 105 C and 13.76 mV at ff 0 C (limit 10 mV;
tt and ss within it). Before that change the row was met at ff with C2 = C1/20 (7.76 / 8.71 mV,
design note "cp: tracking error over 10 mV at ff 105 C with the real loads").

**Cause.** The first part of that note: the bench's single-sided 50 ps of each event puts code x
Iunit x 50 ps on vctrl before the dump amplifier can move, and that step is Q / C2. The waveform of
the worst event (ff 105 C, VM, code 62; the cp bench's track deck with its waveforms written, run by
hand on the bench's own header and values) shows vctrl rising 12.4 mV in the 50 ps of up alone while
the dump node stays within 0.2 mV; the rest is the amplifier's idle offset (-1.4 mV). Halving C2
doubled the step. The jitter attempt had checked the model's rows, not the pump's.

**Fix.** C2 = 0.32 pF (C1/22) in spice/lpf.sp and its behavioural stand-in. On the model's
parameter sets of the jitter attempt with only lpf.c2 changed (`build/bin/pllmodel corner`, the
model's arithmetic), C1/40 -> C1/30 -> C1/25 -> C1/22 -> C1/20 gave pm_min_deg at ff 56.2 -> 55.1
-> 54.3 -> 53.6 -> 53.0 and rj_ps at ss 2.79 -> 2.83 -> 2.86 -> 2.89 -> 2.91 (limits 50 deg, 3 ps):
C1/22 keeps both rows with some margin and leaves the pump about 1 mV.

**Runs after the fix** (schematic; the model on the corner's block runs; 2026-12-22):
`signoff sim signoff/pll.toml cp --corner ff`: track_err_mv 8.26 (0 C), 9.19 (105 C), mismatch
window 0.92 %. `signoff sim signoff/pll.toml lpf` (all six points): settle_mv at most 1.45, leak_na
at most 2.42. `signoff sim signoff/pll.toml model --corner ss|ff`: ss bw 7.89..9.28 MHz, pm_min
59.5 deg, rj_ps 2.889; ff bw 9.63..9.82 MHz, pm_min 53.5 deg, rj_ps 2.083.
