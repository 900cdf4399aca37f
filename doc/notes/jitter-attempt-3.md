# jitter: the third attempt, a wider loop on a lower filter R (estimate)

**What failed.** The jitter row (model.rj_ps <= 3 ps) was unmet at ss: 3.49 ps, the ring 2.46,
the filter's R 1.85 and the pump 1.57 ps at N = 18 (tt 2.85, ff 2.44 ps). The two earlier attempts
cut the pump's noise current (design note "cp: the pump's noise current was the largest
random-jitter source") and the tail-gate filter resistor's line (design note "ring: the tail-gate
filter resistor's noise").

**Cause.** The loop was narrow for its noise: K0 240 put fc at 5.8..7.2 MHz (the architecture's
target was 8.2 MHz), so the ring's free-running noise was left in up to a low fc, and R 12 kohm
with Icp near 9 to 10 uA made the filter's 4kTR and the pump's current noise large against the
pump current. Design note "jitter: how each source's share moves with the loop's bandwidth and
the filter's impedance" works this out: a wider loop cuts the ring and R as 1/sqrt(fc), a lower
filter impedance at the same fc cuts R and the pump as 1/sqrt(Icp), and the pump DAC's codes
(20..63) and bw_high (12 MHz at ff) bound the two.

**Change.** K0 240 -> 504 (rtl: codes 47..54 at ss and tt, 43..45 at ff; K0 N needs 14 bits now,
the sequencer's product width follows K0); spice/lpf.sp R 12 -> 7.8 kohm, C1 7 pF kept (the
presets' settling), C2 C1/20 -> C1/40 (0.35 -> 0.175 pF, x cs): the pole further out pays for the
wider loop's phase margin. The planted fault C2 = C1/2 is rewritten on the new lines; on the
ss and ff parameters files of the runs below with lpf.c2 x 20 the model gives PM 24.3 and 24.7 deg
(limit 50; the model's arithmetic, the fault's bench not run).

**Runs** (schematic blocks, the model on them; `signoff sim signoff/pll.toml model --corner C` on a
copy of the tree with the change, 2026-12-22, 05:29..06:19 UTC, one corner at a time; before: the
model bench's runs of the tree before the change, 02:39..02:57 UTC). rj_ps is the estimate as the
model summed it then (ring, Rtf through the ISF, pump, R, reference, divider floor, buffers).

| corner | rj_ps | bw_min..bw_max (MHz) | pm_min (deg) | lock_time (us) | drift_pct | kvco_drift_pct | drift_fail |
|---|---|---|---|---|---|---|---|
| ss before / after | 3.495 / 2.788 | 5.78..6.65 / 8.10..9.57 | 60.47 / 64.15 | 2.921 / 2.737 | 1.51 / 1.51 | 3.26 / 3.26 | 0 / 0 |
| tt before / after | 2.848 / 2.309 | 6.70..6.98 / 9.62..9.83 | 59.77 / 61.56 | 2.757 / 2.629 | 0.64 / 0.64 | 3.73 / 3.73 | 0 / 0 |
| ff before / after | 2.440 / 2.028 | 6.94..7.15 / 9.82..10.02 | 56.36 / 56.15 | 2.725 / 2.637 | 1.25 / 1.25 | 4.40 / 4.40 | 0 / 0 |

Shares at the worst N after the change (ps): ss N 18, ring 1.98, pump 1.35, R 1.30, divider floor
0.52, buffers 0.30, reference 0.13, Rtf by the ISF 0.04; tt N 14, ring 1.67, R 1.08, pump 1.00;
ff N 18, ring 1.49, R 0.95, pump 0.75. The drift cases (codes frozen, 0..105 C) keep fc at
8.9..10.0 MHz and PM >= 55.6 deg at every corner. The ring's drift figures do not move: the ring
is unchanged.

Other rows of the changed cells, same copy: `signoff sim signoff/pll.toml lpf --corner ss`:
lpf.settle_mv 1.21 / 1.30 mV (0 / 105 C; 1.455 before at 105 C), leak_na 0.34 / 2.05 nA;
`--corner ff`: settle_mv 0.0027 / 0.0021 mV (signoff does not take the row: it reads a figure
that small as a unit slip; 0.0019 before), leak_na 0.96 / 2.42 nA. The logic bench
(`signoff sim signoff/pll.toml logic`) passes with K0 504 (0 failures, 0 X outputs).
`signoff sim signoff/pll.toml loop --corner ss` (06:20..06:39 UTC, 22.4 CPU-minutes): trim code 54,
trim_clipped 0, lock_err_ps 9.82 (8.55 before; limit 10: a static offset, mean 9.82 ps over the
last ten cycles), spur_dbc -54.5 (-65.4 before: C2 halved and Icp doubled leave more ripple),
power 3.58 mW, count_err 0, sign_ok 1, model_err_pct 22.6 (29.5 before; row model_agreement still
unmet). The loop bench at tt and ff was not rerun.

**Tail line as frequency modulation.** From this change the estimate also counts Rtf's noise on
the tails' gate line as frequency modulation (the jitter budget's second route), besides its
ISF route (model/linear.cpp; keys noise.tail.kl, noise.tail.rtf, noise.tail.ctf). The line's gain
was measured on the ring as the model bench loads it, at the noise runs' band and vctrl, bypass on,
4 uA added into the bias diode (a plain deck run outside signoff on the cells and headers of the
runs above, ngspice, one thread, 4.7..5.2 CPU-minutes a corner): Kl 23.8 GHz/V at ss (105 C), 32.9
at tt (the jitter budget had 33), 35.8 at ff (0 C); Rtf 3.0 / 2.5 / 2.0 Mohm and Ctf 8.63 / 7.50 /
6.38 pF (the vco's own values at rs, cs). On the parameters files of the runs above with those
keys added (`build/bin/pllmodel corner`, the model's arithmetic, no new ngspice run): the FM line
is 0.11 ps at ss, 0.15 at tt, 0.18 at ff, and rj_ps 2.790 (ss), 2.315 (tt), 2.036 (ff); every other
figure as in the table. The model bench does not write those keys yet: until it does, the
estimate stops on the missing key (no figure, never a silent zero).

**Where the row stands.** Met at every corner on the estimate: 2.79 ps at ss (worst N 18) against 3,
tt 2.31, ff 2.04. The stretch
(2.5 ps) is missed at ss; the what-ifs put it out of reach of the pump and filter with this ring.

**Later: C2 raised to C1/22.** The CI run of this change missed the pump's tracking row at ff
(cp_track 14.4 mV against 10: vctrl's step from a single-sided pulse is Q / C2). C2 is now 0.32 pF
(design note "cp_track at ff: C2 too small"); on the model bench's runs with it (`make model-fits`,
2026-12-22, schematic-fitted model): rj_ps 2.889 ss, 2.378 tt, 2.083 ff; bw 7.89..9.82 MHz;
pm_min 53.5 deg (ff); lock_time <= 2.73 us.
