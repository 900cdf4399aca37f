* lpf: preset settling VL VH VL VM VH VM VL, 100 ns each, pump (biased, idle) and vco input on vctrl
*
* The first deck of the lpf bench (benches/lpf.sh). pre1:0 are driven from sources through
* inverters (20 ps edges) and step VL -> VH -> VL -> VM -> VH -> VM -> VL at 100, 200, ... 600 ns.
* vctrl carries the pump with its bias on (en high, so the clamps work), idle as while a preset is
* on (up and dn low: both currents go to the dump node), code 40, and the vco's vctrl input vco_in
* (its V-to-I stage and bias diode, which bias's ibias feeds; design review R-10).
* For every step, the error is abs(v(vctrl) 10 ns after the step - v(vctrl) 90 ns after it),
* against the tap's settled value. Prints "figure NAME = VALUE": settle_mv (the greatest error over
* the six steps), vl_pct, vm_pct, vh_pct (settled vctrl at each preset, % of VDD).
* opmode 1 runs the operating point alone and writes its node voltages as .ic lines to lpf_op.ic.
* By hand, in a folder of its own: header.inc (the corner's header, the cells, and vco_in: the vco
* cell's devices Mdb Mv Rdeg Mpa Mpb Mnb Cvs Cva Cvb Cw_vctrl as `.subckt vco_in vctrl ibias vdd
* vss`) and values.inc, for example
*     .param tstop=700n tmax=200p uic=0 opmode=0
* (a start without the operating point: uic=1 and, in values.inc, .ic lines or .include lpf_op.ic)
* then `ngspice -b benches/decks/lpf-settle.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Xlpf vctrl pre1 pre0 vdd 0 lpf
* pre through inverters: each source is the inverse of its pre bit
Vp1s p1s 0 pwl(0 {vdd} 100n {vdd} 100.02n 0 200n 0 200.02n {vdd} 300n {vdd} 300.02n 0 600n 0 600.02n {vdd})
Vp0s p0s 0 pwl(0 0 300n 0 300.02n {vdd} 400n {vdd} 400.02n 0 500n 0 500.02n {vdd} 600n {vdd} 600.02n 0)
Np1p pre1 p1s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np1n pre1 p1s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0p pre0 p0s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0n pre0 p0s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
* the pump, biased, idle (up, dn low), code 40 = 101000; the vco's input on vctrl and on bias's ibias
Xb vdd ibias iunit bias_ok vdd 0 bias
Xcp 0 vdd 0 vdd vdd 0 vdd 0 0 0 iunit vctrl vdd 0 cp
Xvi vctrl ibias vdd 0 vco_in
* the operating point starts at the VL preset
.nodeset v(vctrl)={0.3*vdd}

* time steps (design review R-12): the largest step is tmax; the sources' edges (PWL corners) set
* their own steps through the preset edges
.option method=trap
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam uic={uic}
.csparam opmode={opmode}

.control
if opmode > 0
  op
  wrnodev lpf_op.ic
  quit 0
end
if uic > 0
  tran 5p $&tstop 0 $&tmax uic
else
  tran 5p $&tstop 0 $&tmax
end
rusage time
let tend = time[length(time) - 1]
if tend lt tstop - 1e-13
  echo "bench error: the transient stopped early"
  quit 1
end
let worst = 0
meas tran a100 find v(vctrl) at=110n
meas tran b100 find v(vctrl) at=190n
let e = abs(a100 - b100)
if e gt worst
  let worst = e
end
meas tran a200 find v(vctrl) at=210n
meas tran b200 find v(vctrl) at=290n
let e = abs(a200 - b200)
if e gt worst
  let worst = e
end
meas tran a300 find v(vctrl) at=310n
meas tran b300 find v(vctrl) at=390n
let e = abs(a300 - b300)
if e gt worst
  let worst = e
end
meas tran a400 find v(vctrl) at=410n
meas tran b400 find v(vctrl) at=490n
let e = abs(a400 - b400)
if e gt worst
  let worst = e
end
meas tran a500 find v(vctrl) at=510n
meas tran b500 find v(vctrl) at=590n
let e = abs(a500 - b500)
if e gt worst
  let worst = e
end
meas tran a600 find v(vctrl) at=610n
meas tran b600 find v(vctrl) at=690n
let e = abs(a600 - b600)
if e gt worst
  let worst = e
end
let vdd0 = v(vdd)[length(time) - 1]
let vl = b600 / vdd0 * 100
let vm = b500 / vdd0 * 100
let vh = b400 / vdd0 * 100
let smv = worst * 1e3
echo "figure settle_mv = $&smv"
echo "figure vl_pct = $&vl"
echo "figure vm_pct = $&vm"
echo "figure vh_pct = $&vh"
.endc
.end
