* loop replay-cp: the pump's currents against vctrl at the trim code, and its clamp
*
* For the loop model's replay (the fourth step of the loop bench, benches/loop.sh): the pump at the
* trim code (c5..c0) fed by the settling run's bias and loads, up, upb, dn and dnb at full CMOS
* levels, vctrl forced by Vct. DC sweeps of vctrl over 0.25..0.75 VDD in nv points with neither
* switch steering (state 0), up alone (1) and dn alone (2): replay_cp_sS.txt hold i(Vct), from which
* the bench takes Iup = I(1) - I(0) and Idn = I(0) - I(2) (the clamp and the leakage cancel). Then
* the clamp at code 63 with dn (then up) held: the vctrl where the current balances, where a stuck
* pump parks vctrl (CLAMP lo, CLAMP hi in the log).
* By hand: header.inc (corner, cells and the subcircuit vco_in: the vco cell's vctrl input and bias
* diode, benches/lib.sh vco_input) and values.inc, for example
*     .param c5=0 c4=1 c3=0 c2=1 c1=1 c0=1 nv=11
* then `ngspice -b benches/decks/loop-replay-cp.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Venb enb 0 {vdd}
Xbias enb ibias iunit bias_ok vdd 0 bias
* ibias into the vco's own bias diode and vctrl into its vctrl input (vco_in of header.inc), as in the
* settling run
Xvin vctrl ibias vdd 0 vco_in
Vcode5 code5 0 {c5*vdd}
Vcode4 code4 0 {c4*vdd}
Vcode3 code3 0 {c3*vdd}
Vcode2 code2 0 {c2*vdd}
Vcode1 code1 0 {c1*vdd}
Vcode0 code0 0 {c0*vdd}
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Vup up 0 dc 0
Vupb upb 0 dc {vdd}
Vdn dn 0 dc 0
Vdnb dnb 0 dc {vdd}
Vct vctrl 0 dc {0.5*vdd}
.csparam vh={vdd}
.csparam lo={0.25*vdd}
.csparam hi={0.75*vdd}
.csparam dv={0.5*vdd/(nv-1)}
.csparam clo1={0.15*vdd}
.csparam clo2={0.35*vdd}
.csparam chi1={0.65*vdd}
.csparam chi2={0.85*vdd}

.control
set wr_singlescale
* state 0: neither switch steering
dc vct $&lo $&hi $&dv
wrdata replay_cp_s0.txt i(vct)
* state 1: up alone
alter vup dc = $&vh
alter vupb dc = 0
dc vct $&lo $&hi $&dv
wrdata replay_cp_s1.txt i(vct)
* state 2: dn alone
alter vup dc = 0
alter vupb dc = $&vh
alter vdn dc = $&vh
alter vdnb dc = 0
dc vct $&lo $&hi $&dv
wrdata replay_cp_s2.txt i(vct)
* the clamp at code 63: dn held, then up held
alter vcode5 dc = $&vh
alter vcode4 dc = $&vh
alter vcode3 dc = $&vh
alter vcode2 dc = $&vh
alter vcode1 dc = $&vh
alter vcode0 dc = $&vh
dc vct $&clo1 $&clo2 0.5m
meas dc clo when i(vct)=0 cross=1
echo "CLAMP lo $&clo"
alter vup dc = $&vh
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vh
dc vct $&chi1 $&chi2 0.5m
meas dc chi when i(vct)=0 cross=1
echo "CLAMP hi $&chi"
echo "DECKEND 1"
.endc
.end
