* model-bias: bias_ok's delay after the bias is enabled
*
* bias (spice/bias.sp) with copies of the vco's input diode on ibias and the pump's on iunit (device
* lines taken from the cells, in values.inc), supply on, en stepped high at 20 ns (a 100 ps edge
* through 500 ohm with 20 fF at the pin); 520 ns of transient. BIAS line: en's 50 % rise, bias_ok's
* last 50 % rise, bias_ok at 515 ns and the 50 % level; an error if the transient stops early or
* bias_ok is low 495 ns after en rose. Used by benches/model.sh (bias.start = the difference).
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc: the two diode lines (Nvd ibias ibias 0 0 ..., Ncd iunit iunit 0 0 ...) and
*     .csparam tmax=1e-10
* the largest time step (0.1 ns; the bench runs a stalled run again at 30 ps, then at 10 ps), then
* ngspice -b benches/decks/model-bias.sp.
.include header.inc
.include values.inc
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
Ren ens en 500
Cen en 0 {20f*cs}
Xb en ibias iunit bias_ok vdd 0 bias
Cok bias_ok 0 1f
.option method=trap
.control
tran 1p 520n 0 $&tmax
let tend = time[length(time) - 1]
if tend lt 519.9e-9
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran vok find v(bias_ok) at=515n
if vok lt half
  echo "bench error: bias_ok is low 495 ns after en rose"
  quit 1
end
meas tran ten when v(en)=$&half rise=1
meas tran tok when v(bias_ok)=$&half rise=last
echo "BIAS $&ten $&tok $&vok $&half"
echo "DECKEND 1"
.endc
.end
