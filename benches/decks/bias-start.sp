* bias-start: start-up of the bias block into its real loads on a 1 us supply ramp, en high, then en low
*
* What it measures (definitions: bias.start_ns; design review DR-11, R-9). The supply ramps from 0 to
* VDD in 1 us with en high (en follows the supply through 500 ohm and falls at 1.7 us with a 20 ps
* edge). ibias feeds the vco's input as the vco has it (subcircuit vco_input: the diode Mdb, the
* tail-gate filter Rtf, Ctf and its bypass Mbyp, and the gates of the tails' fixed shares Mtf0..3 and
* Mrtf, their drains held at 0.3 VDD), with bfast high as the logic holds it through start-up; the
* ring itself is left out (it would need a 2 ps step over 2 us). iunit feeds the real pump (cell cp)
* at code 40, up and dn off, vctrl held at 0.5 VDD. Vmib and Vmiu measure the delivered currents.
* Iref is the design value of iunit, 0.6 VDD / (90 kohm x rs), as the current of a 0.6 VDD source
* into that resistor (a reference element, not part of the circuit).
* Figures, each echoed as "figure NAME = VALUE" into the log:
*   start_ns      bias_ok's last rising 50 % crossing minus the time the supply reaches 90 % (0.9 us);
*                 0 if bias_ok was already high then and stayed high
*   ibias_ua      current delivered into the vco's input at 1.5 us
*   iunit_ua      current delivered into the pump's iunit at 1.5 us
*   iunit_err_pct iunit_ua against its design value, in %
*   ibias_off_na  mean current into the vco's input 200..300 ns after en falls: en low turns all off
*   settle_ns     the last time before 1.6 us that either delivered current is outside 5 % of its
*                 value at 1.5 us, minus 0.9 us
*   ok_lead_ns    settle_ns minus bias_ok's first rising 50 % crossing after 0.9 us; positive when
*                 bias_ok rose while a current was still outside 5 %
*   ok_early      1 if bias_ok was high (over half the present supply, the supply over 0.3 V) at any
*                 time before both currents were within 5 % of final, else 0
* Time step: values.inc sets tmax, the largest step (the bench: 0.05 ns; at 0.1 ns the step control
* loses the fast edge of bias_ok at ss and ff, 0 C, doc/notes/bias-timestep-collapse.md). The step
* control does not shorten the step at that edge, so a run can still stall there (the doubled wire
* load, tt 0 C, doc/notes/bias-start-wire2-stall.md): the bench then runs the deck again at 0.025 ns
* and then 0.0125 ns.
*
* By hand: in a folder holding this corner's header.inc (.include of the kit's models with .temp and
* the corner's .params, of the cells bias, cp and vco, of spice/junction.inc, and of vco_input.sp, the
* vco's input devices as a subcircuit "vco_input ibias bfast tl vdd vss") and values.inc
* (".param tmax=0.05n"), run `ngspice -b benches/decks/bias-start.sp`.
.include header.inc
.include values.inc

Vsup vdd 0 pwl(0 0 1u {vdd} 3u {vdd})
Ven ens 0 pwl(0 0 1u {vdd} 1.7u {vdd} 1.70002u 0)
Ren ens en 500
Xb en ibias iunit bias_ok vdd 0 bias

* loads: the vco's input (bfast high) and the pump at code 40, up and dn off
Vmib ibias ibm 0
Xvin ibm vdd tl vdd 0 vco_input
Etl tl 0 vdd 0 0.3
Vmiu iunit ium 0
Evc vctrl 0 vdd 0 0.5
Xcp 0 vdd 0 vdd vdd 0 vdd 0 0 0 ium vctrl vdd 0 cp
Cok bias_ok 0 1f

* design value of iunit: 0.6 VDD into 90 kohm x rs
Vref0 rf0 0 {0.6*vdd}
Rref rf0 0 {90k*rs}

.option method=trap
.tran 0.1n 2.0u 0 {tmax}
.control
run
let tend = time[length(time) - 1]
if tend lt 1.999e-6
  echo "bench error: the transient stopped early"
  quit 1
end
meas tran vok find v(bias_ok) at=1.69u
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran trise when v(bias_ok)=$&half rise=last
meas tran ib find i(vmib) at=1.5u
meas tran iu find i(vmiu) at=1.5u
meas tran iboff avg i(vmib) from=1.9u to=2.0u
meas tran iref find i(vref0) at=1.5u
if vok lt 0.9 * v(vdd)[length(time) - 1]
  echo "bench error: bias_ok is not high before en falls"
  quit 1
end
let start = (trise - 0.9e-6) * 1e9
if start lt 0
  let start = 0
end
* settling of the delivered currents: the last time before 1.6 us that either is 5 % off its value at
* 1.5 us (0 if none); the comparisons give vectors of 0 and 1, one entry a time point
let eb = abs(i(vmib) / ib - 1) - 0.05
let eu = abs(i(vmiu) / iu - 1) - 0.05
let off = ((eb gt 0) + (eu gt 0)) gt 0
let tset = vecmax(off * (time lt 1.6e-6) * time)
* bias_ok high (over half the present supply, the supply over 0.3 V) at any time point before tset
let early = vecmax((time lt tset) * (v(vdd) gt 0.3) * (v(bias_ok) gt 0.5 * v(vdd)))
let okh = v(bias_ok) - 0.5 * v(vdd)
meas tran tok when okh=0 rise=1 td=0.9u
let settle = (tset - 0.9e-6) * 1e9
let lead = (tset - tok) * 1e9
let ibua = ib * 1e6
let iuua = iu * 1e6
let iuerr = 100 * (iu / (-iref) - 1)
let offna = iboff * 1e9
echo "figure start_ns = $&start"
echo "figure ibias_ua = $&ibua"
echo "figure iunit_ua = $&iuua"
echo "figure iunit_err_pct = $&iuerr"
echo "figure ibias_off_na = $&offna"
echo "figure settle_ns = $&settle"
echo "figure ok_lead_ns = $&lead"
echo "figure ok_early = $&early"
quit 0
.endc
.end
