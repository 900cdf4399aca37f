# phbuf: the divider taps loaded the two sides of each ring stage unequally (design review R-7)

**What failed.** Four divider-tap buffers, one a differential pair (tap j: inp = ph j, inn =
ph j+4), put an input-pair gate on ph0..3 and the gate of the pair's other device on ph4..7,
whose drain is the buffer's high-swing node o1 (Miller-loaded). With no mismatch, the phases'
mean spacing errors were +0.19, +0.06, +0.08, -0.14, +0.02, -0.08, -0.08, -0.05 ps (k = 0..7) at
tt, 25 C, band 15 at VM (5.6 GHz), over the last 2 ns of a 4 ns run of the loaded ring (design
deck of benches/ring_dut.sp as it stood, schematic).

**Cause.** Equal buffers, unequal use: a ring node that is inp to three buffers and inn to one
is loaded differently from one that is inp to two and inn to two.

**Fix.** Eight tap buffers, one on each ring node as inp (tap k: inp = ph k, inn = ph k+4); tap 0
clocks the prescaler, taps 1..7 drive clk_load (spice/pll.sp says why a tap of its own and not
lane buffer 0). Every ring node is now inp to two buffers and inn to two, and every lane output
carries its four sampler loads only. Same deck, same point: every spacing error 0.00 ps (under
0.005 ps); 0.01 ps or less at all twelve points of tt, ss, ff, 0 and 105 C, 3.5 and 4.75 GHz. The ring runs 3.6 % slower (5.40 against 5.61 GHz at that point): eight more buffer
inputs. The phases bench (30 seeds, every corner) is not built.
