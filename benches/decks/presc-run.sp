* presc45 at one clock frequency in one modulus: output edges, power and the flops' hold levels
*
* One transient of the presc bench (benches/presc.sh): a pulse source with 33 ps edges drives the
* phase buffer's output stage (two inverters, spice/phbuf.sp M5..M8, as tap 0 clocks the prescaler);
* its output clk clocks presc45. mc comes from an inverter (nfin 2) on a DC level (mcv 1: mc low,
* divide by 4; mcv 0: mc high, divide by 5). out drives the divider's pclk input buffer (an
* inverter, nfin 2 + 2, l 20n, as in spice/divider.sp); every net carries {cw}.
* Writes presc.txt (time, clk, out and each flop's qb: xp.o1, xp.o2, xp.o3) and presc.win: the
* 50 % level, VDD, the start of the judged span (3 clk periods), its end (0.999 of the stop time)
* and presc45's supply power in uW over kper x mod clk periods from that start.
* By hand, in a folder of its own: header.inc (the corner's header, the cells, presc45 with its
* devices named N..., and the clock driver as `.subckt phbuf_out src clk vdd vss`, spice/phbuf.sp
* M5..M8 with {cw} on their middle node nd) and values.inc, for example
*     .param f=4.8e9 mod=4 mcv=1 nper=24 kper=4 tmax=4p uic=0
* then `ngspice -b benches/decks/presc-run.sp`.
.include header.inc
.include values.inc

.param per={1/f}
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: 33 ps edges (20 % of the period at 6 GHz; a buffer's edge does not scale with the period)
Vin src 0 pulse(0 {vdd} {0.5*per} 33p 33p {0.5*per-33p} {per})
Xdrv src clk vdd vss phbuf_out
Cclk clk vss {cw}
* mode control through a real gate
Vmcs mcs 0 {mcv*vdd}
Nmcp mc mcs vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nmcn mc mcs vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Cmc mc vss {cw}
* the prescaler, its supply measured apart
Vpm vddp vdd 0
Xp clk mc out vddp vss presc45
* load: the divider's pclk input buffer
Nlp pb out vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nln pb out vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Cout out vss {cw}
Cpb pb vss {cw}

* The operating point goes straight to source stepping (gminsteps=0): gmin stepping fails on this
* deck (dynamic, then true, at tt, ss and ff alike), 1.2 s of a 3.4 s run, and source stepping then
* finds the same point (tt 0 C, 4.8 GHz: every output edge the same to 1e-18 s, power the same).
.option method=trap gminsteps=0
.csparam tstop={nper*per}
.csparam tmax={tmax}
.csparam uic={uic}
.csparam t8={3*per}
.csparam gto={3*per+kper*mod*per}

.control
set wr_singlescale
set wr_vecnames
* uic 1: no operating point (every node at 0 V, the supply on at t = 0), for a DC solution that
* the dynamic nodes leave singular
if uic > 0
  tran $&tmax $&tstop 0 $&tmax uic
else
  tran $&tmax $&tstop 0 $&tmax
end
let tend = time[length(time) - 1]
if tend < 0.999 * tstop
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[0]
let vd = v(vdd)[0]
let tuntil = 0.999 * tstop
let gend = gto
if gend > tuntil
  let gend = tuntil
end
meas tran ipm avg i(vpm) from=$&t8 to=$&gend
let pw = -ipm * vd * 1e6
echo "$&half $&vd $&t8 $&tuntil $&pw" > presc.win
wrdata presc.txt v(clk) v(out) v(xp.o1) v(xp.o2) v(xp.o3)
quit 0
.endc
.end
