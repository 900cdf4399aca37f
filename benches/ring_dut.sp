* ring_dut: the ring as the loop loads it, for the ring, model and noise benches (a bench subcircuit
* built of the leaf cells that signoff netlists; benches/decks/ring-table.sp includes it). bias
* sources the ring's bias current (about 40 to 90 uA over the corners, bench bias); its iunit output
* sinks into a copy of the pump's iunit diode (nfin 10, l 80n). The ring drives 8 lane buffers (phbuf k:
* inp = ph k, inn = ph k+4), each loaded by 4 sampler_load, and the 8 divider-tap buffers (tap k:
* inp = ph k, inn = ph k+4), each loaded by one clk_load, as spice/pll.sp (design review R-7): tap 0
* clocks the prescaler in the loop, here its clock pin's equal; every ring node carries the same load.
* The ring's tail-gate filter is bypassed (bfast = vdd): the frequency figures are DC figures, and the
* bypass gives the same tail current as the released filter (Rtf carries only gate leakage).
* Supplies: vddr the ring alone, vddb the eight lane buffers, vdd the rest (taps, loads, bias).
.subckt ring_dut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd vss
Xbias vdd ibias iunit bias_ok vdd vss bias
Niu iunit iunit vss vss nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}
Xvco vctrl band3 band2 band1 band0 ibias vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vss vco
Xq0 ph0 ph4 ck0 vddb vss phbuf
Xq1 ph1 ph5 ck1 vddb vss phbuf
Xq2 ph2 ph6 ck2 vddb vss phbuf
Xq3 ph3 ph7 ck3 vddb vss phbuf
Xq4 ph4 ph0 ck4 vddb vss phbuf
Xq5 ph5 ph1 ck5 vddb vss phbuf
Xq6 ph6 ph2 ck6 vddb vss phbuf
Xq7 ph7 ph3 ck7 vddb vss phbuf
Xs0a ck0 vdd vss sampler_load
Xs0b ck0 vdd vss sampler_load
Xs0c ck0 vdd vss sampler_load
Xs0d ck0 vdd vss sampler_load
Xs1a ck1 vdd vss sampler_load
Xs1b ck1 vdd vss sampler_load
Xs1c ck1 vdd vss sampler_load
Xs1d ck1 vdd vss sampler_load
Xs2a ck2 vdd vss sampler_load
Xs2b ck2 vdd vss sampler_load
Xs2c ck2 vdd vss sampler_load
Xs2d ck2 vdd vss sampler_load
Xs3a ck3 vdd vss sampler_load
Xs3b ck3 vdd vss sampler_load
Xs3c ck3 vdd vss sampler_load
Xs3d ck3 vdd vss sampler_load
Xs4a ck4 vdd vss sampler_load
Xs4b ck4 vdd vss sampler_load
Xs4c ck4 vdd vss sampler_load
Xs4d ck4 vdd vss sampler_load
Xs5a ck5 vdd vss sampler_load
Xs5b ck5 vdd vss sampler_load
Xs5c ck5 vdd vss sampler_load
Xs5d ck5 vdd vss sampler_load
Xs6a ck6 vdd vss sampler_load
Xs6b ck6 vdd vss sampler_load
Xs6c ck6 vdd vss sampler_load
Xs6d ck6 vdd vss sampler_load
Xs7a ck7 vdd vss sampler_load
Xs7b ck7 vdd vss sampler_load
Xs7c ck7 vdd vss sampler_load
Xs7d ck7 vdd vss sampler_load
Xt0 ph0 ph4 dc0 vdd vss phbuf
Xt1 ph1 ph5 dc1 vdd vss phbuf
Xt2 ph2 ph6 dc2 vdd vss phbuf
Xt3 ph3 ph7 dc3 vdd vss phbuf
Xt4 ph4 ph0 dc4 vdd vss phbuf
Xt5 ph5 ph1 dc5 vdd vss phbuf
Xt6 ph6 ph2 dc6 vdd vss phbuf
Xt7 ph7 ph3 dc7 vdd vss phbuf
Xl0 dc0 vdd vss clk_load
Xl1 dc1 vdd vss clk_load
Xl2 dc2 vdd vss clk_load
Xl3 dc3 vdd vss clk_load
Xl4 dc4 vdd vss clk_load
Xl5 dc5 vdd vss clk_load
Xl6 dc6 vdd vss clk_load
Xl7 dc7 vdd vss clk_load
.ends ring_dut
