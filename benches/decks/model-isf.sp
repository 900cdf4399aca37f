* model-isf: the ring's impulse sensitivity in lock, from charge kicks into ph0 (an estimate)
*
* The ring as benches/ring_dut.sp loads it, with its tail filter in (bfast low), as in lock, at the
* band and vctrl of values.inc (the band nearest 4.75 GHz at VM, at the vctrl for 4.75 GHz). The
* period from six cycles of ph0 - ph4 (ISFT line), then nk0 kicks into ph0, kick k at phase
* (k + 1/2)/nk0 of a cycle after a rising crossing eb of ph0 - ph4: a current of dq0 / 4 ps for about
* 4 ps (its charge taken from the actual pulse); the rising crossing ea three periods after eb gives
* h(tau) = -2 pi ((ea - eb) - 3 T) / T / q. The transient is paused (stop) at each crossing and at
* each end of a kick, so every time comes from the run itself. One ISF line a kick: k, tau, h and
* the eight phases at the start of the kick (the cycle's bias points for benches/decks/model-psd.sp).
* Used by benches/model.sh (the jitter budget's method).
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells),
* ring_lock_dut.sp (benches/ring_dut.sp with its subcircuit renamed ring_lock_dut and the vco's bfast
* pin on vss: the tail filter in, as in lock) and values.inc, e.g.
*     .param vfr=0.5086 b3=1 b2=1 b1=0 b0=0
*     .option klu
*     .csparam nk0=12 dq0=2e-15 tmax=5e-12
* (kicks, charge of a kick: about 4 % of a phase node's swing charge, largest time step), then
* ngspice -b benches/decks/model-isf.sp.
.include header.inc
.include values.inc
.include ring_lock_dut.sp
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vvc vcs 0 {vfr*vdd}
Rvc vcs vctrl 500
Cvc vctrl 0 {20f*cs}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Xdut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd 0 ring_lock_dut
* The solver comes from values.inc: `.option klu` first (the ring table's solver: the same f, about
* 25 % less CPU), ngspice's default solver where KLU's operating point fails (ff, 0 C: NaN);
* gmin stepping in ten fixed steps (gminsteps=10) in place of ngspice's dynamic gmin stepping, which
* is slow on this circuit: the same operating points
.option method=trap gminsteps=10
Ikick 0 ph0 dc 0
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
stop when time > 0.8n
tran 1p 1u 0 $&tmax
delete all
let nk = nk0
let dq = dq0
let ia = dq/4e-12
* rising crossings of ph0 - ph4: wait for ph0 < ph4, then stop just past ph0 > ph4 and interpolate
let nr = 0
let tr = vector(7)*0
while nr < 7
  stop when v(ph0) < v(ph4)
  resume
  delete all
  stop when v(ph0) > v(ph4)
  resume
  delete all
  let n = length(time)
  let da = v(ph0)[n-2] - v(ph4)[n-2]
  let db = v(ph0)[n-1] - v(ph4)[n-1]
  let tr[nr] = time[n-2] - da*(time[n-1] - time[n-2])/(db - da)
  let nr = nr + 1
end
let tp = (tr[6] - tr[0])/6
let eb = tr[6]
echo "ISFT $&tp"
let kk = 0
while kk < nk
  let tk = eb + (kk + 0.5)/nk*tp
  stop when time > $&tk
  resume
  delete all
  let n = length(time)
  let ts = time[n-1]
  let v0 = v(ph0)[n-1]
  let v1 = v(ph1)[n-1]
  let v2 = v(ph2)[n-1]
  let v3 = v(ph3)[n-1]
  let v4 = v(ph4)[n-1]
  let v5 = v(ph5)[n-1]
  let v6 = v(ph6)[n-1]
  let v7 = v(ph7)[n-1]
  alter ikick dc = $&ia
  let te = ts + 4e-12
  stop when time > $&te
  resume
  delete all
  alter ikick dc = 0
  let te = time[length(time)-1]
  let q = ia*(te - ts)
  let nr = 0
  while nr < 3
    stop when v(ph0) < v(ph4)
    resume
    delete all
    stop when v(ph0) > v(ph4)
    resume
    delete all
    let nr = nr + 1
  end
  let n = length(time)
  let da = v(ph0)[n-2] - v(ph4)[n-2]
  let db = v(ph0)[n-1] - v(ph4)[n-1]
  let ea = time[n-2] - da*(time[n-1] - time[n-2])/(db - da)
  let tau = (ts - eb)/tp
  let h = -2*pi*((ea - eb) - 3*tp)/tp/q
  echo "ISF $&kk $&tau $&h $&v0 $&v1 $&v2 $&v3 $&v4 $&v5 $&v6 $&v7"
  let eb = ea
  let kk = kk + 1
end
echo "DECKEND 1"
.endc
.end
