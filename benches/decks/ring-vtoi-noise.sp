* ring-vtoi-noise: the vctrl-referred noise of the vco's V-to-I and its mirror (design review R-19)
*
* The vco with bias alone (bias's iunit into a copy of the pump's diode, as benches/ring_dut.sp has
* it), bfast low, vctrl from an ideal source at VM (0.5 VDD), band 0, not oscillating: the ring's
* balanced operating point (small-signal, so an estimate of the oscillating ring's). The output is
* the tails' vctrl gate line vb (the gates of Mtv0..3 and of the replica's Mrtv): everything that
* reaches it is common to all four tails, so the ring sees it as frequency modulation through Kvco.
* .noise of v(vb) referred to the source Vvc: the chain Mv, Rdeg, Mpa, Mpb, Mnb (the tails' own
* noise is not on vb; bias's line ibf does not reach vb). The default solver: KLU breaks .noise.
* Prints (log) FIG lines:
*   vtoi_gain                 |v(vb) / v(vctrl)| at 1 MHz (the chain's small-signal gain to vb)
*   vtoi_noise_100k_nv        vctrl-referred noise density at 100 kHz (nV/rtHz)
*   vtoi_noise_1meg_nv        the same at 1 MHz
*   vtoi_noise_10meg_nv       the same at 10 MHz
*   vtoi_va_v, vtoi_vs_v, vtoi_vb_v   the chain's operating point (V)
* and the whole spectrum (10 points a decade, 10 kHz .. 1 GHz) as NSPEC lines: f, nV/rtHz.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc (this deck takes no per-run values: a comment line), then
* ngspice -b benches/decks/ring-vtoi-noise.sp.
.include header.inc
.include values.inc
.csparam vdd0={vdd}
Vdd vdd 0 {vdd}
Vvc vctrl 0 dc {0.5*vdd} ac 1
Vbf bfast 0 0
Xbias vdd ibias iunit bias_ok vdd 0 bias
* the pump's iunit diode (nfin 10, l 80n), as benches/ring_dut.sp has it
Niu iunit iunit 0 0 nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}
Xvco vctrl 0 0 0 0 ibias bfast ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vco
.control
op
let a1 = v(xvco.va)
let a2 = v(xvco.vs)
let a3 = v(xvco.vb)
echo "FIG vtoi_va_v = $&a1"
echo "FIG vtoi_vs_v = $&a2"
echo "FIG vtoi_vb_v = $&a3"
ac lin 1 1e6 1e6
let g = abs(v(xvco.vb))
echo "FIG vtoi_gain = $&g"
noise v(xvco.vb) Vvc dec 10 1e4 1e9
setplot noise1
let nf = length(frequency)
let ns = inoise_spectrum
* the value at each of 100 kHz, 1 MHz, 10 MHz: the nearest point (they lie on the grid)
let fw = vector(3)
let fw[0] = 1e5
let fw[1] = 1e6
let fw[2] = 1e7
let nw = vector(3)*0
let j = 0
while j < 3
  let dbest = 1e30
  let i = 0
  while i < nf
    let d = abs(real(frequency[i]) - fw[j])
    if d < dbest
      let dbest = d
      let nw[j] = real(ns[i])*1e9
    end
    let i = i + 1
  end
  if dbest > 1e-3*fw[j]
    echo "bench error: no noise point at $&fw[j] Hz"
    quit 1
  end
  let j = j + 1
end
let n1 = nw[0]
let n2 = nw[1]
let n3 = nw[2]
echo "FIG vtoi_noise_100k_nv = $&n1"
echo "FIG vtoi_noise_1meg_nv = $&n2"
echo "FIG vtoi_noise_10meg_nv = $&n3"
let i = 0
while i < nf
  let f = real(frequency[i])
  let x = real(ns[i])*1e9
  echo "NSPEC $&f $&x"
  let i = i + 1
end
echo "DECKEND"
.endc
.end
