* bias-dead: the bias block with its core held dead on a 1 us supply ramp, en high: bias_ok must read low
*
* What it measures (design review R-9: no leakage-set ready). The same supply ramp as bias-start (0 to
* VDD in 1 us, then held to 1.4 us) with en high and the bias core held dead: its gate lines vbn at
* vss and x2 at vdd, each through 1 kohm, so that no current starts. ibias feeds the vco's input as in
* bias-start (subcircuit vco_input, bfast high), iunit 10 kohm to vss (the pump is left out: a dead
* bias feeds it nothing, and an operating point of this state did not converge at 0 C).
* Figure, echoed as "figure NAME = VALUE" into the log:
*   ok_when_dead  1 if bias_ok is over half the present supply at any time with the supply over 0.3 V,
*                 else 0
* and, for the record, the currents that the dead bias leaks into ibias and iunit at 1.3 us.
* Time step: values.inc sets tmax, the largest step. Nothing switches here (no edge of bias_ok, en
* steady), so the step is set by the supply ramp and the step control, not by an edge.
*
* By hand: in a folder holding this corner's header.inc (as for bias-start: the kit's models with
* .temp and the corner's .params, the cells bias, cp and vco, spice/junction.inc, and vco_input.sp)
* and values.inc (".param tmax=0.5n"), run `ngspice -b benches/decks/bias-dead.sp`.
.include header.inc
.include values.inc

Vsup vdd 0 pwl(0 0 1u {vdd} 1.4u {vdd})
Ren vdd en 500
Xb en ibias iunit bias_ok vdd 0 bias

* the core held dead through its gate lines
Vkn kn 0 0
Rkn kn xb.vbn 1k
Rkp vdd xb.x2 1k

* loads: the vco's input (bfast high), iunit into 10 kohm
Vmib ibias ibm 0
Xvin ibm vdd tl vdd 0 vco_input
Etl tl 0 vdd 0 0.3
Vmiu iunit ium 0
Riu ium 0 10k
Cok bias_ok 0 1f

.option method=trap
.tran 0.1n 1.4u 0 {tmax}
.control
run
let tend = time[length(time) - 1]
if tend lt 1.399e-6
  echo "bench error: the transient stopped early"
  quit 1
end
* bias_ok over half the present supply at any time point with the supply over 0.3 V
let okd = vecmax((v(vdd) gt 0.3) * (v(bias_ok) gt 0.5 * v(vdd)))
meas tran ibd find i(vmib) at=1.3u
meas tran iud find i(vmiu) at=1.3u
let ibdn = ibd * 1e9
let iudn = iud * 1e9
echo "figure ok_when_dead = $&okd"
echo "dead: ibias $&ibdn nA, iunit $&iudn nA at 1.3 us"
quit 0
.endc
.end
