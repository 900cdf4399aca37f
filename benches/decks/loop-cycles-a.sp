* loop cycles-a: every block on transistors, free-running from a held-node start (run A)
*
* The third step of the loop bench (benches/loop.sh), its first run: the whole PLL on transistors
* (spice/pll.sp: refbuf, pfd, cp, lpf, bias, the ring with its sixteen phase buffers, the divider),
* the eight phases each loaded by four lane samplers on the lanes' own supply (vln, outside the IP),
* the reference through 500 ohm with 20 ps edges. bfast and the presets low (the ring's tail filter
* in, the filter released), the pump held off until ten (far past the run's end), the divider in
* reset for the first 3 ns. The whole loop has no DC operating point that ngspice can find (the
* divider's dynamic nodes are held only by off devices, doc/notes/div-op-floating.md), and a start
* from node voltages alone kicks the ring's tail filter (doc/notes/loop-cycles-restart.md), so the
* run starts from an initial solution with held nodes: the ring in one state of its cycle (CML
* levels), both filter nodes at the lock voltage, and every node of the divider at 0 V
* (cycles_div0.ic in the run folder, made from loop-cycles-names.sp's node list). Writes cyclesA.dat
* and its end state cycles_a_end.ic, the start of run B (loop-cycles-b.sp).
* By hand: header.inc (corner, cells and the parents presc45, divider and pll), cycles_div0.ic and
* values.inc, for example
*     .param b3=1 b2=1 b1=0 b0=0 c5=0 c4=1 c3=0 c2=1 c1=1 c0=1 p2=1 p1=0 p0=0 s1=1 s0=1
*     .param ten=1e-6 tstop=9e-9 tmax=3p vlock=0.35
*     Vref refs 0 pwl(0 0 2.49e-9 0 2.51e-9 {vdd} ...)
* then `ngspice -b benches/decks/loop-cycles-a.sp`.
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
* KLU: run B at ss gave the same figures to six digits as ngspice's default solver, with 4 % less
* time (the matrix is 2,743 equations; the device evaluation takes 90 % of the run)
.option method=trap klu
* the held start: the ring in one state of its cycle (CML levels, 0.37 V swing), both filter nodes
* at the lock voltage, the divider's nodes at 0 V
.ic v(vctrl)={vlock} v(xpll.xlpf.rc)={vlock}
.ic v(xpll.ph0)={vdd} v(xpll.ph1)={vdd} v(xpll.ph2)={vdd-0.37} v(xpll.ph3)={vdd-0.37}
.ic v(xpll.ph4)={vdd-0.37} v(xpll.ph5)={vdd-0.37} v(xpll.ph6)={vdd} v(xpll.ph7)={vdd}
.include cycles_div0.ic
* the transient from the values file's stop time and largest step (a .tran card, so that the stop
* time is exact: the control language's $& prints six digits)
.tran 1p {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata cyclesA.dat v(refin) v(xpll.ref) v(fb) v(out0) v(vctrl) v(xpll.xlpf.rc) i(vdd)
* the state at the end, the start of run B
wrnodev cycles_a_end.ic
.endc
.end
