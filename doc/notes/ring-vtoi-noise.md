# ring: the V-to-I's noise reached the four tails at 16.8 nV/rtHz (R-19)

**What failed.** The vco's V-to-I chain (Mv, Rdeg, Mpa, Mpb, Mnb) drives the gate line vb of all
four vctrl tails (Mtv0..3), so its noise is common to the ring and reaches it as frequency
modulation through Kvco. Referred to vctrl at VM it was 16.8 nV/rtHz at 1 MHz (tt), 20.4 (ss),
14.8 (ff), above the loop filter R's 11.3 nV/rtHz; the jitter estimate's arithmetic put it at
1.63 ps (tt), 1.98 (ss), 1.47 (ff) against a 0.6 ps share (design review R-19; architecture,
"Jitter, spacing and power budgets"). Kvco was also more than the rows need: tune_min_pct 13.8 %
(ss 0 C) to 17.2 % (ff 0 C) against 10 %.

**Cause.** The chain ran at 28 uA in Mv (tt, VM) and multiplied it by 45 into the tails (Mpa:Mpb
1:3, Mnb:four Mtv 1:15), its mirror devices at 1.5..2 uA a fin (gm/Id about 16 /V). Referred to
the tails, a device's noise current goes as its gm/Id times its own current times the square of
its gain to the tails, i.e. as gm/Id over its own current for a given tail current: a small chain
with a large mirror gain is the noisy choice. Breakdown at 1 MHz, tt, vctrl-referred: Mpa 10.9,
Mnb 7.2, Rdeg 7.7, Mpb 6.5, Mv 3.2 nV/rtHz.

**Fix.** The chain carries six times the current at a mirror gain of 12 (Mpa:Mpb 1:2, Mnb:four
Mtv 1:6), scaled with the doubled ring (Mtv 120 fins each): Mv 432 fins (the first build's
density, so it still conducts from VL at ss 0 C), Rdeg 0.62 k x rs, Mpa 136 and Mpb 272 fins of
the super-low-threshold PMOS at 80 nm, Mnb 80 fins at the tails' density and length. The PMOS pair
cannot go to gm/Id well under 10 /V: at VH (0.7 VDD) only 0.3 VDD (0.2 V at ss) is left above
vctrl, and Mpa's Vsg must leave Mv saturated (va >= VH - Vt of Mv, about 0.25 V at ss). A DC
table of single fins (ss 0 C, the highest Vsg) gives the slvt PMOS at 80 nm 0.34 V at 2 uA a fin
(gm/Id 11.5) and 0.44 V at 5 uA (7.1): the design runs Mpa at 1.8 uA a fin at VH, ss 0 C (Vsg
0.33 V) and 1.2 uA a fin at VM, tt (gm/Id about 15). The chain's current does the cut. Mv and Mnb
stay at 40 nm: Mv's share is the least (1.3 nV/rtHz) and its gate is vctrl's load (9.9 fF at tt,
1.6 fF before, against C2's 320 fF); Mnb must match the tails, which have 0.15 V of node. Kvco
follows from Rdeg (tune_min_pct aimed at 11..12 %).

**Attempts** (deck benches/decks/ring-vtoi-noise.sp by hand on signoff's corner headers and cells,
the vco replaced by each attempt, corners at their own temperatures: tt 25 C, ss 105 C, ff 0 C;
nV/rtHz at VM; tuning and f from the ring-table deck: hand runs of bands 0, 8, 15 with 1.5 ns of
band settling, or the ring bench where named):

| attempt | chain | tt 100k / 1M / 10M | ss 1M | ff 1M | tune_min (ss 0 C) |
|---|---|---|---|---|---|
| first build | gain 45, Mv 64 fins, Rdeg 3.5 k, Mpa/Mpb 16/48 lvt 40 nm | 26.5 / 16.8 / 15.5 | 20.4 | 14.8 | 13.8 % (bench) |
| 1 | gain 20 (1:2.5, 1:8), Mv 256, Rdeg 1.0 k, Mpa/Mpb 80/200 slvt 80 nm | 12.5 / 8.85 / 8.39 | 10.8 | 7.80 | 12.4 % (band 15) |
| 2 (band map moved too) | as 1, Rdeg 1.1 k | 13.0 / 9.32 / 8.88 | 11.3 | 8.23 | 11.3 % (band 15) |
| 3 | gain 12 (1:2, 1:6), Mv 432, Rdeg 0.65 k, Mpa/Mpb 136/272 | 10.7 / 7.49 / 7.10 | 9.12 | 6.62 | 10.96 % (bench, band 14) |
| 4 (design) | as 3, Rdeg 0.62 k | 10.5 / 7.30 / 6.90 | 8.90 | 6.44 | 11.35 % (bench, band 14) |

Attempt 3 met the noise (5.0x lower in power) but left tune_min_pct at 10.96 %, under the 11 %
aimed at for margin; 0.62 k puts it at 11.35 % and lowers the noise a little more (the chain's gain
rises faster than its noise). The design's breakdown at 1 MHz, tt: Mpa 4.3, Mnb 3.6 (of it 2.1
flicker), Rdeg 3.2, Mpb 3.1, Mv 1.3 nV/rtHz. Power ratio against the first build at 1 MHz: 5.3x at
tt, ss and ff (the target was 2.5x).

**Design figures** (ss 105 C, ss 0 C and so on from `signoff sim signoff/pll.toml ring --corner
tt`, `ss`, `ff`, schematic, 2026-12-23): tune_min_pct 12.98 / 13.63 % (tt 0 / 105 C), 11.35 /
12.79 (ss), 14.05 / 13.70 (ff); Kvco at VM of the band nearest 4.75 GHz 5.34 / 5.36 GHz/V (tt,
bands 10 / 11), 5.02 / 5.29 (ss, bands 13 / 14), 5.46 / 5.28 (ff, band 9); the first build's
6.44 / 6.01, 6.36 / 5.94, 6.39 / 5.89. Per unit of frequency (Kvco / f) that is 0.84..0.89x.

**What it is worth (arithmetic, not a model run).** The FM line goes as Kvco times the
vctrl-referred noise: 0.435 x 0.84 of the R-19 figures gives about 0.60 ps (tt), 0.73 (ss),
0.54 (ff), against the 0.6 ps share; the model's estimate has to count it from this deck's
figures (the model bench does not read the deck yet). The chain draws about 0.5 mA at tt, VM (0.17 mA in Mv, 0.34 mA in Mnb), inside
ring_power_mw.
