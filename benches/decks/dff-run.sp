* tspc_dff at one clock frequency, d held at 0 and at 1: qb's levels and clk-to-q
*
* One transient of the dff bench (benches/dff.sh). A pulse source with edges of 20 % of the period
* drives the phase buffer's output stage (two inverters, spice/phbuf.sp M5..M8), whose output clk
* clocks the flop under test and its load, as in the divider. d comes from a static inverter (nfin
* 2/1 at l 40n, as the divider's next-state gates) on a PWL source: d = 1 until 4.1 periods, 0
* until 16.1, then 1 (d moves at a falling clk edge, half a period before the edge that takes it).
* qb drives the d input of a second tspc_dff on the same clk (a counter flop); every net has {cw}.
* 29 clk periods from no operating point (uic: every node at 0 V, the supply on at t = 0; a DC
* solution of the dynamic nodes means nothing), largest step 0.5 ps, trap.
*   d held at 0: qb should sit at VDD from 5.1 to 16.55 periods (11 rising edges, both phases);
*   d held at 1: qb should sit at 0 from 17.1 to 28.9 periods (12 rising edges, both phases).
* Writes dff.res: the greatest departure of qb from the rail it should sit at, either way, as % of
* VDD, and clk-to-q in ps at the edge that takes d = 0 (qb rises) and d = 1 (qb falls), from clk's
* to qb's 50 % crossing; dff.levels: the four departures in volts.
* By hand, in a folder of its own: header.inc (the corner's header, the cells, and the clock driver
* as `.subckt phbuf_out src clk vdd vss`, spice/phbuf.sp M5..M8 with {cw} on their middle node nd)
* and values.inc, for example
*     .param f=3.0e9
* then `ngspice -b benches/decks/dff-run.sp`.
.include header.inc
.include values.inc

.param per={1/f}
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: pulse source with 20 % edges into the phase buffer's output stage
Vin src 0 pulse(0 {vdd} {0.5*per} {0.2*per} {0.2*per} {0.3*per} {per})
Xdrv src clk vdd vss phbuf_out
Cclk clk vss {cw}
* d through a static inverter: d = 1 until 4.1 periods, 0 until 16.1, then 1
Vds ds 0 pwl(0 0 {4.1*per-10p} 0 {4.1*per+10p} {vdd} {16.1*per-10p} {vdd} {16.1*per+10p} 0)
Nddp d ds vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nddn d ds vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Cd d vss {cw}
* the flop under test and its load, a counter flop's d input
Xdut d clk qb vdd vss tspc_dff
Xld qb clk ql vdd vss tspc_dff
Cqb qb vss {cw}
Cql ql vss {cw}

.option method=trap
.csparam tstop={29*per}
.csparam t0a={5.1*per}
.csparam t0b={16.55*per}
.csparam t1a={17.1*per}
.csparam t1b={28.9*per}
.csparam tr1={4.3*per}
.csparam tr2={16.3*per}

.control
tran 0.5p $&tstop 0 0.5p uic
let tend = time[length(time) - 1]
if tend < 0.999 * tstop
  echo "bench error: the transient stopped early"
  quit 1
end
let vd = v(vdd)[0]
let h = 0.5 * vd
let q0min = -1
let q0max = -1
let q1min = 1
let q1max = -1
let tc1 = -1
let tq1 = -1
let tc2 = -1
let tq2 = -1
meas tran q0min min v(qb) from=$&t0a to=$&t0b
meas tran q0max max v(qb) from=$&t0a to=$&t0b
meas tran q1min min v(qb) from=$&t1a to=$&t1b
meas tran q1max max v(qb) from=$&t1a to=$&t1b
meas tran tc1 when v(clk)=$&h rise=1 from=$&tr1
meas tran tq1 when v(qb)=$&h rise=1 from=$&tr1
meas tran tc2 when v(clk)=$&h rise=1 from=$&tr2
meas tran tq2 when v(qb)=$&h fall=1 from=$&tr2
if q0min < 0 or q0max < 0 or q1min > 0.999 or q1max < 0 or tc1 < 0 or tq1 < 0 or tc2 < 0 or tq2 < 0
  echo "bench error: a measurement failed"
  quit 1
end
let d0in = vd - q0min
let d0out = q0max - vd
let d1in = q1max
let d1out = -q1min
let dr = d0in
if d0out > dr
  let dr = d0out
end
if d1in > dr
  let dr = d1in
end
if d1out > dr
  let dr = d1out
end
let drp = 100 * dr / vd
let lh = (tq1 - tc1) * 1e12
let hl = (tq2 - tc2) * 1e12
echo "d0 below vdd $&d0in above $&d0out, d1 above 0 $&d1in below $&d1out (V); clk-to-q rise $&lh fall $&hl (ps)" > dff.levels
echo "$&drp $&lh $&hl" > dff.res
quit 0
.endc
.end
