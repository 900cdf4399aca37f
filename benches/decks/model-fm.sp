* model-fm: the noise that reaches all four tails at once, for the jitter estimate's frequency-
* modulation lines (design review R-16, R-19; definitions, model.rj_ps every line)
*
* The vco with bias alone (bias's iunit into a copy of the pump's diode), bfast low as in lock, the
* band of values.inc and vctrl held by an ideal source at the lock point's vfr x vdd; not
* oscillating: the ring's balanced operating point (small-signal, an estimate of the oscillating
* ring's; neither line below carries the ring's swing). Two .noise runs, 10 points a decade from
* 10 kHz to 1 GHz:
*   v(vb) with vctrl as input: inoise_spectrum, the noise of the V-to-I and its mirror (and of
*     anything else that moves vb) referred to vctrl, V^2/Hz: frequency modulation through the
*     measured Kvco (model key noise.vtoi.s)
*   v(ibf) absolute: the tails' gate line, the filter resistor Rtf with bias's own noise through the
*     diode and the filter, V^2/Hz: frequency modulation through the line's measured gain
*     (model-linekl, KL; key noise.tail.s)
*   v(vbp) absolute, the replica half-stage's own devices alone (the string loadsrc of values.inc:
*     the sum of their squared onoise vectors; the V-to-I's and the tails' gate line's noise reach
*     vbp too, and are counted in the two lines above, whose gains include the replica's response):
*     the loads' gate line, V^2/Hz: frequency modulation through its gain (model-linekl, KP; key
*     noise.load.s)
* Writes fm_vtoi.txt, fm_tail.txt and fm_load.txt (f, S) and prints DECKEND. Used by
* benches/model.sh.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc, e.g.
*     .param vfr=0.5086 b3=1 b2=1 b1=0 b0=0
*     .control
*     set loadsrc = "onoise_n.xvco.nmrtf^2 + onoise_n.xvco.nmrtv^2 + ..."
*     .endc
* then ngspice -b benches/decks/model-fm.sp.
.include header.inc
.include values.inc
Vdd vdd 0 {vdd}
Vvc vctrl 0 dc {vfr*vdd} ac 1
Vbf bfast 0 0
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Xbias vdd ibias iunit bias_ok vdd 0 bias
* the pump's iunit diode (nfin 10, l 80n), as benches/ring_dut.sp has it
Niu iunit iunit 0 0 nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}
Xvco vctrl band3 band2 band1 band0 ibias bfast ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vco
.option gminsteps=10
.control
set wr_singlescale
noise v(xvco.vb) vvc dec 10 1e4 1e9
setplot noise1
let s = inoise_spectrum*inoise_spectrum
wrdata fm_vtoi.txt s
destroy all
noise v(xvco.ibf) vvc dec 10 1e4 1e9
setplot noise1
let s = onoise_spectrum*onoise_spectrum
wrdata fm_tail.txt s
destroy all
noise v(xvco.vbp) vvc dec 10 1e4 1e9 1
setplot noise1
let s = $loadsrc
wrdata fm_load.txt s
destroy all
echo "DECKEND 3"
.endc
.end
