* loop fit: the ring as the loop loads it, at one band, vctrl from a PWL
*
* The first step of the loop bench (benches/loop.sh): the ring with its bias, its eight lane buffers
* (four sampler loads each) and its eight divider taps (clk_load), as benches/ring_dut.sp builds it,
* at one band, vctrl driven through 1 kohm from a PWL source. Writes fit.dat: the CMOS output of
* phase buffer 0 against time, from which the bench measures the frequency over its windows (one
* held vctrl for the band search, five held levels for the tuning curve).
* By hand, in a folder of its own: header.inc (the corner's models, .temp and .params, the cells)
* and values.inc, for example
*     .param b3=1 b2=1 b1=0 b0=0 tstop=1.8e-9 tmax=4p
*     Vc vcs 0 pwl(0 0.35 1 0.35)
* then `ngspice -b benches/decks/loop-fit.sp`.
.include header.inc
.include values.inc
.include ../ring_dut.sp

Vdd vdd 0 {vdd}
* the values file's Vc drives vcs; 1 kohm as the bench's source impedance
Rc vcs vctrl 1k
Vband3 band3 0 {b3*vdd}
Vband2 band2 0 {b2*vdd}
Vband1 band1 0 {b1*vdd}
Vband0 band0 0 {b0*vdd}
Xring vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vdd vdd 0 ring_dut
* the ring started in one state of its cycle
.ic v(ph0)=0 v(ph4)={vdd}
.option method=trap
* the transient from the values file's stop time and largest step (a .tran card, so that the stop
* time is exact: the control language's $& prints six digits)
.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata fit.dat v(xring.ck0)
.endc
.end
