* pll: the megrim-phase receive-clock PLL, top level (architecture, block diagram).
* A parent block: it instantiates the leaf cells and the divider; decks .include it (and
* spice/presc45.sp, spice/divider.sp) after the leaf cells.
*
* Ports
*   refin               250 MHz reference input (CMOS), into refbuf
*   en_bias             bias enable (high: on)
*   en_pump             pfd enable (low holds up and dn low: the pump steers both currents to its dump)
*   frac_en             fractional mode: the pfd's fractional wide window (low: integer)
*   bfast               high bypasses the ring's tail-gate low-pass (start-up and band search, R-6)
*   pre1 pre0           filter preset: 00 released, 01 VL, 10 VM, 11 VH
*   band3..band0        ring band (higher code, higher frequency)
*   code5..code0        pump current code, Icp = code x Iunit (20..63)
*   p2..p0 s1 s0 rstb   divider ratio N = 4P + S, reset (low)
*   out0..out7          the eight phases (CMOS), 45 degrees apart, each to four lane samplers
*   fb pclk wide bias_ok vctrl   observation and logic outputs
* Sign (design review DR-1): up raises vctrl, and a higher vctrl gives a higher frequency.
.subckt pll refin en_bias en_pump frac_en bfast pre1 pre0 band3 band2 band1 band0
+ code5 code4 code3 code2 code1 code0 p2 p1 p0 s1 s0 rstb
+ out0 out1 out2 out3 out4 out5 out6 out7 fb pclk wide bias_ok vctrl vdd vss
* reference path
Xrefbuf refin ref vdd vss refbuf
Xpfd ref fb en_pump frac_en up upb dn dnb wide vdd vss pfd
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd vss cp
Xlpf vctrl pre1 pre0 vdd vss lpf
Xbias en_bias ibias iunit bias_ok vdd vss bias
* ring and its eight phase buffers (phbuf k: inp = ph k, inn = ph k+4)
Xvco vctrl band3 band2 band1 band0 ibias bfast ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss vco
Xb0 ph0 ph4 out0 vdd vss phbuf
Xb1 ph1 ph5 out1 vdd vss phbuf
Xb2 ph2 ph6 out2 vdd vss phbuf
Xb3 ph3 ph7 out3 vdd vss phbuf
Xb4 ph4 ph0 out4 vdd vss phbuf
Xb5 ph5 ph1 out5 vdd vss phbuf
Xb6 ph6 ph2 out6 vdd vss phbuf
Xb7 ph7 ph3 out7 vdd vss phbuf
* divider clock path (design review R-7): eight tap buffers, one on each ring node as inp (tap k:
* inp = ph k, inn = ph k+4), tap 0 clocks the prescaler and taps 1..7 drive clk_load, real gates
* equal to the prescaler's clock pin. Every ring node then carries the same load (the inp of lane
* buffer k and tap k, the inn of lane buffer k+4 and tap k+4). Four taps, one a differential pair,
* put an input-pair gate on ph0..3 and a Miller-loaded one on ph4..7: up to 0.19 ps of spacing
* error with no mismatch (doc/notes/phbuf-tap-loads.md); eight taps: under 0.01 ps.
* Chosen over lane buffer 0 driving the prescaler (and lane buffers 1..7 a clk_load each) because:
* every lane output carries only its four sampler loads, equal by construction, so the lanes' edges
* do not rest on clk_load matching the prescaler's pin (clk_load ties the clocked drains to the
* rails, the flops' drains swing); the prescaler's load, which changes with its state through the
* 4/5 cycle, and its supply kicks reach no lane clock; a mismatch between the prescaler's pin and
* clk_load moves only tap 0's edge (0.14..0.46 ps, spice/clk_load.sp), a fixed delay in fb that
* the loop removes; and the loop bench's operating-point step can still put clk_load in the
* divider's place on net dclk. The cost: eight more buffers (under 0.92 mW at tt, 4.75 GHz: a lane
* buffer with its four sampler loads takes 108 to 115 uW, a tap with clk_load less) and twice the buffer
* gate load on each ring node (the ring 3.6 % slower at band 15, VM, tt, 25 C than with four taps
* of the earlier buffer).
Xt0 ph0 ph4 dclk vdd vss phbuf
Xt1 ph1 ph5 dm1 vdd vss phbuf
Xt2 ph2 ph6 dm2 vdd vss phbuf
Xt3 ph3 ph7 dm3 vdd vss phbuf
Xt4 ph4 ph0 dm4 vdd vss phbuf
Xt5 ph5 ph1 dm5 vdd vss phbuf
Xt6 ph6 ph2 dm6 vdd vss phbuf
Xt7 ph7 ph3 dm7 vdd vss phbuf
Xl1 dm1 vdd vss clk_load
Xl2 dm2 vdd vss clk_load
Xl3 dm3 vdd vss clk_load
Xl4 dm4 vdd vss clk_load
Xl5 dm5 vdd vss clk_load
Xl6 dm6 vdd vss clk_load
Xl7 dm7 vdd vss clk_load
Xdiv dclk p2 p1 p0 s1 s0 rstb fb pclk vdd vss divider
* wire load on every net between blocks
Cw1 ref vss {cw}
Cw2 up vss {cw}
Cw3 upb vss {cw}
Cw4 dn vss {cw}
Cw5 dnb vss {cw}
Cw6 iunit vss {cw}
Cw7 ibias vss {cw}
Cw8 vctrl vss {cw}
Cw9 ph0 vss {cw}
Cw10 ph1 vss {cw}
Cw11 ph2 vss {cw}
Cw12 ph3 vss {cw}
Cw13 ph4 vss {cw}
Cw14 ph5 vss {cw}
Cw15 ph6 vss {cw}
Cw16 ph7 vss {cw}
Cw17 dclk vss {cw}
Cw18 dm1 vss {cw}
Cw19 dm2 vss {cw}
Cw20 dm3 vss {cw}
Cw21 fb vss {cw}
Cw22 dm4 vss {cw}
Cw23 dm5 vss {cw}
Cw24 dm6 vss {cw}
Cw25 dm7 vss {cw}
.ends pll
