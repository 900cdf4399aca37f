* loop settle: the split settling run, pfd cp lpf refbuf bias on transistors, ring and divider behavioural
*
* The second step of the loop bench (benches/loop.sh): the closed loop at N = NDIV with the pfd, the
* pump, the filter, the reference buffer and the bias on transistors, and the ring with the divider
* as the phase-domain stand-in of benches/standin/vcodiv_bhv.sp on the tuning curve that the fit
* measured at this corner (fv0..fv4, ff0..ff4). It starts at the lock voltage on both filter nodes
* with fb 200 ps after the reference (the phase step: tau0), the pump enabled at 0.5 ns, and runs
* 0.5 us. Writes settle.dat (ref, fb, vctrl); the bench measures lock_err_ps over its last ten
* cycles and the replay's theta(k) from it.
* Time steps: up to 50 ps; the values file's Vbrk (a PWL into its own resistor, tied to nothing
* else) puts breakpoints in windows around the reference edges where the fast events lie
* (doc/notes/loop-step-windows.md).
* By hand: header.inc (corner, cells and the subcircuit vco_in: the vco cell's vctrl input and bias
* diode, benches/lib.sh vco_input) and values.inc, for example
*     .param NDIV=19 FREF=250e6 c5=0 c4=1 c3=0 c2=1 c1=1 c0=1 vlock=0.35 tau0=-1.21
*     .param fv0=0.21 ff0=3.9e9 fv1=0.28 ff1=4.3e9 fv2=0.35 ff2=4.75e9 fv3=0.42 ff3=5.2e9 fv4=0.49 ff4=5.6e9
*     Vbrk brk 0 pwl(0 0 ...)
*     Rbrk brk 0 1k
* then `ngspice -b benches/decks/loop-settle.sp`.
.include header.inc
.include values.inc
.include ../standin/vcodiv_bhv.sp

Vdd vdd 0 {vdd}
* the reference: 250 MHz, 20 ps edges through 500 ohm into the reference buffer
Vref refs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref refs refin 500
Xrefbuf refin ref vdd 0 refbuf
* the pump is enabled at 0.5 ns, as the sequencer releases it after the presets
Venb enb 0 {vdd}
* en's PWL corners every 4 ps to 0.62 ns are breakpoints only (en stays at vdd): without them the
* step control stalled at 0.544 ns at tt and ff on the pfd's reset release (rstb charging its gate
* capacitor; doc/notes/loop-settle-en-stall.md)
Ven en 0 pwl(0 0 0.5n 0 0.52n {vdd}
+ 0.524n {vdd} 0.528n {vdd} 0.532n {vdd} 0.536n {vdd} 0.540n {vdd}
+ 0.544n {vdd} 0.548n {vdd} 0.552n {vdd} 0.556n {vdd} 0.560n {vdd}
+ 0.564n {vdd} 0.568n {vdd} 0.572n {vdd} 0.576n {vdd} 0.580n {vdd}
+ 0.584n {vdd} 0.588n {vdd} 0.592n {vdd} 0.596n {vdd} 0.600n {vdd}
+ 0.604n {vdd} 0.608n {vdd} 0.612n {vdd} 0.616n {vdd} 0.620n {vdd})
Xpfd ref fb en 0 up upb dn dnb wide vdd 0 pfd
* the pump at the trim code
Vcode5 code5 0 {c5*vdd}
Vcode4 code4 0 {c4*vdd}
Vcode3 code3 0 {c3*vdd}
Vcode2 code2 0 {c2*vdd}
Vcode1 code1 0 {c1*vdd}
Vcode0 code0 0 {c0*vdd}
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
* the filter released (both presets low)
Xlpf vctrl 0 0 vdd 0 lpf
* the bias; its ibias output into the vco's own bias diode, and vctrl into the vco's vctrl input
* (vco_in of header.inc: the vco cell's Mdb, V-to-I and mirror, as the cp and lpf benches load them;
* design review R-24)
Xbias enb ibias iunit bias_ok vdd 0 bias
Xvin vctrl ibias vdd 0 vco_in
Xvd vctrl fb vdd 0 vcodiv_bhv
.ic v(vctrl)={vlock} v(xlpf.rc)={vlock} v(xvd.tau)={tau0}
.option method=trap

.control
set wr_singlescale
set wr_vecnames
tran 2p 501n 0 50p
wrdata settle.dat v(ref) v(fb) v(vctrl)
.endc
.end
