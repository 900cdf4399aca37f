* cp output noise current at vctrl, locked condition (cells cp and bias; models, corner and cells as signoff supplies them)
*
* Locked condition: for all but the reset pulse of each reference cycle both pump currents are
* steered to the dump node and vctrl sees only the off switches; during the reset pulse (up and dn
* both high, ~45 ps at tt of the 4 ns cycle: the pfd bench's reset_ps) both currents flow through
* vctrl and their noise adds. The pump's noise is cyclostationary with duty d = Treset/Tref, and
* for noise far below the reference frequency its average density is
*     S_lock = d x S_on + (1 - d) x S_off
* with S_on from a .noise run with up and dn high and S_off from one with both low (code 40).
* The current into vctrl is sensed by a 0 V source into vctrl held at VM; a current-controlled
* voltage source (noiseless) turns it into a voltage of 1 V per A for the .noise output.
* Figures (schematic; densities in A/sqrt(Hz), and in pA/sqrt(Hz) for reading):
*   in_on_1mhz, in_on_10mhz        both currents into vctrl
*   in_off_1mhz                    both currents steered to the dump node
*   in_lock_1mhz, in_lock_10mhz    the locked average, d = 45 ps / 4 ns
*   in_lock_1mhz_pa, in_lock_10mhz_pa
.param su=0 sd=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb en ibias iunit bias_ok vdd 0 bias
Nvd ibias ibias 0 0 nmos_lvt l=40n nfin=8
* steering as the pfd drives it: up = !ups etc., through inverters
Vups ups 0 {(1-su)*vdd}
Vupbs upbs 0 {su*vdd}
Vdns dns 0 {(1-sd)*vdd}
Vdnbs dnbs 0 {sd*vdd}
Nupp up ups vdd vdd pmos_lvt l=20n nfin=4
Nupn up ups 0 0 nmos_lvt l=20n nfin=4
Nupbp upb upbs vdd vdd pmos_lvt l=20n nfin=4
Nupbn upb upbs 0 0 nmos_lvt l=20n nfin=4
Ndnp dn dns vdd vdd pmos_lvt l=20n nfin=4
Ndnn dn dns 0 0 nmos_lvt l=20n nfin=4
Ndnbp dnb dnbs vdd vdd pmos_lvt l=20n nfin=4
Ndnbn dnb dnbs 0 0 nmos_lvt l=20n nfin=4
* code 40 = 101000
Vc5 code5 0 {vdd}
Vc4 code4 0 0
Vc3 code3 0 {vdd}
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Vsense vctrl vm 0
Vm vm 0 dc {0.5*vdd} ac 1
Hout nout 0 Vsense 1
.control
let son1 = 0
let n1 = 0
let n10 = 0
let f1 = 0
let f10 = 0
let son10 = 0
let soff1 = 0
let soff10 = 0
alterparam su=1
alterparam sd=1
reset
noise v(nout) vm dec 10 1e5 1e8
setplot noise1
* dec 10 from 100 kHz: index 10 is 1 MHz, index 20 is 10 MHz
if abs(frequency[10] - 1e6) gt 1
  echo "bench error: unexpected noise frequency grid"
  quit 1
end
let n1 = onoise_spectrum[10]
let n10 = onoise_spectrum[20]
let son1 = n1 * n1
let son10 = n10 * n10
alterparam su=0
alterparam sd=0
reset
noise v(nout) vm dec 10 1e5 1e8
setplot noise3
* dec 10 from 100 kHz: index 10 is 1 MHz, index 20 is 10 MHz
if abs(frequency[10] - 1e6) gt 1
  echo "bench error: unexpected noise frequency grid"
  quit 1
end
let f1 = onoise_spectrum[10]
let f10 = onoise_spectrum[20]
let soff1 = f1 * f1
let soff10 = f10 * f10
let d = 45e-12 / 4e-9
let l1 = sqrt(d * son1 + (1 - d) * soff1)
let l10 = sqrt(d * son10 + (1 - d) * soff10)
let on1 = sqrt(son1)
let on10 = sqrt(son10)
let off1 = sqrt(soff1)
let l1p = l1 * 1e12
let l10p = l10 * 1e12
echo "in_on_1mhz = $&on1"
echo "in_on_10mhz = $&on10"
echo "in_off_1mhz = $&off1"
echo "in_lock_1mhz = $&l1"
echo "in_lock_10mhz = $&l10"
echo "in_lock_1mhz_pa = $&l1p"
echo "in_lock_10mhz_pa = $&l10p"
.endc
.end
