* cp tracking: vctrl preset to VL, VM, VH and released, codes 20..63, one steering event a code
*
* The first deck of the cp bench (benches/cp.sh). The pump with its bias, loaded as in the loop
* (design review R-10): vctrl carries the lpf cell (its presets set each level, then it is released)
* and the vco's vctrl input vco_in, and bias's ibias feeds the vco's bias diode. up, upb, dn, dnb
* come through one inverter each (as the pfd's output stage) from the values file's PWL sources.
* For each level j (VL, VM, VH; tlev long) the preset is on for tpre, released, and tgap later the
* pump steers once every tcyc cycle while the code steps through ncode codes, one a cycle: each
* cycle's event (at j tlev + tpre + tgap + i tcyc + 1 ns) drives up for 150 ps and dn for 150 ps,
* 50 ps apart (one first, the other first in the next cycle), so up alone, both, the other alone
* and none occur at every code; the code steps 2 ns after each event.
* Prints "figure track_err_mv = VALUE": the greatest abs(v(dump) - v(vctrl)) from 0.1 ns before
* each event to 1.9 ns after it, over every code at VL, VM and VH.
* By hand, in a folder of its own: header.inc (the corner's header, the cells, and vco_in: the vco
* cell's devices Mdb Mv Rdeg Mpa Mpb Mnb Cvs Cva Cvb Cw_vctrl as `.subckt vco_in vctrl ibias vdd
* vss`) and values.inc: `.param tpre=20n tgap=20n tcyc=4n ncode=44 tlev=216n tstop=648n` and
* the PWL sources Vups, Vupbs, Vdns, Vdnbs (steering, inverted), Vc5..Vc0 (code bits) and Vp1s,
* Vp0s (presets, inverted) that the bench writes; then `ngspice -b benches/decks/cp-track.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb en ibias iunit bias_ok vdd 0 bias
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Xvi vctrl ibias vdd 0 vco_in
* drivers: one inverter each (nfin 4, as the pfd's output stage), from the sources *s
Nupp up ups vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupn up ups 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbp upb upbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbn upb upbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnp dn dns vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnn dn dns 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbp dnb dnbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbn dnb dnbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
* the loop filter: pre through inverters (as in the lpf bench), each level's preset, then released
Np1p pre1 p1s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np1n pre1 p1s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0p pre0 p0s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0n pre0 p0s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Xlpf vctrl pre1 pre0 vdd 0 lpf
.nodeset v(vctrl)={0.3*vdd}

* time steps (design review R-12): the largest step is 500 ps (against 200 ps, whose figures were
* those at 50 and 100 ps to 0.001 mV: 6.8980 / 6.8987 mV at tt 105 C, 5.9385 / 5.9373 at tt 0 C,
* 9.9528 / 9.9540 at ff 105 C; 12 % less CPU); the sources' edges (PWL corners) set their own
.option method=trap
.csparam tstop={tstop}
.csparam tpre={tpre}
.csparam tgap={tgap}
.csparam tcyc={tcyc}
.csparam tlev={tlev}
.csparam ncode={ncode}

.control
set numdgt=12
tran 2p $&tstop 0 500p
rusage time
let tend = time[length(time) - 1]
if tend lt tstop - 1e-12
  echo "bench error: the transient stopped early"
  quit 1
end
let err = abs(v(xcp.dump) - v(vctrl))
let worst = 0
let j = 0
while j < 3
  let i = 0
  while i < ncode
    let e = j * tlev + tpre + tgap + i * tcyc + 1e-9
    let ta = e - 100e-12
    let tb = e + 1900e-12
    let ek = -1
    meas tran ek max err from=$&ta to=$&tb
    if ek lt 0
      echo "bench error: no tracking error measured at level $&j, code step $&i"
      quit 1
    end
    if ek gt worst
      let worst = ek
    end
    let i = i + 1
  end
  let wmv = worst * 1e3
  echo "level $&j worst so far $&wmv"
  let j = j + 1
end
let track = worst * 1e3
echo "figure track_err_mv = $&track"
.endc
.end
