* model-pfd: the pfd's reset pulse at zero error and the least phase error that sets wide, integer and fractional
*
* The pfd (spice/pfd.sp) with both inputs through refbuf from 500 ohm, 20 ps sources (20 fF of
* wiring at each pin: without it ngspice's step control stalls on the bare gate node at steps over
* 5 ps), loaded by the pump's steering-switch gates. A 2 ns reference period (the detector's timing
* inside a cycle is what is measured: its reset and its wide latch, cleared and set within 0.3 ns
* of the edges, are the same as at 4 ns; half the run time). Cycles 0..3 at zero error (the reset
* pulse, up and dn 50 % widths, read in cycle 3: RESET line), then +2..+40 ps of error (fb late),
* two cycles at zero, then -2..-40 ps; fb rises at 1 ns + 2 ns k + e_k. wide of cycle k is read
* 0.5 ns after its falling reference edge (2 ns + 2 ns k), where it is latched: one WIDE line a cycle
* (error in ps, wide, half VDD). The bench takes pfd.reset (mean of the two widths) and
* pfd.wide_window (the least error on the 2 ps grid that sets wide, the smaller of the two signs).
* Then a second run with frac_en high and fb at 1 ns + 2 ns k + e_k, cycles 2..27 at +56..+106 ps
* and 29..54 at -56..-106 ps (FRACWIDE lines): pfd.wide_window_frac. Used by benches/model.sh.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc with the largest time step, e.g.
*     .csparam tmax=1e-11
* (10 ps; the bench runs a stalled run again at 4 and 2 ps), then ngspice -b benches/decks/model-pfd.sp.
.include header.inc
.include values.inc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* integer mode first; the control section sets frac_en high for the second run
Vfrac frac_en 0 0
Vr rs 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
* fb: 20 ps edges at 1 ns + 2 ns k + e_k, e_k as the vector errs of the control section
Vf fs 0 pwl(0 0
+ 1000p 0 1020p {vdd} 2000p {vdd} 2020p 0 3000p 0 3020p {vdd} 4000p {vdd} 4020p 0
+ 5000p 0 5020p {vdd} 6000p {vdd} 6020p 0 7000p 0 7020p {vdd} 8000p {vdd} 8020p 0
+ 9002p 0 9022p {vdd} 10002p {vdd} 10022p 0 11004p 0 11024p {vdd} 12004p {vdd} 12024p 0
+ 13006p 0 13026p {vdd} 14006p {vdd} 14026p 0 15008p 0 15028p {vdd} 16008p {vdd} 16028p 0
+ 17010p 0 17030p {vdd} 18010p {vdd} 18030p 0 19012p 0 19032p {vdd} 20012p {vdd} 20032p 0
+ 21014p 0 21034p {vdd} 22014p {vdd} 22034p 0 23016p 0 23036p {vdd} 24016p {vdd} 24036p 0
+ 25018p 0 25038p {vdd} 26018p {vdd} 26038p 0 27020p 0 27040p {vdd} 28020p {vdd} 28040p 0
+ 29022p 0 29042p {vdd} 30022p {vdd} 30042p 0 31024p 0 31044p {vdd} 32024p {vdd} 32044p 0
+ 33026p 0 33046p {vdd} 34026p {vdd} 34046p 0 35028p 0 35048p {vdd} 36028p {vdd} 36048p 0
+ 37030p 0 37050p {vdd} 38030p {vdd} 38050p 0 39032p 0 39052p {vdd} 40032p {vdd} 40052p 0
+ 41034p 0 41054p {vdd} 42034p {vdd} 42054p 0 43036p 0 43056p {vdd} 44036p {vdd} 44056p 0
+ 45038p 0 45058p {vdd} 46038p {vdd} 46058p 0 47040p 0 47060p {vdd} 48040p {vdd} 48060p 0
+ 49000p 0 49020p {vdd} 50000p {vdd} 50020p 0 51000p 0 51020p {vdd} 52000p {vdd} 52020p 0
+ 52998p 0 53018p {vdd} 53998p {vdd} 54018p 0 54996p 0 55016p {vdd} 55996p {vdd} 56016p 0
+ 56994p 0 57014p {vdd} 57994p {vdd} 58014p 0 58992p 0 59012p {vdd} 59992p {vdd} 60012p 0
+ 60990p 0 61010p {vdd} 61990p {vdd} 62010p 0 62988p 0 63008p {vdd} 63988p {vdd} 64008p 0
+ 64986p 0 65006p {vdd} 65986p {vdd} 66006p 0 66984p 0 67004p {vdd} 67984p {vdd} 68004p 0
+ 68982p 0 69002p {vdd} 69982p {vdd} 70002p 0 70980p 0 71000p {vdd} 71980p {vdd} 72000p 0
+ 72978p 0 72998p {vdd} 73978p {vdd} 73998p 0 74976p 0 74996p {vdd} 75976p {vdd} 75996p 0
+ 76974p 0 76994p {vdd} 77974p {vdd} 77994p 0 78972p 0 78992p {vdd} 79972p {vdd} 79992p 0
+ 80970p 0 80990p {vdd} 81970p {vdd} 81990p 0 82968p 0 82988p {vdd} 83968p {vdd} 83988p 0
+ 84966p 0 84986p {vdd} 85966p {vdd} 85986p 0 86964p 0 86984p {vdd} 87964p {vdd} 87984p 0
+ 88962p 0 88982p {vdd} 89962p {vdd} 89982p 0 90960p 0 90980p {vdd} 91960p {vdd} 91980p 0)
Rr rs rin 500
Rf fs fin 500
Crin rin 0 {20f*cs}
Cfin fin 0 {20f*cs}
Xrb rin ref vdd 0 refbuf
Xfb fin fb vdd 0 refbuf
Xp ref fb en frac_en up upb dn dnb wide vdd 0 pfd
* loads: the pump's steering-switch gates
Nlu vc up vc vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nlub vc upb vc vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nld vc dn vc 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nldb vc dnb vc 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Vvc vc 0 {0.5*vdd}
.option method=trap
.csparam vsupply={vdd}
.control
* the error of each cycle (ps): cycles 0..3 zero, 4..23 +2..+40, 24..25 zero, 26..45 -2..-40
let errs = vector(46)*0
let k = 4
while k < 24
  let errs[k] = 2*(k - 3)
  let errs[k + 22] = -2*(k - 3)
  let k = k + 1
end
* the fractional run's errors (ps) and fb's corners: 20 ps edges at 1 ns + 2 ns k + e_k, 1 ns high
let nfrac = 55
let ferrs = vector(nfrac)*0
let k = 2
while k < 28
  let ferrs[k] = 56 + 2*(k - 2)
  let ferrs[k + 27] = -56 - 2*(k - 2)
  let k = k + 1
end
let fbpwl = vector(2 + 8*nfrac)*0
let k = 0
while k < nfrac
  let trise = 1e-9 + 2e-9*k + ferrs[k]*1e-12
  let j = 2 + 8*k
  let fbpwl[j] = trise
  let fbpwl[j + 2] = trise + 20e-12
  let fbpwl[j + 3] = vsupply
  let fbpwl[j + 4] = trise + 1e-9
  let fbpwl[j + 5] = vsupply
  let fbpwl[j + 6] = trise + 1.02e-9
  let k = k + 1
end
let tfrac = 2e-9*nfrac + 1e-9
tran 1p 93n 0 $&tmax
let tend = time[length(time) - 1]
if tend lt 93e-9 - 1e-12
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran wup trig v(up) val=$&half rise=1 td=6.5n targ v(up) val=$&half fall=1 td=6.5n
meas tran wdn trig v(dn) val=$&half rise=1 td=6.5n targ v(dn) val=$&half fall=1 td=6.5n
echo "RESET $&wup $&wdn"
* wide of cycle k, latched at its falling reference edge (2 ns + 2 ns k), read 0.5 ns later (a
* failed measure keeps its old value: each is reset first)
let k = 4
while k < length(errs)
  let tk = (2*k + 2.5)*1e-9
  let wv = -1e30
  meas tran wv find v(wide) at=$&tk
  if wv < -1e29
    echo "bench error: no wide at cycle $&k"
    quit 1
  end
  let e = errs[k]
  echo "WIDE $&e $&wv $&half"
  let k = k + 1
end
* fractional run
alter @vf[pwl] = fbpwl
alter @vfrac[dc] = vsupply
tran 1p $&tfrac 0 $&tmax
let tend = time[length(time) - 1]
if tend lt tfrac - 1e-12
  echo "bench error: the fractional transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[length(time) - 1]
let k = 2
while k < nfrac
  if ferrs[k] ne 0
    let tk = (2*k + 2.5)*1e-9
    let wv = -1e30
    meas tran wv find v(wide) at=$&tk
    if wv < -1e29
      echo "bench error: no wide at fractional cycle $&k"
      quit 1
    end
    let e = ferrs[k]
    echo "FRACWIDE $&e $&wv $&half"
  end
  let k = k + 1
end
echo "DECKEND 1"
.endc
.end
