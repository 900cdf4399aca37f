* loop replay-pfd: the pfd's reset pulse at zero phase error
*
* For the loop model's replay (the fourth step of the loop bench, benches/loop.sh): the pfd fed from
* two reference buffers (500 ohm sources with 20 ps edges and 20 fF of wiring at each pin, both
* inputs in phase, 2 ns period), loaded by the pump's steering-switch gates. The widths of up and dn
* at 50 % in the fourth cycle (RESET in the log); the bench takes their mean as the reset pulse.
* Largest step tmax: 4 ps, then 2 and 1 ps where the step control stalls
* (doc/notes/loop-step-windows.md).
* By hand: header.inc (corner and cells) and values.inc, for example
*     .param tmax=4p
* then `ngspice -b benches/decks/loop-replay-pfd.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vr rs 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
Vf fs 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
* 500 ohm sources with 20 fF of wiring at each pin
Rr rs rin 500
Rf fs fin 500
Crin rin 0 {20f*cs}
Cfin fin 0 {20f*cs}
Xrb rin ref vdd 0 refbuf
Xfb fin fb vdd 0 refbuf
Xp ref fb en up upb dn dnb wide vdd 0 pfd
* loads: the pump's steering-switch gates
Nlu vc up vc vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nlub vc upb vc vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nld vc dn vc 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nldb vc dnb vc 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Vvc vc 0 {0.5*vdd}
.option method=trap
.csparam tmax={tmax}

.control
tran 1p 9n 0 $&tmax
let tend = time[length(time) - 1]
if tend lt 9e-9 - 1e-12
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran wup trig v(up) val=$&half rise=1 td=6.5n targ v(up) val=$&half fall=1 td=6.5n
meas tran wdn trig v(dn) val=$&half rise=1 td=6.5n targ v(dn) val=$&half fall=1 td=6.5n
echo "RESET $&wup $&wdn"
echo "DECKEND 1"
.endc
.end
