* phases-ring: the ring with its sixteen phase buffers and their loads, at one band and vctrl
*
* What it measures: one transient of the ring (spice/vco.sp) loaded as in the loop (spice/pll.sp):
* eight lane buffers (phbuf k: inp = ph k, inn = ph k+4), each loaded by four sampler_load, and the
* eight divider-tap buffers (tap k: inp = ph k, inn = ph k+4), each loaded by one clk_load (design
* review R-7). Tap 0 clocks the prescaler in the loop; here its load is clk_load, the prescaler
* clock pin's twelve gates (spice/clk_load.sp: the same supply charge a cycle as the running
* divider within 0.1 %). bias makes the ring's current; its iunit output sinks into a copy of the
* pump's iunit diode. bfast is low: the tail-gate filter is in, as in lock. vctrl and the band pins
* are ideal sources. Wire load {cw} on every net between blocks, as spice/pll.sp has it.
* The data file phases.dat holds the eight lane outputs out0..out7 from tkeep on (wrdata, one
* time column); state.ic holds every node's voltage at the last time point (wrnodev), from which
* the bench writes the next run's start.
*
* Per-run values (values.inc, written by benches/phases.sh or by hand):
*   .param vc b3 b2 b1 b0        vctrl (V) and the band code bits (0 or 1)
*   .csparam tstep tstop tkeep   the largest time step, the stop time, the start of the data file (s)
* mismatch.inc: the run's threshold draws, one "alter @DEVICE[delvtrand] = V" line a device in a
* .control block (benches/phases.sh writes them; a file with no .control block runs the devices
* as drawn).
*
* By hand, in an empty folder: header.inc of three lines (.include of the kit's models with .temp
* and the corner's .param vdd rs cs cw, as signoff's header; .include of the cells vco phbuf
* sampler_load clk_load bias; .include spice/junction.inc), values.inc as above, mismatch.inc with
* a comment line, start.inc with the line .ic v(ph0)={vdd} v(ph4)={0.6*vdd}, then:
* ngspice -b benches/decks/phases-ring.sp
.include header.inc
.include values.inc
.include mismatch.inc

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbf bfast 0 0
Vvc vctrl 0 {vc}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}

* bias, with the pump's iunit diode as its iunit load (nfin 10, l 80n, as in spice/cp.sp)
Xbias en ibias iunit bias_ok vdd 0 bias
Niu iunit iunit 0 0 nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}

* the ring
Xvco vctrl band3 band2 band1 band0 ibias bfast ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vco

* lane buffers, each with its four samplers
Xb0 ph0 ph4 out0 vdd 0 phbuf
Xb1 ph1 ph5 out1 vdd 0 phbuf
Xb2 ph2 ph6 out2 vdd 0 phbuf
Xb3 ph3 ph7 out3 vdd 0 phbuf
Xb4 ph4 ph0 out4 vdd 0 phbuf
Xb5 ph5 ph1 out5 vdd 0 phbuf
Xb6 ph6 ph2 out6 vdd 0 phbuf
Xb7 ph7 ph3 out7 vdd 0 phbuf
Xs0a out0 vdd 0 sampler_load
Xs0b out0 vdd 0 sampler_load
Xs0c out0 vdd 0 sampler_load
Xs0d out0 vdd 0 sampler_load
Xs1a out1 vdd 0 sampler_load
Xs1b out1 vdd 0 sampler_load
Xs1c out1 vdd 0 sampler_load
Xs1d out1 vdd 0 sampler_load
Xs2a out2 vdd 0 sampler_load
Xs2b out2 vdd 0 sampler_load
Xs2c out2 vdd 0 sampler_load
Xs2d out2 vdd 0 sampler_load
Xs3a out3 vdd 0 sampler_load
Xs3b out3 vdd 0 sampler_load
Xs3c out3 vdd 0 sampler_load
Xs3d out3 vdd 0 sampler_load
Xs4a out4 vdd 0 sampler_load
Xs4b out4 vdd 0 sampler_load
Xs4c out4 vdd 0 sampler_load
Xs4d out4 vdd 0 sampler_load
Xs5a out5 vdd 0 sampler_load
Xs5b out5 vdd 0 sampler_load
Xs5c out5 vdd 0 sampler_load
Xs5d out5 vdd 0 sampler_load
Xs6a out6 vdd 0 sampler_load
Xs6b out6 vdd 0 sampler_load
Xs6c out6 vdd 0 sampler_load
Xs6d out6 vdd 0 sampler_load
Xs7a out7 vdd 0 sampler_load
Xs7b out7 vdd 0 sampler_load
Xs7c out7 vdd 0 sampler_load
Xs7d out7 vdd 0 sampler_load

* divider taps: tap 0 into the prescaler's clock pin (here clk_load), taps 1..7 into clk_load
Xt0 ph0 ph4 dclk vdd 0 phbuf
Xt1 ph1 ph5 dm1 vdd 0 phbuf
Xt2 ph2 ph6 dm2 vdd 0 phbuf
Xt3 ph3 ph7 dm3 vdd 0 phbuf
Xt4 ph4 ph0 dm4 vdd 0 phbuf
Xt5 ph5 ph1 dm5 vdd 0 phbuf
Xt6 ph6 ph2 dm6 vdd 0 phbuf
Xt7 ph7 ph3 dm7 vdd 0 phbuf
Xl0 dclk vdd 0 clk_load
Xl1 dm1 vdd 0 clk_load
Xl2 dm2 vdd 0 clk_load
Xl3 dm3 vdd 0 clk_load
Xl4 dm4 vdd 0 clk_load
Xl5 dm5 vdd 0 clk_load
Xl6 dm6 vdd 0 clk_load
Xl7 dm7 vdd 0 clk_load

* wire load on the nets between blocks (spice/pll.sp); the lane outputs carry their samplers' wire
Cw1 iunit 0 {cw}
Cw2 ibias 0 {cw}
Cw3 vctrl 0 {cw}
Cw4 ph0 0 {cw}
Cw5 ph1 0 {cw}
Cw6 ph2 0 {cw}
Cw7 ph3 0 {cw}
Cw8 ph4 0 {cw}
Cw9 ph5 0 {cw}
Cw10 ph6 0 {cw}
Cw11 ph7 0 {cw}
Cw12 dclk 0 {cw}
Cw13 dm1 0 {cw}
Cw14 dm2 0 {cw}
Cw15 dm3 0 {cw}
Cw16 dm4 0 {cw}
Cw17 dm5 0 {cw}
Cw18 dm6 0 {cw}
Cw19 dm7 0 {cw}
Cw20 out0 0 {cw}
Cw21 out1 0 {cw}
Cw22 out2 0 {cw}
Cw23 out3 0 {cw}
Cw24 out4 0 {cw}
Cw25 out5 0 {cw}
Cw26 out6 0 {cw}
Cw27 out7 0 {cw}

* start (start.inc, written by the bench): cold, .ic on the two sides of stage 0; after a run, .ic
* on every fast node of that run's last time point (ring nodes, buffers, loads) and .nodeset on the
* slow ones (bias, the ring's bias lines, the buffers' tail references), which the operating point
* then solves with this run's devices and vctrl
.include start.inc
.option method=trap klu

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran $&tstep $&tstop $&tkeep $&tstep
let tend = time[length(time)-1]
* the last point lands within rounding of tstop; a cut-short run ends far earlier
if tend < tstop*0.9999
  echo "error: the transient stopped short"
end
set wr_singlescale
set wr_vecnames
wrdata phases.dat v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
wrnodev state.ic
.endc
.end
