* loop cycles-names: the node list of the all-transistor loop (two time points)
*
* The third step of the loop bench (benches/loop.sh), before run A: the circuit of loop-cycles-a.sp
* over two time points from node voltages alone, only to write every node's name (wrnodev
* cycles_names.ic); the bench takes the divider's nodes from it for run A's held start.
* By hand: header.inc (corner, cells and the parents presc45, divider and pll) and values.inc (as
* for loop-cycles-a.sp), then `ngspice -b benches/decks/loop-cycles-names.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Vln vln 0 {vdd}
* the values file's Vref drives refs
Rref refs refin 500
Venb en_bias 0 {vdd}
Venp en_pump 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Vrst rstb 0 pwl(0 0 3n 0 3.02n {vdd})
Vband3 band3 0 {b3*vdd}
Vband2 band2 0 {b2*vdd}
Vband1 band1 0 {b1*vdd}
Vband0 band0 0 {b0*vdd}
Vcode5 code5 0 {c5*vdd}
Vcode4 code4 0 {c4*vdd}
Vcode3 code3 0 {c3*vdd}
Vcode2 code2 0 {c2*vdd}
Vcode1 code1 0 {c1*vdd}
Vcode0 code0 0 {c0*vdd}
Vp2 p2 0 {p2*vdd}
Vp1 p1 0 {p1*vdd}
Vp0 p0 0 {p0*vdd}
Vs1 s1 0 {s1*vdd}
Vs0 s0 0 {s0*vdd}
* frac_en, bfast and the presets low: integer mode, the ring's tail filter in and the filter released, as at lock
Xpll refin en_bias en_pump 0 0 0 0 band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+ p2 p1 p0 s1 s0 rstb out0 out1 out2 out3 out4 out5 out6 out7 fb pclk wide bias_ok vctrl vdd 0 pll
Xs00 out0 vln 0 sampler_load
Xs01 out0 vln 0 sampler_load
Xs02 out0 vln 0 sampler_load
Xs03 out0 vln 0 sampler_load
Xs10 out1 vln 0 sampler_load
Xs11 out1 vln 0 sampler_load
Xs12 out1 vln 0 sampler_load
Xs13 out1 vln 0 sampler_load
Xs20 out2 vln 0 sampler_load
Xs21 out2 vln 0 sampler_load
Xs22 out2 vln 0 sampler_load
Xs23 out2 vln 0 sampler_load
Xs30 out3 vln 0 sampler_load
Xs31 out3 vln 0 sampler_load
Xs32 out3 vln 0 sampler_load
Xs33 out3 vln 0 sampler_load
Xs40 out4 vln 0 sampler_load
Xs41 out4 vln 0 sampler_load
Xs42 out4 vln 0 sampler_load
Xs43 out4 vln 0 sampler_load
Xs50 out5 vln 0 sampler_load
Xs51 out5 vln 0 sampler_load
Xs52 out5 vln 0 sampler_load
Xs53 out5 vln 0 sampler_load
Xs60 out6 vln 0 sampler_load
Xs61 out6 vln 0 sampler_load
Xs62 out6 vln 0 sampler_load
Xs63 out6 vln 0 sampler_load
Xs70 out7 vln 0 sampler_load
Xs71 out7 vln 0 sampler_load
Xs72 out7 vln 0 sampler_load
Xs73 out7 vln 0 sampler_load
.option method=trap

.control
tran 0.1p 0.2p uic
wrnodev cycles_names.ic
.endc
.end
