* cp currents, nominal: vctrl forced at VL, VM, VH, codes 20, 40, 63, up alone then dn alone
* (quasi-static), and each state's node voltages for the operating points of benches/decks/cp-op.sp
*
* The second deck of the cp bench (benches/cp.sh): one slow transient from one operating point
* (separate operating points of this deck from scratch take gmin and source stepping, about 6 s
* each at ss 0 C, and some failed; a transient carries the solution from state to state). vctrl is
* forced by the values file's source Vlv (2 ns ramps) at VL, then VM, then VH; at each level codes
* 20, 40 and 63 in turn, each with up alone then dn alone steering (20 ps edges; the values file's
* PWL sources Vc5..Vc0, Vups, Vupbs, Vdns, Vdnbs). Each level settles for dset; a state after a
* code step holds for the level's dcode (dcode0, dcode1, dcode2 at VL, VM, VH), one after a
* steering change for dsteer; the current is the mean over the last 5 ns of the state, read on the
* pump's side alone by Vct (0 V, in series): the vco's input sits on the level source ahead of the
* ammeter, and the filter is left off (its own current would count as the pump's).
* The run stops 1 ns before the end of each state (the values file's "stop when" lines, one a
* state in order) and writes the node voltages there to state_K.txt (wrnodev, K = 0..17 in the
* order level, code, steering): the nodesets from which cp-op.sp finds each state's operating
* point, with and without mismatch, in a few Newton iterations.
* Prints "code C level L iup I idn I mismatch M" for each state (no figures: the bench's figures
* come from cp-op.sp; these lines are its check).
* By hand, in a folder of its own: header.inc (as for cp-track.sp) and values.inc:
* `.param dset=150n dcode0=400n dcode1=400n dcode2=700n dsteer=50n tstop=5410n tmax=1n`, the PWL
* sources that the bench writes and its control block of 18 stops; then
* `ngspice -b benches/decks/cp-dc.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb en ibias iunit bias_ok vdd 0 bias
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Xvi lv ibias vdd 0 vco_in
Vct lv vctrl 0
* drivers: one inverter each (nfin 4, as the pfd's output stage), from the sources *s
Nupp up ups vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupn up ups 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbp upb upbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbn upb upbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnp dn dns vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnn dn dns 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbp dnb dnbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbn dnb dnbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}

* the largest step tmax: 1 ns (benches/cp.sh: the currents as at 500 ps to 1.7e-4, ss 105 C)
.option method=trap
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam dset={dset}
.csparam dsteer={dsteer}
.csparam dcode0={dcode0}
.csparam dcode1={dcode1}
.csparam dcode2={dcode2}

.control
set numdgt=12
tran 10p $&tstop 0 $&tmax
* each stop: the state's node voltages, then on to the next (stop K + 1 is deleted once met)
let k = 0
while k < 18
  set f = state_{$&k}.txt
  wrnodev $f
  let k1 = k + 1
  delete $&k1
  resume
  let k = k + 1
end
rusage time
let tend = time[length(time) - 1]
if tend lt tstop - 1e-12
  echo "bench error: the transient stopped early"
  quit 1
end
let l = 0
while l < 3
  let c = 0
  while c < 3
    let code = 20
    if c = 1
      let code = 40
    end
    if c = 2
      let code = 63
    end
    * the level's start and hold; up alone ends after c + 1 code steps and c steering changes at this level, dn alone one later
    let t0 = 0
    let hold = dcode0
    if l gt 0
      let t0 = dset + 3 * dcode0 + 3 * dsteer
      let hold = dcode1
    end
    if l gt 1
      let t0 = t0 + dset + 3 * dcode1 + 3 * dsteer
      let hold = dcode2
    end
    let tu = t0 + dset + (c + 1) * hold + c * dsteer
    let td = tu + dsteer
    let tu0 = tu - 5e-9
    let td0 = td - 5e-9
    let iu = 1
    let id = 1
    meas tran iu avg i(vct) from=$&tu0 to=$&tu
    meas tran id avg i(vct) from=$&td0 to=$&td
    if iu = 1 or id = 1
      echo "bench error: no current measured at code $&code, level $&l"
      quit 1
    end
    let iup = -iu
    let idn = id
    let icp = (iup + idn) / 2
    let m = abs(iup - idn) / icp * 100
    echo "code $&code level $&l iup $&iup idn $&idn mismatch $&m"
    let c = c + 1
  end
  let l = l + 1
end
.endc
.end
