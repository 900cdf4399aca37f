# cp: up/dn match with device mismatch, and twice the pump current (design review R-20)

**What failed.** The pump's units and replica ran at 0.5 uA a fin at l 80n (gm/Id 17..22 /V, weak
inversion): one device at 1 sigma of the mismatch rule moved up/dn by 4.5 %, and the review's 20
seeds gave 5.2 % rms, 10.9 % worst, against the row cp.mismatch_seed_pct <= 3.

**Cause.** Current error = gm/Id x sigma(Vt): at weak inversion gm/Id is at its highest, and the
8-fin replica set the source DAC for every code (its error reached vctrl x code / 8).

**Fix (spice/cp.sp).** Icp = code x 2 Iunit (one LSB 0.94 uA at tt; bias unchanged: Iiu = 10 Iunit
into the pin's diode Mref, which keeps its size). LSB devices: NMOS nfin 1 l 800n (gm/Id 8.7 /V at tt
25 C, 7.6 at 105 C), PMOS nfin 2 l 800n (8.3, 6.8); sigma 1.65 % and 1.1 % a LSB by the rule. The
sink line is a 5-LSB diode Mng fed by a copy of Iiu (Mnc, Mpg, Mpgc). The replica is now a full copy
of both DACs on the same gate lines, with switches the steering switches' size held on: at every code
its drains sit where the DACs' drains sit, so the loop that holds its midpoint at vctrl matches up to
dn at the present vctrl and code. Attempts on the way (DC operating points, code 63, up alone and dn
alone, schematic):

| attempt | change | rm - vctrl (VL, VM, VH) | worst up/dn |
|---|---|---|---|
| 1 | replica DAC; vbs on a 2-LSB PMOS diode (the old loop) | +4, -5, -17 mV (tt 25 C) | 3.3 % at VH (dc run, tt 25 C) |
| 2 | diode half a LSB | -0.4, -2.7, -6.4 mV | 1.3 % at VH |
| 3 | no diode on vbs (the amplifiers' mirrors alone set it; Mvoff holds vbs at vdd without bias), mirrors 16 / 8 fins at l 320n | -2.2, -1.9, -1.8 mV (tt 25 C); -3.4, -3.5, -4.2 mV (105 C) | 0.47 % (tt 0 C); 2.5 % (tt 105 C, dc run) |
| 4 | Mvoff l 800n (its leakage at l 20n) and the PMOS pair's rm side through the same three mirrors as its vctrl side (the two-mirror side gained 19 % at 105 C) | +0.1, -0.5, -1.6 mV (tt 105 C) | see the runs below |

The loop's gain was the first limit: a diode on vbs loads the amplifiers' output, and at the window's
ends vbs must sit away from the diode's own level (the source replica near triode at VH), so the
amplifiers carried the difference as an input offset. The second was systematic: mirrors whose
outputs sit at other drain voltages than their diodes (DIBL of l 80n to 320n devices, worst hot).

**Runs.** `signoff sim signoff/pll.toml cp --corner tt` on this tree (schematic): tt 105 C
updn_mismatch_window_pct 1.78 (VH, code 63: the nominal's remaining systematic part),
mismatch_seed_pct 2.48 (seed 1), icp_ua_code40 38.4; tt 0 C stopped at seed 2 ("Timestep too small"
in the clamp ramp at a 1 ns step; the bench now reruns such a seed at 500 ps). ss (same tree,
with the rerun): 0 C window 0.92 %, mismatch_seed_pct 1.89 (seed 1), track 6.88 mV; 105 C window
3.87 % (VH, code 63: up 44.6 uA, dn 46.4 uA) and mismatch_seed_pct 4.74 (seed 17): both rows missed
at ss 105 C. ff not run, nor tt 0 C since the rerun was added. Icp falls at the window's ends (strong inversion at 0.2 V of drain headroom):
at tt 105 C code 63 (mean of up and dn), VL 50.6 uA, VM 59.8 uA, VH 60.7 uA (-15 % at VL); at 0.5 uA a fin it was -4.5 %.

**Left.** Round 2 (doc/notes/cp-dc-unsettled.md): the hot VH figures above were the dc run's
transient read 120 ns after a code step, before the replica loop had settled; as operating points
the window is 0.42 % at tt 105 C and 0.88 % at ss 105 C (VH, code 63) and the seeds' worst 1.72 %
and 2.24 % (seed 1), every corner and temperature within both rows (signoff's cp runs, schematic).
The leakage into vbs is not what sets rm under vctrl at rest: with 4x the transconductors' current
rm stayed 3.2 mV under vctrl at VH, code 20, ss 105 C (the same as with 1x), so it is the
transconductors' systematic offset (their mirrors' drains); 8x with 32-fin pairs and mirrors cut
it to 2.0 mV but oscillated at ff 0 C. Still open: that offset (about 1 % of up/dn at VH hot), the
loop's slow settling at VH hot, and the Icp droop at the window's ends.
