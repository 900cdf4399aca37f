# ring: gate leakage through the tail-gate filter resistor moved the tail current (R-6, R-16)

**What failed.** The first-cut tail-gate low-pass (Rtf 800 kohm x rs, Ctf an NMOS gate of 30000
fins on the line ibf) was checked on the vco with bias, bfast low, vctrl at VM (the filter deck of
bench ring, run outside signoff at each corner, 0 and 105 C): the line sat 1.0..2.5 mV under the
ibias node, and Ctf was 1.92 pF at ss 105 C against the 2 pF that R-16 asks.

**Cause.** ASAP7's BSIM-CMG cards model gate tunnelling (igcmod = 1): an NMOS gate at 0.36 V
leaks 50..145 pA a thousand fins over 0..105 C (DC run), so Ctf's 30000 fins draw 1.6..4.4 nA
through Rtf. The drop lowers the tails' gate voltage only while the bypass is open (bfast low), so
the tail current with the loop locked is 1.7 % a millivolt under the one that the band search and
the ring bench (bypass closed) see: 1.5..4 % of current, 0.7..1.7 % of frequency. The drop is
set by the pole and the leakage per farad, not by the sizes (drop = j / c / (2 pi f_pole)).

**Fix.** Part of the line's capacitance is a PMOS gate to vdd (Mctp, 2100 fins): in inversion it
leaks from vdd into ibf 7..12 times an NMOS's per fin, against Mctf's leakage out. Mctf is 32000
fins. Bench ring's filter deck (`signoff sim signoff/pll.toml ring --corner tt,ss,ff`):
tailfilt_drop_mv -0.44 (ff 105 C) to +1.10 (ss 0 C); ctf_pf 2.21 (ss 105 C) to 3.58 (ff 0 C);
filt_pole_khz 70..80. The PMOS part couples 7..10 % of vdd's noise onto the line below
the pole; not estimated.
