* model-tailkl: the ring's frequency gain from the tails' gate line ibf, in lock (df/dv, Hz/V)
*
* The ring in lock as benches/decks/model-isf.sp has it (tail filter in, bfast low; the band and
* vctrl of values.inc). The line ibf is held at the bias node's voltage plus vdl through 1 ohm (an
* ideal copy of v(xdut.ibias), against Rtf's megohms), so that only the tails' gates move: vdl at
* -dl0, then at +dl0; after each step the ring settles for 0.5 ns, then the transient is paused just
* past three consecutive zero crossings of ph0 - ph4 (either sign first): f = 1 / (t3 - t1), one
* full period. KL line: f at -dl0, f at +dl0, (f+ - f-) / (2 dl0). The model's jitter estimate
* takes it as noise.tail.kl: Rtf's noise voltage on the line, frequency modulation through this
* gain. Used by benches/model.sh.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells),
* ring_lock_dut.sp (benches/ring_dut.sp with its subcircuit renamed ring_lock_dut and the vco's
* bfast pin on vss) and values.inc, e.g.
*     .param vfr=0.5086 b3=1 b2=1 b1=0 b0=0
*     .option klu
*     .csparam dl0=5e-3 tmax=5e-12
* (the line's step, the largest time step), then ngspice -b benches/decks/model-tailkl.sp.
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
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
* The solver comes from values.inc, as in benches/decks/model-isf.sp (KLU first, then ngspice's
* default solver); gmin stepping in ten fixed steps (gminsteps=10) in place of ngspice's dynamic
* gmin stepping, which is slow on this circuit
.option method=trap gminsteps=10
.control
save v(ph0) v(ph4)
let fk = vector(2)*0
let sg = vector(2)
let sg[0] = -1
let sg[1] = 1
stop when time > 0.8n
tran 1p 1u 0 $&tmax
delete all
let j = 0
while j < 2
  let x = sg[j]*dl0
  alter vdl dc = $&x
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
  let j = j + 1
end
let fm = fk[0]
let fp = fk[1]
let kl = (fp - fm)/(2*dl0)
echo "KL $&fm $&fp $&kl"
echo "DECKEND 1"
.endc
.end
