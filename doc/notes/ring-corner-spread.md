# ring: band map moved 2x between ss and ff (first cut)

**What failed.** The first-cut vco (spice/vco.sp) had its band bank and its fixed node
capacitance as ideal capacitors (x cs) and its tails mirrored from bias's 20 uA. Bench ring
(schematic; run outside signoff on the locked corners' parameters, same deck, 2026-12-21):

| corner, temp | fmin_ghz (band 0, VL) | fmax_ghz (band 15, VH) | ring mW |
|---|---|---|---|
| tt 0 C | 2.54 | 7.07 | 3.26 |
| tt 105 C | 3.42 | 7.76 | 3.87 |
| ss 0 C | 1.77 | 4.90 | 2.27 |
| ff 105 C | 5.08 | 11.04 | 5.69 |

ff at 105 C could not reach 3.5 GHz in any band (range_low), and the map was 2.9x apart between
the slow-cold and fast-hot ends.

**Cause.** The ring's frequency goes as its tail current over its node capacitance. The current
is mirrored from bias, whose 20 uA goes as 1/rs and rises with temperature; the capacitance was
an ideal capacitor going as cs. So f moved as 1/(rs cs): x1.47 at ff (rs 0.8, cs 0.85), x0.72 at
ss (rs 1.2, cs 1.15), 2.0x between them, with about 1.35x more from 0 C to 105 C. No 4-bit bank
with usable band steps spans that.

**Fix.** The band bank and the fixed capacitance are MOS capacitors (NMOS gates on the phase
nodes, source and drain on a band line: inversion = capacitor in, channel off = about a quarter
left). ASAP7's ff devices have the thinner oxide (eot 0.75 nm against 1.0 nm), so the node
capacitance rises where the drive rises and the process spread largely cancels. Same bench, MOS
bank (NU 98, NCF 300): ss 0 C 1.71..5.00 GHz, ff 105 C 2.49..7.55 GHz; the range covers
3.5..4.75 GHz at both ends. The temperature part (bias's current rises hot) stays; it is covered
by the bands. The rs part of the current (bias and the V-to-I's Rdeg) stays too.
