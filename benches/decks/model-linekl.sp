* model-linekl: the ring's frequency gains from its two lines common to every stage, in lock (df/dv,
* Hz/V): the tails' gate line ibf and the loads' gate line vbp (design review R-16, R-19)
*
* The ring in lock as benches/decks/model-isf.sp has it (tail filter in, bfast low; the band and
* vctrl of values.inc). Four steps, each followed by 0.5 ns of settling, then the transient is
* paused just past three consecutive zero crossings of ph0 - ph4 (either sign first): f = 1 / (t3 -
* t1), one full period.
*   ibf: held at the bias node's voltage plus vdl through 1 ohm (an ideal copy of v(xdut.ibias),
*     against Rtf's megohms), so that only the tails' gates move: vdl at -dl0, then at +dl0.
*     KL line: f at -dl0, f at +dl0, (f+ - f-) / (2 dl0)
*   vbp: the line is the replica's diode node, with no copy to hold it to, so a current -di0, then
*     +di0 is put into it (ibf held at v(ibias), vdl = 0) and the line's mean over the measured
*     period is read. KP line: f-, f+, (f+ - f-) / (vbp+ - vbp-), vbp-, vbp+
* The model's jitter estimate takes them as noise.tail.kl and noise.load.kp: the lines' noise
* voltages (benches/decks/model-fm.sp), frequency modulation through these gains. Used by
* benches/model.sh.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells),
* ring_lock_dut.sp (benches/ring_dut.sp with its subcircuit renamed ring_lock_dut and the vco's
* bfast pin on vss) and values.inc, e.g.
*     .param vfr=0.5086 b3=1 b2=1 b1=0 b0=0
*     .option klu
*     .csparam dl0=2e-3 di0=2e-6 tmax=5e-12
* (the line's step, the injected current, the largest time step), then
* ngspice -b benches/decks/model-linekl.sp.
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
* the line held at v(ibias) + vdl through 1 ohm
Eln nl0 0 xdut.ibias 0 1
Vdl nl0 nl dc 0
Rln nl xdut.xvco.ibf 1
* the current into the loads' gate line
Iinj 0 xdut.xvco.vbp dc 0
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
* The solver comes from values.inc, as in benches/decks/model-isf.sp (KLU first, then ngspice's
* default solver); gmin stepping in ten fixed steps (gminsteps=10) in place of ngspice's dynamic
* gmin stepping, which is slow on this circuit
.option method=trap gminsteps=10
.control
save v(ph0) v(ph4) v(xdut.xvco.vbp)
let fk = vector(4)*0
let vk = vector(4)*0
let sg = vector(2)
let sg[0] = -1
let sg[1] = 1
stop when time > 0.8n
tran 1p 1u 0 $&tmax
delete all
let j = 0
while j < 4
  if j < 2
    let x = sg[j]*dl0
    alter vdl dc = $&x
  else
    let x = sg[j-2]*di0
    alter iinj dc = $&x
  end
  if j = 2
    alter vdl dc = 0
  end
  let tw = time[length(time)-1] + 0.5e-9
  stop when time > $&tw
  resume
  delete all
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
  let fk[j] = 1/(tc - t1)
  meas tran vav avg v(xdut.xvco.vbp) from=$&t1 to=$&tc
  let vk[j] = vav
  let j = j + 1
end
let fm = fk[0]
let fp = fk[1]
let kl = (fp - fm)/(2*dl0)
echo "KL $&fm $&fp $&kl"
let fm = fk[2]
let fp = fk[3]
let vm = vk[2]
let vp = vk[3]
let kp = (fp - fm)/(vp - vm)
echo "KP $&fm $&fp $&kp $&vm $&vp"
echo "DECKEND 4"
.endc
.end
