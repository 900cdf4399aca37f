# cp: track_err_mv over 10 mV with twice the pump current and the present filter

**What failed.** With Icp = code x 2 Iunit the cp bench gives track_err_mv 10.14 (tt 0 C) and 10.87
(tt 105 C) against 10 mV.

**Cause.** The bench's single-sided 50 ps puts code x 2 Iunit x 50 ps on C2 before the dump amplifier
can move: 60 uA x 50 ps = 3 fC on the filter's 0.32 pF, 9.4 mV at code 63, twice what it was; the
dump node falls 0.75 mV meanwhile (the sink's 60 uA on Cdump). C2 was sized for this row at the
old current (spice/lpf.sp notes: C2 is the floor that the tracking row sets).

**Fix.** Not in this block: the filter changes with the pump current (its R falls to match), and a
C2 doubled with C1 brings the step back to its old size. Kept apart from the pump on purpose: a
capacitor from vctrl to the dump node would move dump with vctrl but closes a positive loop through
the follower (vctrl -> dump -> vctrl at about 0.9 of the follower's gain).

**Rerun with C2 0.6 pF** (main's filter, R 4.6 kohm, C1 12 pF, C2 0.6 pF; the cp bench of round 2,
`signoff sim signoff/pll.toml cp --corner tt|ss|ff`, schematic): track_err_mv 5.94 / 6.90 (tt 0 /
105 C), 5.92 / 7.49 (ss), 9.01 / 9.95 (ff): met at every point, but at ff 105 C by 0.05 mV (9.954 mV
at a 200 ps largest step, by hand on the run's folder). The step on C2 is still most of it: about
80 uA x 50 ps at code 63 on 0.6 pF x 0.85 at ff, 7.8 mV.
The same bench at tt on the merged tree (pump, filter, vco and pfd changes together, 2026-12-23):
5.88 / 6.84 mV (tt 0 / 105 C), against the 5.94 / 6.90 above from an earlier run of the pump's
branch; ff 105 C read 9.9528 mV in the pump branch's last run.

**Left.** The ff 105 C margin. The figure is the bench's single-sided 50 ps on C2 before the dump
amplifier can move, plus the amplifier's offset; a smaller share would take a faster dump loop or a
larger C2 (the filter's, with the loop's phase margin).
