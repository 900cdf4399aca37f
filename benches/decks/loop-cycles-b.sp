* loop cycles-b: every block on transistors, from run A's end state, the reference at given edges (run B)
*
* The third step of the loop bench (benches/loop.sh), its second run: the circuit of
* loop-cycles-a.sp, the divider out of reset, started from an initial solution that holds all of run
* A's end state (cycles_a_end.ic in the run folder, written by run A). The values file's reference
* edges make the ten cycles: edges 0..4 aligned with the divider (the loop started in lock), 5..7
* the reference 15 ps late, 8..10 15 ps early; the pump is enabled at ten, 0.5 ns before edge 0.
* Writes cyclesB.dat, from which the bench measures count_err, sign_ok, spur_dbc and power_mw. The
* all-transistor settling run (make loop-full) runs this deck with 126 edges 200 ps early.
* By hand: header.inc (corner, cells and the parents presc45, divider and pll), cycles_a_end.ic and
* values.inc (as for loop-cycles-a.sp, without vlock), then `ngspice -b benches/decks/loop-cycles-b.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Vln vln 0 {vdd}
* the values file's Vref drives refs
Rref refs refin 500
Venb en_bias 0 {vdd}
Venp en_pump 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Vrst rstb 0 {vdd}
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
* KLU: run B at ss gave the same figures to six digits as ngspice's default solver, with 4 % less
* time (the matrix is 2,743 equations; the device evaluation takes 90 % of the run)
.option method=trap klu
* run A's end state
.include cycles_a_end.ic
* the transient from the values file's stop time and largest step (a .tran card, so that the stop
* time is exact: the control language's $& prints six digits)
.tran 1p {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata cyclesB.dat v(refin) v(xpll.ref) v(fb) v(out0) v(vctrl) v(xpll.xlpf.rc) i(vdd)
.endc
.end
