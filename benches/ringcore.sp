* ringcore: the ring as it stands in the loop, for the benches that measure its frequency (bench
* loop's fit): bias, vco, the eight phase buffers each loaded by four lane samplers, and the four
* divider taps each loaded by clk_load (in the loop tap 0 clocks the prescaler, whose clk pin
* clk_load equals). bias's iunit output sinks into a copy of the pump's iunit diode (cp: nfin 10,
* l 80n). A bench subcircuit: it uses the leaf cells that signoff netlists.
.subckt ringcore vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
Xbias vdd ibias iunit bias_ok vdd vss bias
NMiu iunit iunit vss vss nmos_lvt l=80n nfin=10
Xvco vctrl band3 band2 band1 band0 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss vco
Xb0 ph0 ph4 out0 vdd vss phbuf
Xb1 ph1 ph5 out1 vdd vss phbuf
Xb2 ph2 ph6 out2 vdd vss phbuf
Xb3 ph3 ph7 out3 vdd vss phbuf
Xb4 ph4 ph0 out4 vdd vss phbuf
Xb5 ph5 ph1 out5 vdd vss phbuf
Xb6 ph6 ph2 out6 vdd vss phbuf
Xb7 ph7 ph3 out7 vdd vss phbuf
Xt0 ph0 ph4 dm0 vdd vss phbuf
Xt1 ph1 ph5 dm1 vdd vss phbuf
Xt2 ph2 ph6 dm2 vdd vss phbuf
Xt3 ph3 ph7 dm3 vdd vss phbuf
Xl0 dm0 vdd vss clk_load
Xl1 dm1 vdd vss clk_load
Xl2 dm2 vdd vss clk_load
Xl3 dm3 vdd vss clk_load
Xs00 out0 vdd vss sampler_load
Xs01 out0 vdd vss sampler_load
Xs02 out0 vdd vss sampler_load
Xs03 out0 vdd vss sampler_load
Xs10 out1 vdd vss sampler_load
Xs11 out1 vdd vss sampler_load
Xs12 out1 vdd vss sampler_load
Xs13 out1 vdd vss sampler_load
Xs20 out2 vdd vss sampler_load
Xs21 out2 vdd vss sampler_load
Xs22 out2 vdd vss sampler_load
Xs23 out2 vdd vss sampler_load
Xs30 out3 vdd vss sampler_load
Xs31 out3 vdd vss sampler_load
Xs32 out3 vdd vss sampler_load
Xs33 out3 vdd vss sampler_load
Xs40 out4 vdd vss sampler_load
Xs41 out4 vdd vss sampler_load
Xs42 out4 vdd vss sampler_load
Xs43 out4 vdd vss sampler_load
Xs50 out5 vdd vss sampler_load
Xs51 out5 vdd vss sampler_load
Xs52 out5 vdd vss sampler_load
Xs53 out5 vdd vss sampler_load
Xs60 out6 vdd vss sampler_load
Xs61 out6 vdd vss sampler_load
Xs62 out6 vdd vss sampler_load
Xs63 out6 vdd vss sampler_load
Xs70 out7 vdd vss sampler_load
Xs71 out7 vdd vss sampler_load
Xs72 out7 vdd vss sampler_load
Xs73 out7 vdd vss sampler_load
* wire load on the nets between blocks, as in spice/pll.sp
Cw1 ibias vss {cw}
Cw2 iunit vss {cw}
Cw3 vctrl vss {cw}
Cw4 ph0 vss {cw}
Cw5 ph1 vss {cw}
Cw6 ph2 vss {cw}
Cw7 ph3 vss {cw}
Cw8 ph4 vss {cw}
Cw9 ph5 vss {cw}
Cw10 ph6 vss {cw}
Cw11 ph7 vss {cw}
Cw12 dm0 vss {cw}
Cw13 dm1 vss {cw}
Cw14 dm2 vss {cw}
Cw15 dm3 vss {cw}
.ends ringcore
