# loop bench: the pump trim clipped at the slow corner, 105 C

**What failed.** The loop bench at ss (0.665 V, 105 C) computed the pump code as the calibration
does, code = K0 N / dcount with K0 = 255: dcount = 32 (f(VH) - f(VL)) / fref = 73 (band 12: 4.34
to 4.91 GHz over VL..VH), so code = 66, above the DAC's 63. The bench clipped it to 63 and the loop
still locked (lock_err_ps 8.46, schematic, split run), but in the product a clipped code sets
cal_fail (architecture, start-up and calibration).

**Cause.** The ring's tuning range over VL..VH shrinks hot: about +/-6 % at 105 C against
+/-12 % at 0 C (ring bench, every corner), so dcount halves while the 20..63 codes span only 3.15:1.
At tt, 25 C dcount is 147 (code 33) and at ff, 0 C 182 (code 27).

**Fix.** K0 = 240: ss 105 C code 62, tt code 31 (fc about 7.7 MHz instead of 8.2), ff code 25. The
margin at ss is one code: the ring's hot tuning range is the thing to widen (a pending item of the
ring, with the loop model's bandwidth rows).

**Run.** `signoff sim signoff/pll.toml loop --corner ss` (K0 = 255), bench log loop.txt; the codes
for K0 = 240 are computed from the same fit.
