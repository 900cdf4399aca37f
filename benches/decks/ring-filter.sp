* ring-filter: the tails' gate line ibf of the vco and its low-pass (design review R-6, R-16)
*
* The vco with bias alone (bias's iunit into a copy of the pump's diode), bfast low, vctrl at VM,
* not oscillating: the ring's balanced operating point (small-signal, so an estimate of the
* oscillating ring's). 1 A of AC into ibf reads the line's admittance Y at 1 MHz:
*   ctf_pf            Im(Y)/(2 pi f): Ctf (x cs) with the tails' gates and Mbyp's junction, the whole
*                     capacitance that Rtf's noise current meets above the pole (R-16: at least 2 pF)
*   filt_pole_khz     the line's pole with bfast low, Re(Y) / (2 pi C) (R-16: 0.1 MHz)
*   tailfilt_drop_mv  v(ibias) - v(ibf) at the operating point: the drop across Rtf of the current
*                     that the line leaks (gate and junction leakage of the tails' gates and Mbyp)
*   ibf_settle_ns     bfast high: 4.6 C / Re(Y), the time a step on the line takes to settle to 1 %
*                     through the bypass
* Prints (log) FIG lines. Used by benches/ring.sh.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc (this deck takes no per-run values: a comment line), then
* ngspice -b benches/decks/ring-filter.sp.
.include header.inc
.include values.inc
.csparam vdd0={vdd}
Vdd vdd 0 {vdd}
Vvc vctrl 0 {0.5*vdd}
Vbf bfast 0 0
Xbias vdd ibias iunit bias_ok vdd 0 bias
* the pump's iunit diode (nfin 10, l 80n), as benches/ring_dut.sp has it
Niu iunit iunit 0 0 nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}
Xvco vctrl 0 0 0 0 ibias bfast ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vco
Iac 0 xvco.ibf dc 0 ac 1
.control
op
let drop = (v(ibias) - v(xvco.ibf))*1e3
echo "FIG tailfilt_drop_mv = $&drop"
ac lin 1 1e6 1e6
let y = 1/v(xvco.ibf)
let cl = imag(y)/(2*pi*1e6)
let gl = real(y)
let cpf = cl*1e12
let pole = gl/(2*pi*cl)/1e3
echo "FIG ctf_pf = $&cpf"
echo "FIG filt_pole_khz = $&pole"
alter vbf dc = $&vdd0
ac lin 1 1e6 1e6
let y = 1/v(xvco.ibf)
let cb = imag(y)/(2*pi*1e6)
let gb = real(y)
let tset = 4.6*cb/gb*1e9
echo "FIG ibf_settle_ns = $&tset"
.endc
.end
