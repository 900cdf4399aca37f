* model-cp: the pump's up and down currents against vctrl at codes 20, 40, 63, and its clamp
*
* The pump (spice/cp.sp) fed by bias (iunit, as in the loop; ibias into a copy of the vco's input
* diode, from values.inc), its up, upb, dn, dnb driven through inverters at full CMOS levels (as the
* pfd drives them), vctrl forced by Vct. For each code, DC sweeps of vctrl over 0.25..0.75 VDD in
* 11 points with neither (state 0), up alone (1) and dn alone (2) steering into vctrl: the current
* into vctrl i(vct) to cp_cCODE_sSTATE.txt (the model bench takes Iup = I(1) - I(0) and
* Idn = I(0) - I(2), so the clamp and the leakage cancel). The clamp: code 63 with dn held (then up
* held), vctrl swept over 0.15..0.35 (0.65..0.85) VDD in 0.5 mV steps, the vctrl at which the
* clamp's pull-up (pull-down) balances it, where a stuck pump parks vctrl: CLAMP lo/hi lines.
* Used by benches/model.sh.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc (the vco's input diode on ibias as a device line Nvd ibias ibias 0 0 ..., as the
* cells have it), then ngspice -b benches/decks/model-cp.sp.
.include header.inc
.include values.inc
.csparam vdd0={vdd}
Vdd vdd 0 {vdd}
* bias feeds iunit (as in the loop); ibias into the copy of the vco's input diode (values.inc)
Xb vdd ibias iunit bias_ok vdd 0 bias
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
* up, upb, dn, dnb at full CMOS levels, each from an inverter (as the pfd's output stage)
Nupp up ups vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupn up ups 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbp upb upbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbn upb upbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnp dn dns vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnn dn dns 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbp dnb dnbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbn dnb dnbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Vups ups 0 dc {vdd}
Vupbs upbs 0 dc 0
Vdns dns 0 dc {vdd}
Vdnbs dnbs 0 dc 0
Vc5 code5 0 dc 0
Vc4 code4 0 dc 0
Vc3 code3 0 dc 0
Vc2 code2 0 dc 0
Vc1 code1 0 dc 0
Vc0 code0 0 dc 0
Vct vctrl 0 dc {0.5*vdd}
* gmin stepping in ten fixed steps (gminsteps=10) in place of ngspice's dynamic gmin stepping, which
* is slow on this circuit: the same operating points (each sweep's first point): the
* same currents (to 1e-5 of the pump's), half the CPU
.option gminsteps=10
.control
set wr_singlescale
* sweep limits, made before any analysis (in the const plot, seen from every plot)
let lo = 0.25*vdd0
let hi = 0.75*vdd0
let st = (hi - lo)/10
let clol = 0.15*vdd0
let cloh = 0.35*vdd0
let chil = 0.65*vdd0
let chih = 0.85*vdd0
* code 20
alter vc5 dc = 0
alter vc4 dc = $&vdd0
alter vc3 dc = 0
alter vc2 dc = $&vdd0
alter vc1 dc = 0
alter vc0 dc = 0
alter vups dc = $&vdd0
alter vupbs dc = 0
alter vdns dc = $&vdd0
alter vdnbs dc = 0
dc vct $&lo $&hi $&st
wrdata cp_c20_s0.txt i(vct)
alter vups dc = 0
alter vupbs dc = $&vdd0
alter vdns dc = $&vdd0
alter vdnbs dc = 0
dc vct $&lo $&hi $&st
wrdata cp_c20_s1.txt i(vct)
alter vups dc = $&vdd0
alter vupbs dc = 0
alter vdns dc = 0
alter vdnbs dc = $&vdd0
dc vct $&lo $&hi $&st
wrdata cp_c20_s2.txt i(vct)
* code 40
alter vc5 dc = $&vdd0
alter vc4 dc = 0
alter vc3 dc = $&vdd0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vups dc = $&vdd0
alter vupbs dc = 0
alter vdns dc = $&vdd0
alter vdnbs dc = 0
dc vct $&lo $&hi $&st
wrdata cp_c40_s0.txt i(vct)
alter vups dc = 0
alter vupbs dc = $&vdd0
alter vdns dc = $&vdd0
alter vdnbs dc = 0
dc vct $&lo $&hi $&st
wrdata cp_c40_s1.txt i(vct)
alter vups dc = $&vdd0
alter vupbs dc = 0
alter vdns dc = 0
alter vdnbs dc = $&vdd0
dc vct $&lo $&hi $&st
wrdata cp_c40_s2.txt i(vct)
* code 63
alter vc5 dc = $&vdd0
alter vc4 dc = $&vdd0
alter vc3 dc = $&vdd0
alter vc2 dc = $&vdd0
alter vc1 dc = $&vdd0
alter vc0 dc = $&vdd0
alter vups dc = $&vdd0
alter vupbs dc = 0
alter vdns dc = $&vdd0
alter vdnbs dc = 0
dc vct $&lo $&hi $&st
wrdata cp_c63_s0.txt i(vct)
alter vups dc = 0
alter vupbs dc = $&vdd0
alter vdns dc = $&vdd0
alter vdnbs dc = 0
dc vct $&lo $&hi $&st
wrdata cp_c63_s1.txt i(vct)
alter vups dc = $&vdd0
alter vupbs dc = 0
alter vdns dc = 0
alter vdnbs dc = $&vdd0
dc vct $&lo $&hi $&st
wrdata cp_c63_s2.txt i(vct)
* the clamp at code 63: dn held (then up held)
alter vups dc = $&vdd0
alter vupbs dc = 0
alter vdns dc = 0
alter vdnbs dc = $&vdd0
dc vct $&clol $&cloh 0.5m
meas dc clo when i(vct)=0 cross=1
echo "CLAMP lo $&clo"
alter vups dc = 0
alter vupbs dc = $&vdd0
alter vdns dc = $&vdd0
alter vdnbs dc = 0
dc vct $&chil $&chih 0.5m
meas dc chi when i(vct)=0 cross=1
echo "CLAMP hi $&chi"
echo "DECKEND 1"
.endc
.end
