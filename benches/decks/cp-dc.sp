* cp currents: vctrl forced at VL, VM, VH, codes 20, 40, 63, up alone then dn alone (quasi-static)
*
* The second deck of the cp bench (benches/cp.sh): one slow transient from one operating point
* (separate operating points of this deck failed at ss 0 C for some states even from scratch; a
* transient carries the solution from state to state). vctrl is forced by the values file's source
* Vlv (2 ns ramps) at VL, then VM, then VH; at each level codes 20, 40 and 63 in turn, each with up
* alone then dn alone steering (20 ps edges; the values file's PWL sources Vc5..Vc0, Vups, Vupbs,
* Vdns, Vdnbs). Each level settles for dset; a state after a code step holds for dcode, one after a
* steering change for dsteer; the current is the mean over the last 5 ns of the state, read on the
* pump's side alone by Vct (0 V, in series): the vco's input sits on the level source ahead of the
* ammeter, and the filter is left off (its own current would count as the pump's).
* After the three levels, the clamps' trip levels (design review R-22): vctrl ramps slowly from
* 0.66 to 0.78 VDD (tramp), back to 0.70 VDD as slowly, then from 0.34 down to 0.22 VDD, and the trip is vctrl where the clamp's
* switch drive (xcp.hon rising, xcp.lonb falling) crosses VDD/2; a level not crossed inside the ramp
* ends the run with an error.
* Prints "figure NAME = VALUE": icp_ua_code40 ((Iup + Idn) / 2 at VM, code 40), updn_mismatch_pct
* (abs(Iup - Idn) / icp x 100 at VM, code 40), updn_mismatch_window_pct (the same, greatest over
* VL, VM, VH and codes 20, 40, 63), clamp_trip_low_mv and clamp_trip_high_mv (vctrl at the trips),
* and "code C level L iup I idn I mismatch M" for each state.
* The same deck runs the bench's 20 mismatch seeds: mismatch.inc holds the seed's delvtrand draws
* as alter lines in a .control block, run before the transient ("* no mismatch" for the nominal run).
* By hand, in a folder of its own: header.inc (as for cp-track.sp), mismatch.inc and values.inc:
* `.param dset=150n dcode=120n dsteer=50n dlev=660n tramp=400n tclamp=1980n tstop=3390n tmax=500p`
* and the PWL sources that the bench writes; then `ngspice -b benches/decks/cp-dc.sp`.
.include header.inc
.include values.inc
.include mismatch.inc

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

* the largest step tmax: 500 ps for the nominal run (the same figures as at 200 ps to 1e-4 %), 1 ns
* for the seeds (benches/cp.sh)
.option method=trap
.csparam tmax={tmax}
.csparam tramp={tramp}
.csparam tclamp={tclamp}
.csparam tstop={tstop}
.csparam dset={dset}
.csparam dcode={dcode}
.csparam dsteer={dsteer}
.csparam dlev={dlev}

.control
set numdgt=12
tran 10p $&tstop 0 $&tmax
rusage time
let tend = time[length(time) - 1]
if tend lt tstop - 1e-12
  echo "bench error: the transient stopped early"
  quit 1
end
let mm = 0
let m40 = 0
let icp40 = 0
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
    * up alone ends after c + 1 code steps and c steering changes at this level, dn alone one later
    let tu = l * dlev + dset + (c + 1) * dcode + c * dsteer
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
    if m gt mm
      let mm = m
    end
    echo "code $&code level $&l iup $&iup idn $&idn mismatch $&m"
    if c = 1 and l = 1
      let icp40 = icp
      let m40 = m
    end
    let c = c + 1
  end
  let l = l + 1
end
* the clamps' trips: the ramp up starts 50 ns after tclamp, the ramp down tramp + 150 ns after its end (vctrl comes back to 0.70 VDD in tramp, to 0.34 VDD in 50 ns)
let half = 0.5 * v(vdd)[length(time) - 1]
let th0 = tclamp + 50e-9
let th1 = th0 + tramp
let tl0 = th1 + tramp + 150e-9
let tl1 = tl0 + tramp
let hstart = 1
let lstart = 0
meas tran hstart find v(xcp.hon) at=$&th0
meas tran lstart find v(xcp.lonb) at=$&tl0
if hstart gt half or lstart lt half
  echo "bench error: a clamp is on at the start of its ramp"
  quit 1
end
let vth = -1
let vtl = -1
meas tran vth find v(lv) when v(xcp.hon)=$&half rise=1 from=$&th0 to=$&th1
meas tran vtl find v(lv) when v(xcp.lonb)=$&half fall=1 from=$&tl0 to=$&tl1
if vth lt 0 or vtl lt 0
  echo "bench error: a clamp did not trip inside its ramp"
  quit 1
end
let vthmv = vth * 1e3
let vtlmv = vtl * 1e3
let icpua = icp40 * 1e6
echo "figure icp_ua_code40 = $&icpua"
echo "figure updn_mismatch_pct = $&m40"
echo "figure updn_mismatch_window_pct = $&mm"
echo "figure clamp_trip_low_mv = $&vtlmv"
echo "figure clamp_trip_high_mv = $&vthmv"
.endc
.end
