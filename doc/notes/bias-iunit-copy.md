# bias: the pump's unit current sat 3.8..5.3 % above 0.6 VDD / Rb

**What failed.** Bench bias (schematic, the pump cell on iunit), row bias_iunit (iunit delivered
against 0.6 VDD / Rb, +/-5 %): +3.6 % at tt 0 C and +5.1 % at tt 105 C with the copy Mpiu at 80 nm;
+3.8 % and +5.3 % at 160 nm.

**Cause.** The amplifier holds Rb's top r at 0.6 VDD (0.42 V at tt; a DC run gave r 0.8 mV under
vref), so Mpd, the pass device, has 0.28 V across it, while its copy Mpiu drives the pump's diode
at 0.28 V and has 0.42 V. At these densities the PMOS is in weak inversion, where the current
rises with Vds through DIBL, not only through channel-length modulation: a longer channel did not
cut it, and it grows hot.

**Fix.** A resistor Rsd (28 kohm x rs) between Mpiu and the iunit pin drops about 0.14 V at tt, so
Mpiu's drain sits near r. It scales with rs and the current with VDD / rs, so the drop follows
VDD; the pump's diode voltage does not, so at ss and ff the match is within some tens of mV.
`signoff sim signoff/pll.toml bias --corner tt,ss,ff` (schematic): iunit_err_pct +0.3 % (ss 0 C)
to +2.6 % (ff 105 C); tt +0.9 % (0 C) and +2.2 % (105 C).
