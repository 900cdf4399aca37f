# loop: sign_ok expected the typical unit current at every corner

**What failed.** Design review R-23: the loop bench's sign check (loop.sign_ok: the net pump charge
over the late and early spans of the ten all-transistor cycles must be at least half the charge
that the pump's current would give for the measured phase error) took the pump's unit current as
the typical 0.5 uA at every corner. The unit is ratiometric, Iunit = 0.6 VDD / Rb / 10 with
Rb = 90 kohm x rs (spice/bias.sp): 0.47 uA at tt, 0.37 uA at ss, 0.61 uA at ff. At ff the
expected charge was 18 % low, so a pump that delivers under half its current could still pass the
half-charge test there; at ss it was 35 % high, a test harder than intended.

**Fix.** benches/loop.sh computes the unit from the corner: Rb read from spice/bias.sp (its value
{Xk*rs}, one resistor Rb or the bench stops), 0.6 x VDD / (Rb x rs) / 10. The rest of the sign
check (spans, the half-charge rule) is unchanged.

**Hand check (the review's case), 2026-12-23, schematic.** A copy of the tree (857a190's bench
and circuits) with the pump at 40 % of its current: spice/cp.sp's iunit diode Mref at 25 fins
instead of 10, so each DAC unit and the replica carry 0.4 of the unit current the bias delivers.
`signoff sim signoff/pll.toml loop --corner ff` in that copy: band 10, code 44, the late span's
charge -0.452 fC against an expected -1.045 fC (0.43 of it) and the early span's 0.613 fC against
1.531 fC (0.40): sign_ok = 0, the row loop_sign missed, as it must be. The same run's charges
against the typical 0.5 uA that the bench used before (expected -0.853 and 1.250 fC) are 0.53 and
0.49 of it: the late span passed the half-charge test and the early span failed it by 0.01, so the
old bench too gave sign_ok = 0 on this run, by a hair; with the corner's unit both spans fail by a
clear margin. On the tree itself (no patch) the loop bench gives sign_ok = 1 at tt, ss and ff
(runs of the same commit, `signoff sim signoff/pll.toml loop --corner tt` and `--corner ss,ff`).
