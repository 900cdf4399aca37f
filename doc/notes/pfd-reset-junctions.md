# pfd: reset pulse over 60 ps at ss once every device had junction areas

**What failed.** With junction areas on every device (design review R-2) and the pump's larger
steering switches as the outputs' load (PMOS 12 fins on up and upb, NMOS 8 on dn and dnb), the pfd
bench printed both pulses at zero error (R-8) at 60.8 / 61.7 ps (narrower / wider) at ss 0 C and
67.2 / 68.5 ps at ss 105 C, over the wider row's 60 ps; ff 0 C gave 39.5 / 40.3 ps and tt 0 C 48.2 /
49.0 ps. Before the junction areas the same circuit gave 33.0 to 54.1 ps.

**Cause.** The drain junctions add about 11 aF a fin on every node of the reset loop (NAND, delay
cell, NOR, the x pull-up, the first inverter), and the delay cell, one inverter at 2 Lmin, was the
slowest stage of the loop. The spread from ff 0 C to ss 105 C is 1.73, so the loop has to be made
about 15 % faster to fit 30..60 ps with margin at both ends.

**Fix.** spice/pfd.sp: the delay cell at 1 Lmin (and its copies in the wide detector, which stay
copies of it: the wide threshold moves with it), and the x pull-ups 6 fins (were 3). At ss 105 C:
2 Lmin to 1 Lmin alone gave 59.7 / 61.0 ps, the 6-fin pull-ups alone 63.0 / 64.3 ps, both 55.5 /
56.8 ps.

**Run.** `signoff sim signoff/pll.toml pfd --corner tt,ss,ff` (schematic) after the fix:
reset_min_ps 33.3 (ff 0 C) to 55.5 (ss 105 C), reset_max_ps 34.1 (ff 0 C) to 56.8 (ss 105 C); wide
low at 0 ps and high at +-40 ps, en_off 1 and up_leads 1 at every point. The bench now simulates
three reference cycles a case (the widths of the third equal those of the sixth at tt 0 C) at a 2 ps
largest step: 50 to 64 s of CPU a point on a loaded machine.
