* pfd: reset pulses at 0 ps error, wide at 0 and +-40 ps, en low against a 1 ns error
*
* The deck of the pfd bench (benches/pfd.sh). ref: a 250 MHz source (20 ps edges) through 500 ohm
* and refbuf; fb: the same kind of source through 500 ohm and a second refbuf (an equal gate),
* shifted by the phase error err. up, upb, dn, dnb are loaded by gates equal to the cp's steering
* switches (spice/cp.sp: PMOS nfin 12 on up and upb, NMOS nfin 8 on dn and dnb). Four cases in one
* run (alterparam and reset): err 0, +40 ps, -40 ps, and 1 ns with en low; three reference cycles a
* case (edges at 1, 5, 9 ns), largest step tmax; figures from the third cycle, printed as
* "figure NAME = VALUE": reset_min_ps, reset_max_ps (the narrower and the wider of up and dn at
* 0 ps, 50 % crossings), wide_zero, wide_pos40, wide_neg40 (wide read at 12 ns), en_off (up and dn
* below 10 % of VDD with en low), up_leads (up wider with ref ahead).
* By hand, in a folder of its own: header.inc (the corner's header and the cells) and values.inc,
* for example
*     .param tstop=13n tmax=2p
* then `ngspice -b benches/decks/pfd-cases.sp`.
.include header.inc
.include values.inc

.param err=0 enl=1
Vdd vdd 0 {vdd}
Ven en 0 {enl*vdd}
Vr rs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vf fs 0 pulse(0 {vdd} {1n+err} 20p 20p 1.98n 4n)
Rr rs rin 500
Rf fs fin 500
Xrb rin ref vdd 0 refbuf
Xfb fin fb vdd 0 refbuf
* integer mode: frac_en low
Xp ref fb en 0 up upb dn dnb wide vdd 0 pfd
* loads: the cp's steering-switch gates
Nlu vc up vc vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}
Nlub vc upb vc vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}
Nld vc dn vc 0 nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Nldb vc dnb vc 0 nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Vvc vc 0 {0.5*vdd}
.option method=trap
.csparam tstop={tstop}
.csparam tmax={tmax}

.control
let half = 0
let lo = 0
foreach case 0 40p -40p 1n
  if $case eq 1n
    alterparam enl=0
  end
  alterparam err=$case
  reset
  tran 1p $&tstop 0 $&tmax
  let tend = time[length(time) - 1]
  if tend lt tstop - 1e-12
    echo "bench error: the transient of case $case stopped early"
    quit 1
  end
  let half = 0.5 * v(vdd)[length(time) - 1]
  let lo = 0.1 * v(vdd)[length(time) - 1]
  meas tran wide_v find v(wide) at=12n
  if $case eq 0
    meas tran wup trig v(up) val=$&half rise=1 td=8.5n targ v(up) val=$&half fall=1 td=8.5n
    meas tran wdn trig v(dn) val=$&half rise=1 td=8.5n targ v(dn) val=$&half fall=1 td=8.5n
    let rmin = wup * 1e12
    let rmax = wdn * 1e12
    if wdn lt wup
      let rmin = wdn * 1e12
      let rmax = wup * 1e12
    end
    echo "figure reset_min_ps = $&rmin"
    echo "figure reset_max_ps = $&rmax"
    let wz = wide_v gt half
    echo "figure wide_zero = $&wz"
  end
  if $case eq 40p
    meas tran wup4 trig v(up) val=$&half rise=1 td=8.5n targ v(up) val=$&half fall=1 td=8.5n
    meas tran wdn4 trig v(dn) val=$&half rise=1 td=8.5n targ v(dn) val=$&half fall=1 td=8.5n
    let wp = wide_v gt half
    echo "figure wide_pos40 = $&wp"
    let ul = wup4 gt wdn4
    echo "figure up_leads = $&ul"
  end
  if $case eq -40p
    let wn = wide_v gt half
    echo "figure wide_neg40 = $&wn"
  end
  if $case eq 1n
    meas tran upmax max v(up) from=2n to=13n
    meas tran dnmax max v(dn) from=2n to=13n
    let eo = (upmax lt lo) and (dnmax lt lo)
    echo "figure en_off = $&eo"
  end
end
.endc
.end
