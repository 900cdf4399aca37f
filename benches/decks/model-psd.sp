* model-psd: the noise current into ph0 at the ring's bias points over a cycle (an estimate)
*
* The ring in lock as benches/decks/model-isf.sp has it (tail filter in, same band and vctrl), its
* eight phases held through noiseless 1 ohm at each bias point k of the vectors p0..p7 (the phases at
* the start of each kick of the isf run), for each k in the vector kidx (all points, or the points that
* a first run left without a spectrum): .noise of v(ph0) (the short-circuit current into ph0
* through 1 ohm), 3 points a decade over 10 kHz..10 GHz, to psd_K (columns: f, the total density
* squared, the share of the sources common to every stage: the string common of values.inc, the sum
* of their own squared noise generators, which the model counts as frequency modulation and the
* bench takes out of the ring's line). The bench's vctrl source resistor Rvc is noiseless (it is no
* part of the product). KLU is not used (it breaks .noise in ngspice 45). Used by benches/model.sh
* (noise.ring).
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells),
* ring_lock_dut.sp (benches/ring_dut.sp with its subcircuit renamed ring_lock_dut and the vco's bfast
* pin on vss: the tail filter in, as in lock), opts.inc (`.option method=trap gminsteps=10 gmin=1e-15`)
* and values.inc, e.g.
*     .param vfr=0.5086 b3=1 b2=1 b1=0 b0=0
*     .control
*     compose p0 values 0.5515 0.6244 ...   (and p1 .. p7: one value a bias point)
*     compose kidx values 0 1 2 3 4 5 6 7 8 9 10 11
*     set common = "onoise_r.xdut.xvco.rtf^2 + onoise_n.xdut.xvco.nmv^2 + ..."
*     .endc
* then ngspice -b benches/decks/model-psd.sp.
.include header.inc
.include values.inc
.include ring_lock_dut.sp
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vvc vcs 0 {vfr*vdd}
Rvc vcs vctrl 500 noisy=0
Cvc vctrl 0 {20f*cs}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Xdut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd 0 ring_lock_dut
Vf0 f0 0 dc 0.5 ac 1
Rf0 f0 ph0 1 noisy=0
Vf1 f1 0 dc 0.5
Rf1 f1 ph1 1 noisy=0
Vf2 f2 0 dc 0.5
Rf2 f2 ph2 1 noisy=0
Vf3 f3 0 dc 0.5
Rf3 f3 ph3 1 noisy=0
Vf4 f4 0 dc 0.5
Rf4 f4 ph4 1 noisy=0
Vf5 f5 0 dc 0.5
Rf5 f5 ph5 1 noisy=0
Vf6 f6 0 dc 0.5
Rf6 f6 ph6 1 noisy=0
Vf7 f7 0 dc 0.5
Rf7 f7 ph7 1 noisy=0
* The options (opts.inc, written by the bench): first gmin stepping in ten fixed steps to a gmin of
* 1e-15 (gminsteps=10 gmin=1e-15), a seventh of the CPU of ngspice's dynamic gmin stepping with the
* same spectra (to 1e-5); where a bias point fails that way, the bench runs the deck again with the
* dynamic stepping (doc/notes/model-psd-gmin.md).
.include opts.inc
.control
set wr_singlescale
let j = 0
while j < length(kidx)
  * (a list of one point is a scalar, which ngspice does not index)
  if length(kidx) = 1
    let k = kidx
  else
    let k = kidx[j]
  end
  let x = p0[k]
  alter vf0 dc = $&x
  let x = p1[k]
  alter vf1 dc = $&x
  let x = p2[k]
  alter vf2 dc = $&x
  let x = p3[k]
  alter vf3 dc = $&x
  let x = p4[k]
  alter vf4 dc = $&x
  let x = p5[k]
  alter vf5 dc = $&x
  let x = p6[k]
  alter vf6 dc = $&x
  let x = p7[k]
  alter vf7 dc = $&x
  noise v(ph0) vf0 dec 3 1e4 1e10 1
  setplot noise1
  let si = onoise_spectrum*onoise_spectrum
  let sr = $common
  wrdata psd_$&k si sr
  destroy all
  let j = j + 1
end
echo "DECKEND $&j"
.endc
.end
