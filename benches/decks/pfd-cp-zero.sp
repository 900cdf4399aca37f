* pfd-cp-zero: the pfd driving the pump at zero phase error: its reset pulses and the pump's switching charge
*
* For the loop model's cp.q0 and pfd.reset (design review R-30: the static phase offset): the loop
* bench's replay (at its trim code and lock voltage) and the model bench (code 40, VM). The pfd is fed
* from two reference buffers (500 ohm sources with 20 ps edges and 20 fF of wiring at each pin, both
* inputs in phase, the reference's 4 ns period) and drives the pump (spice/cp.sp) at code c5..c0,
* which the bias feeds; the bias's ibias goes into the vco's own input (vco_in of header.inc), and
* vctrl is held at vq by a source (vctrl does not move, so what flows into it is the pump's alone).
* Measured over the ninth to eleventh cycles (the pump's gate lines take a few cycles to settle to
* the pulses' kick-back: at ss the third to fifth cycles gave 0.051, 0.040, 0.032 fC, the ninth to
* eleventh 0.0188 fC each, as the 13th to 15th): the charge into vctrl in each cycle (4 ns from 0.5
* ns before its edge), less the quiet current between pulses (its mean over 1.9 ns before the tenth
* edge) times the period: Q0 in the log, the mean of the three (the net charge one reset delivers
* beyond the pump's current tables: charge injection, feedthrough, the dump node's error and the
* difference of the two pulses), and the three charges as measured (QCYCLES); the widths of up and
* dn at 50 % in the tenth cycle (RESET in the log).
* Largest step tmax: 2 ps, then 1 ps where the step control stalls (doc/notes/loop-step-windows.md).
* By hand: header.inc (corner, cells and the subcircuit vco_in: the vco cell's vctrl input and bias
* diode, benches/lib.sh vco_input) and values.inc, for example
*     .param c5=1 c4=1 c3=0 c2=0 c1=0 c0=0 vq=0.35 tmax=2e-12
* then `ngspice -b benches/decks/pfd-cp-zero.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 {vdd}
Vr rs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vf fs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
* 500 ohm sources with 20 fF of wiring at each pin
Rr rs rin 500
Rf fs fin 500
Crin rin 0 {20f*cs}
Cfin fin 0 {20f*cs}
Xrb rin ref vdd 0 refbuf
Xfb fin fb vdd 0 refbuf
Xp ref fb en 0 up upb dn dnb wide vdd 0 pfd
* the pump at the code, fed by the bias, its ibias into the vco's input
Xbias enb ibias iunit bias_ok vdd 0 bias
Xvin vq ibias vdd 0 vco_in
Vcode5 code5 0 {c5*vdd}
Vcode4 code4 0 {c4*vdd}
Vcode3 code3 0 {c3*vdd}
Vcode2 code2 0 {c2*vdd}
Vcode1 code1 0 {c1*vdd}
Vcode0 code0 0 {c0*vdd}
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
* vctrl held: the current through Vct is what the pump delivers into vctrl
Vct vctrl vq dc 0
Vq vq 0 dc {vq}
.option method=trap
.csparam tmax={tmax}

.control
tran 1p 45n 0 $&tmax
let tend = time[length(time) - 1]
if tend lt 45e-9 - 1e-12
  echo "bench error: the transient stopped early"
  quit 1
end
meas tran qa integ i(Vct) from=32.5n to=36.5n
meas tran qb integ i(Vct) from=36.5n to=40.5n
meas tran qc integ i(Vct) from=40.5n to=44.5n
meas tran iq avg i(Vct) from=39.0n to=40.9n
let q0 = (qa + qb + qc) / 3 - iq * 4e-9
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran wup trig v(up) val=$&half rise=1 td=40.5n targ v(up) val=$&half fall=1 td=40.5n
meas tran wdn trig v(dn) val=$&half rise=1 td=40.5n targ v(dn) val=$&half fall=1 td=40.5n
echo "Q0 $&q0"
echo "QCYCLES $&qa $&qb $&qc"
echo "IQUIET $&iq"
echo "RESET $&wup $&wdn"
echo "DECKEND 1"
.endc
.end
