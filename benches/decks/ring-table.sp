* ring-table: f(vctrl) of the ring loaded as in the loop, a list of bands at a list of vctrl points
*
* The ring (spice/vco.sp) as benches/ring_dut.sp loads it: 8 lane buffers with four sampler loads
* each, 8 divider taps with one clk_load each, bias feeding the ring; the tail-gate filter bypassed
* (bfast = vdd: DC figures). vctrl and the band pins are DC sources through 500 ohm with 20 fF at
* each pin (20 ps edges; the pole keeps the integrator off a bare gate pin), which the control
* loop below alters. One transient: 0.8 ns to start, then band by band in the order bseq, each
* band at every vctrl fraction of vfr (x VDD), in serpentine order (ascending in even steps of
* bseq, descending in odd ones, so that a band step never moves vctrl). After a band step the ring
* settles for tband; after a vctrl step for tvc, then the transient is paused just past three
* consecutive zero crossings of ph0 - ph4 (either sign first), each interpolated:
* f = 1 / (t3 - t1), one full period counted from crossings, never a window of seconds. Over that
* same period: the mean of stage 0's tail node and of the currents of the ring's supply and of the
* eight lane buffers' supply.
* Prints (log) one line a point: RING band vfr f tail i(vring) i(vbuf); then, from the points at
* VL, VM - dv, VM + dv, VH (0.30, 0.45, 0.55, 0.70 VDD, which every list of the benches holds),
* the ring bench's figures as FIG lines and its band map as MAP lines; DECKEND at the end.
* Used by benches/ring.sh (vfr 0.30 0.45 0.55 0.70) and benches/model.sh (the model's table,
* 0.30 0.35 0.45 0.55 0.65 0.70, at the corner's temperature and the other end(s) of 0..105 C).
*
* By hand, in a run folder: header.inc (.include of signoff's corner header: the kit's models,
* .temp, vdd and the corner's rs, cs, cw, and spice/junction.inc; .include of the cells) and
* values.inc, e.g.
*     .csparam tband=0.5e-9 tvc=60e-12 tmax=5e-12
*     .control
*     compose bseq values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
*     compose vfr values 0.30 0.45 0.55 0.70
*     .endc
* then: ngspice -b benches/decks/ring-table.sp (data in the log). tmax is the largest time step
* (5 ps: f reads 0.12 % low against 1 ps, the same at every point).
.include header.inc
.include values.inc
.include ../ring_dut.sp
.csparam vdd0={vdd}
* supplies: the ring alone, the eight lane buffers, the rest (taps, loads, bias)
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vvc vcs 0 dc {0.3*vdd}
Rvc vcs vctrl 500
Cvc vctrl 0 {20f*cs}
Vb3 b3s 0 dc 0
Vb2 b2s 0 dc 0
Vb1 b1s 0 dc 0
Vb0 b0s 0 dc 0
Rb3 b3s band3 500
Rb2 b2s band2 500
Rb1 b1s band1 500
Rb0 b0s band0 500
Cb3 band3 0 {20f*cs}
Cb2 band2 0 {20f*cs}
Cb1 band1 0 {20f*cs}
Cb0 band0 0 {20f*cs}
Xdut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd 0 ring_dut
* start: the two sides of stage 0 apart (the ring also starts alone, from noise; this saves time)
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
* KLU: the same f to the last digit as the default solver, about 25 % less CPU;
* gmin stepping in ten fixed steps (gminsteps=10) in place of ngspice's dynamic gmin stepping, which
* is slow on this circuit: the same operating points
.option method=trap klu gminsteps=10
.control
save v(ph0) v(ph4) v(xdut.xvco.t0) i(vring) i(vbuf)
stop when time > 0.8n
tran 1p 1u 0 $&tmax
delete all
let nb = length(bseq)
let nv = length(vfr)
let fres = vector(nb*nv)*0
let bres = vector(nb*nv)*0
let vres = vector(nb*nv)*0
let tres = vector(nb*nv)*0
let rres = vector(nb*nv)*0
let qres = vector(nb*nv)*0
let ib = 0
let ip = 0
while ib < nb
  let b = bseq[ib]
  let b3 = floor(b/8)
  let b2 = floor((b - 8*b3)/4)
  let b1 = floor((b - 8*b3 - 4*b2)/2)
  let b0 = b - 8*b3 - 4*b2 - 2*b1
  let x = b3*vdd0
  alter vb3 dc = $&x
  let x = b2*vdd0
  alter vb2 dc = $&x
  let x = b1*vdd0
  alter vb1 dc = $&x
  let x = b0*vdd0
  alter vb0 dc = $&x
  if ib > 0
    let tw = time[length(time)-1] + tband
    stop when time > $&tw
    resume
    delete all
  end
  let j = 0
  while j < nv
    let jj = j
    if ib % 2
      let jj = nv - 1 - j
    end
    let x = vfr[jj]*vdd0
    alter vvc dc = $&x
    let tw = time[length(time)-1] + tvc
    stop when time > $&tw
    resume
    delete all
    * three zero crossings of ph0 - ph4 (either sign first): stop just past each, interpolate it
    let k = 0
    while k < 3
      let n = length(time)
      if v(ph0)[n-1] > v(ph4)[n-1]
        stop when v(ph0) < v(ph4)
      else
        stop when v(ph0) > v(ph4)
      end
      resume
      delete all
      let n = length(time)
      let da = v(ph0)[n-2] - v(ph4)[n-2]
      let db = v(ph0)[n-1] - v(ph4)[n-1]
      let tc = time[n-2] - da*(time[n-1] - time[n-2])/(db - da)
      if k = 0
        let t1 = tc
      end
      let k = k + 1
    end
    * means over the measured period (a failed measure keeps its old value: each is reset first)
    let mt = -1e30
    let mr = -1e30
    let mq = -1e30
    meas tran mt avg v(xdut.xvco.t0) from=$&t1 to=$&tc
    meas tran mr avg i(vring) from=$&t1 to=$&tc
    meas tran mq avg i(vbuf) from=$&t1 to=$&tc
    if mt < -1e29 or mr < -1e29 or mq < -1e29
      echo "bench error: no mean over the period at band $&b, point $&jj"
      quit 1
    end
    let fres[ip] = 1/(tc - t1)
    let bres[ip] = b
    let vres[ip] = vfr[jj]
    let tres[ip] = mt
    let rres[ip] = mr
    let qres[ip] = mq
    let ip = ip + 1
    let j = j + 1
  end
  let ib = ib + 1
end
let tend = time[length(time)-1]
let i = 0
while i < ip
  let b = bres[i]
  let v = vres[i]
  let f = fres[i]
  let mt = tres[i]
  let mr = rres[i]
  let mq = qres[i]
  echo "RING $&b $&v $&f $&mt $&mr $&mq"
  let i = i + 1
end
* ---- the ring bench's figures (definitions: ring.*), from the points at VL, VM -+ dv, VH of
* every band (16 bands in bseq): fl, fa, fb, fh; fm = (fa + fb)/2 (the map is smooth at VM: the
* mean is off f(VM) by about 0.1 %), kv = (fb - fa)/(2 dv); powers at VM: the mean of the two
* points' supply currents x VDD (phbuf: one of the eight lane buffers)
let fl = vector(16)*0
let fa = vector(16)*0
let fb = vector(16)*0
let fh = vector(16)*0
let pr = vector(16)*0
let pq = vector(16)*0
let tailmin = 1e30
let nfound = 0
let i = 0
while i < ip
  let b = bres[i]
  let v = vres[i]
  let hit = 0
  if abs(v - 0.30) < 1e-6
    let fl[b] = fres[i]
    let hit = 1
  end
  if abs(v - 0.45) < 1e-6
    let fa[b] = fres[i]
    let pr[b] = pr[b] - 0.5*rres[i]*vdd0
    let pq[b] = pq[b] - 0.5*qres[i]*vdd0/8
    let hit = 1
  end
  if abs(v - 0.55) < 1e-6
    let fb[b] = fres[i]
    let pr[b] = pr[b] - 0.5*rres[i]*vdd0
    let pq[b] = pq[b] - 0.5*qres[i]*vdd0/8
    let hit = 1
  end
  if abs(v - 0.70) < 1e-6
    let fh[b] = fres[i]
    let hit = 1
  end
  if hit
    let nfound = nfound + 1
    if tres[i] < tailmin
      let tailmin = tres[i]
    end
  end
  let i = i + 1
end
if nfound = 64
  let dvv = 0.1*vdd0
  let fm = 0.5*(fa + fb)
  let kv = (fb - fa)/dvv
  let fminm = vecmin(fl)/1e9
  let fmaxm = vecmax(fh)/1e9
  * overlap: each band with the band next above it in f(VM)
  let ovmin = 1e9
  let i = 0
  while i < 16
    let jn = -1
    let fn = 1e30
    let j = 0
    while j < 16
      if fm[j] > fm[i]
        if fm[j] < fn
          let fn = fm[j]
          let jn = j
        end
      end
      let j = j + 1
    end
    if jn >= 0
      let lo = fl[i]
      if fl[jn] > lo
        let lo = fl[jn]
      end
      let hi = fh[i]
      if fh[jn] < hi
        let hi = fh[jn]
      end
      let sp = fh[i] - fl[i]
      if fh[jn] - fl[jn] < sp
        let sp = fh[jn] - fl[jn]
      end
      let ov = 100*(hi - lo)/sp
      if ov < ovmin
        let ovmin = ov
      end
    end
    let i = i + 1
  end
  * the band nearest 4.75 GHz at VM
  let bn = 0
  let dn = 1e30
  let i = 0
  while i < 16
    let d = abs(fm[i] - 4.75e9)
    if d < dn
      let dn = d
      let bn = i
    end
    let i = i + 1
  end
  echo "FIG fmin_ghz = $&fminm"
  echo "FIG fmax_ghz = $&fmaxm"
  echo "FIG overlap_min_pct = $&ovmin"
  * tuning and band step (design review R-3, R-14)
  let tunes = 100*(fh - fl)/(2*fm)
  let tunemin = vecmin(tunes)
  let stepmax = -1e9
  let i = 0
  while i < 15
    let st = 100*(fm[i+1]/fm[i] - 1)
    if st > stepmax
      let stepmax = st
    end
    let i = i + 1
  end
  let fvm8 = fm[8]/1e9
  echo "FIG tune_min_pct = $&tunemin"
  echo "FIG step_max_pct = $&stepmax"
  echo "FIG fvm_b8_ghz = $&fvm8"
  * the band map's ends at VM (design review R-21): band 15 must reach 4.75 GHz and band 0 come
  * down to 3.5 GHz at every corner and temperature; signoff takes the least of the first and the
  * greatest of the second over the temperatures of a corner
  let fvm15 = fm[15]/1e9
  let fvm0 = fm[0]/1e9
  echo "FIG fvm_b15_min_ghz = $&fvm15"
  echo "FIG fvm_b0_max_ghz = $&fvm0"
  echo "FIG tail_min_v = $&tailmin"
  let k0 = kv[0]/1e9
  echo "FIG kvco_b0_ghz_per_v = $&k0"
  let k1 = kv[1]/1e9
  echo "FIG kvco_b1_ghz_per_v = $&k1"
  let k2 = kv[2]/1e9
  echo "FIG kvco_b2_ghz_per_v = $&k2"
  let k3 = kv[3]/1e9
  echo "FIG kvco_b3_ghz_per_v = $&k3"
  let k4 = kv[4]/1e9
  echo "FIG kvco_b4_ghz_per_v = $&k4"
  let k5 = kv[5]/1e9
  echo "FIG kvco_b5_ghz_per_v = $&k5"
  let k6 = kv[6]/1e9
  echo "FIG kvco_b6_ghz_per_v = $&k6"
  let k7 = kv[7]/1e9
  echo "FIG kvco_b7_ghz_per_v = $&k7"
  let k8 = kv[8]/1e9
  echo "FIG kvco_b8_ghz_per_v = $&k8"
  let k9 = kv[9]/1e9
  echo "FIG kvco_b9_ghz_per_v = $&k9"
  let k10 = kv[10]/1e9
  echo "FIG kvco_b10_ghz_per_v = $&k10"
  let k11 = kv[11]/1e9
  echo "FIG kvco_b11_ghz_per_v = $&k11"
  let k12 = kv[12]/1e9
  echo "FIG kvco_b12_ghz_per_v = $&k12"
  let k13 = kv[13]/1e9
  echo "FIG kvco_b13_ghz_per_v = $&k13"
  let k14 = kv[14]/1e9
  echo "FIG kvco_b14_ghz_per_v = $&k14"
  let k15 = kv[15]/1e9
  echo "FIG kvco_b15_ghz_per_v = $&k15"
  let prn = pr[bn]*1e3
  let pqn = pq[bn]*1e6
  let fbn = fm[bn]/1e9
  let kbn = kv[bn]/1e9
  echo "FIG ring_power_mw = $&prn"
  echo "FIG phbuf_power_uw = $&pqn"
  echo "FIG band475 = $&bn"
  echo "FIG f475_ghz = $&fbn"
  echo "FIG kvco475_ghz_per_v = $&kbn"
  * the band map, for the datasheet's table and plot (not figures)
  let i = 0
  while i < 16
    let a1 = fl[i]/1e9
    let a2 = fa[i]/1e9
    let a3 = fm[i]/1e9
    let a4 = fb[i]/1e9
    let a5 = fh[i]/1e9
    echo "MAP $&i $&a1 $&a2 $&a3 $&a4 $&a5"
    let i = i + 1
  end
end
echo "DECKEND $&tend"
.endc
.end
