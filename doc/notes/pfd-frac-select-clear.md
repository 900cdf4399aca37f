# pfd: the integer latch not cleared through the window select

**What failed.** The first window select was two transmission gates on the output flop's input
(lq with frac_en low, frac_latch with frac_en high). The pfd bench then read wide_zero = 1 at tt and
ff, 0 and 105 C, with frac_en low (`signoff sim signoff/pll.toml pfd --corner tt,ss,ff`, working
tree on 6d7fe56; schematic). ss held.

**Cause.** The transmission gate is always on in integer mode, so lq carried wide_sel's wire load,
the other gate's junctions and the master gate's junctions, also while the master is closed. clrb's
low pulse (about 25 ps after each falling reference edge) then no longer cleared the latch. At tt
0 C lq fell to 0.38 V and was pulled back to set, so wide stayed high for good after the first,
unsettled cycle.

**Fix.** A select of gates, wide_sel = NAND2(NAND2(lq, frac_enb), NAND2(frac_latch, frac_en)). lq
sees one gate input, about the junction load it had before. The pfd bench on the fix: wide_zero 0 at
every point (design note "pfd: the fractional wide window").
