* model-cpnoise: the pump's noise current into vctrl at code 40, both currents steered into vctrl
*
* The pump (spice/cp.sp) fed by bias (ibias into a copy of the vco's input diode, from values.inc),
* up and dn both on at code 40 (101000), vctrl held at VM through a noiseless 1 ohm: .noise of
* v(vctrl), 5 points a decade over 10 kHz..1 GHz; the output noise density squared (A^2/Hz through
* 1 ohm) to cp_noise.txt. An estimate (the jitter budget's source of the pump). Used by
* benches/model.sh (noise.cp.*). KLU is not used: it breaks .noise in ngspice 45.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc (the vco's input diode on ibias, Nvd ibias ibias 0 0 ...), then
* ngspice -b benches/decks/model-cpnoise.sp.
.include header.inc
.include values.inc
Vdd vdd 0 {vdd}
Xbias vdd ibias iunit bias_ok vdd 0 bias
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vc5 code5 0 {vdd}
Vc4 code4 0 0
Vc3 code3 0 {vdd}
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Vvm vm 0 dc {0.5*vdd} ac 1
Rm vm vctrl 1 noisy=0
* gmin stepping in ten fixed steps (gminsteps=10) in place of ngspice's dynamic gmin stepping, which
* is slow on this circuit: the same operating points
.option gminsteps=10
.control
set wr_singlescale
noise v(vctrl) vvm dec 5 1e4 1e9
setplot noise1
let si = onoise_spectrum*onoise_spectrum
wrdata cp_noise.txt si
echo "DECKEND 1"
.endc
.end
