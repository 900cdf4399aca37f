* div-ratio: the pulse-swallow divider at one input frequency, from reset through six values of N
* that the pins program in turn, five or more fb periods each
*
* What it measures (definitions: div.bad_ratios; architecture, Blocks: divider). clk comes from a pulse
* source with 33 ps edges (as the presc bench; 20 % of the period at 6 GHz) through the phase buffer's
* output stage (subcircuit clkdrv: spice/phbuf.sp M5..M8, two inverters), as tap 0 clocks the divider
* in the loop. p2 p1 p0 s1 s0 come from inverters (nfin 1) on stepped levels, so each pin reads its
* bit: N = n0 from t = 0, then n1 ... n5 from the change times t1 ... t5 (20 ps ramps), as the logic
* reprograms the divider while it runs; the divider takes a new P and S at its next reload (the fb
* rising edge), so the bench places each change half an fb period away from any reload. rstb from an
* inverter (nfin 2) on a source with 20 ps edges: low for the first 12 clk periods, then high. fb is
* loaded by the PFD's fb input (two inverter inputs, nfin 2 each), pclk by one inverter input (nfin 2,
* the logic's pclk counter) and {cw} wires. Vpm carries the divider's supply current.
* The transient starts without an operating point (uic: every node at 0 V, supply on at t = 0): with
* clk low at 0 C the floating dynamic nodes of the counters leave the DC solution singular
* (doc/notes/div-op-floating.md); rstb is low through that start and writes every counter node.
* It writes div.txt (time, v(clk), v(fb), i(vpm)); the bench counts clk periods in each fb period
* of each N's window (pllmeas ratio) and averages the supply current over the judged fb periods
* (pllmeas mean).
*
* values.inc: .param f (clk frequency), n0 ... n5 (N of each segment, 12..23; P = N div 4 and
* S = N mod 4 reach the pins as bits), t1 ... t5 (the change times, increasing), tstop (stop time),
* tmax (largest time step). By hand: in a folder holding this corner's header.inc (.include of the
* kit's models with .temp and the corner's .params, of the cell tspc_dff, of spice/junction.inc, of
* spice/presc45.sp and spice/divider.sp with their device lines M... named NM..., and of clkdrv.sp,
* the subcircuit "clkdrv src clk vdd vss" of the phase buffer's output stage) and values.inc (one N,
* 19 at 6 GHz: ".param f=6e9 n0=19 n1=19 n2=19 n3=19 n4=19 n5=19 t1=1n t2=2n t3=3n t4=4n t5=5n
* tstop=21.67n tmax=5p"), run `ngspice -b benches/decks/div-ratio.sp`.
.include header.inc
.include values.inc

.param per={1/f}
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock: pulse source with 33 ps edges into the phase buffer's output stage
Vin src 0 pulse(0 {vdd} {0.5*per} 33p 33p {0.5*per-33p} {per})
Xdrv src clk vdd vss clkdrv
Cclk clk vss {cw}

* program pins through real gates (each inverter inverts its level): segment k holds N = nk from
* its change time tk (t0 = 0) to t(k+1); each change is a 20 ps ramp, as rstb's
* pbit(n, d): the bit of weight d (1, 2, 4) of P = n div 4; sbit(n, d): that of S = n mod 4 (1, 2)
.func pbit(n, d) {floor(floor(n/4)/d) - 2*floor(floor(n/4)/(2*d))}
.func sbit(n, d) {floor((n - 4*floor(n/4))/d) - 2*floor((n - 4*floor(n/4))/(2*d))}
Vq2 q2 0 pwl(0 {(1-pbit(n0,4))*vdd}
+ {t1} {(1-pbit(n0,4))*vdd} {t1+20p} {(1-pbit(n1,4))*vdd}
+ {t2} {(1-pbit(n1,4))*vdd} {t2+20p} {(1-pbit(n2,4))*vdd}
+ {t3} {(1-pbit(n2,4))*vdd} {t3+20p} {(1-pbit(n3,4))*vdd}
+ {t4} {(1-pbit(n3,4))*vdd} {t4+20p} {(1-pbit(n4,4))*vdd}
+ {t5} {(1-pbit(n4,4))*vdd} {t5+20p} {(1-pbit(n5,4))*vdd})
Vq1 q1 0 pwl(0 {(1-pbit(n0,2))*vdd}
+ {t1} {(1-pbit(n0,2))*vdd} {t1+20p} {(1-pbit(n1,2))*vdd}
+ {t2} {(1-pbit(n1,2))*vdd} {t2+20p} {(1-pbit(n2,2))*vdd}
+ {t3} {(1-pbit(n2,2))*vdd} {t3+20p} {(1-pbit(n3,2))*vdd}
+ {t4} {(1-pbit(n3,2))*vdd} {t4+20p} {(1-pbit(n4,2))*vdd}
+ {t5} {(1-pbit(n4,2))*vdd} {t5+20p} {(1-pbit(n5,2))*vdd})
Vq0 q0 0 pwl(0 {(1-pbit(n0,1))*vdd}
+ {t1} {(1-pbit(n0,1))*vdd} {t1+20p} {(1-pbit(n1,1))*vdd}
+ {t2} {(1-pbit(n1,1))*vdd} {t2+20p} {(1-pbit(n2,1))*vdd}
+ {t3} {(1-pbit(n2,1))*vdd} {t3+20p} {(1-pbit(n3,1))*vdd}
+ {t4} {(1-pbit(n3,1))*vdd} {t4+20p} {(1-pbit(n4,1))*vdd}
+ {t5} {(1-pbit(n4,1))*vdd} {t5+20p} {(1-pbit(n5,1))*vdd})
Vr1 r1 0 pwl(0 {(1-sbit(n0,2))*vdd}
+ {t1} {(1-sbit(n0,2))*vdd} {t1+20p} {(1-sbit(n1,2))*vdd}
+ {t2} {(1-sbit(n1,2))*vdd} {t2+20p} {(1-sbit(n2,2))*vdd}
+ {t3} {(1-sbit(n2,2))*vdd} {t3+20p} {(1-sbit(n3,2))*vdd}
+ {t4} {(1-sbit(n3,2))*vdd} {t4+20p} {(1-sbit(n4,2))*vdd}
+ {t5} {(1-sbit(n4,2))*vdd} {t5+20p} {(1-sbit(n5,2))*vdd})
Vr0 r0 0 pwl(0 {(1-sbit(n0,1))*vdd}
+ {t1} {(1-sbit(n0,1))*vdd} {t1+20p} {(1-sbit(n1,1))*vdd}
+ {t2} {(1-sbit(n1,1))*vdd} {t2+20p} {(1-sbit(n2,1))*vdd}
+ {t3} {(1-sbit(n2,1))*vdd} {t3+20p} {(1-sbit(n3,1))*vdd}
+ {t4} {(1-sbit(n3,1))*vdd} {t4+20p} {(1-sbit(n4,1))*vdd}
+ {t5} {(1-sbit(n4,1))*vdd} {t5+20p} {(1-sbit(n5,1))*vdd})
Ng2p p2 q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng2n p2 q2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng1p p1 q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng1n p1 q1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng0p p0 q0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng0n p0 q0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh1p s1 r1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh1n s1 r1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh0p s0 r0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh0n s0 r0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}

* reset: low for 12 clk periods, released with a 20 ps edge
Vrs rsrc 0 pwl(0 {vdd} {12*per} {vdd} {12*per+20p} 0)
Nrsp rstb rsrc vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nrsn rstb rsrc vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Crstb rstb vss {cw}

* the divider, its supply measured apart
Vpm vddp vdd 0
Xd clk p2 p1 p0 s1 s0 rstb fb pclk vddp vss divider

* loads: the PFD's fb input, the logic's pclk counter input
Nf1p fl1 fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nf1n fl1 fb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nf2p fl2 fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nf2n fl2 fb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nplp pl pclk vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Npln pl pclk vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Cfl1 fl1 vss {cw}
Cfl2 fl2 vss {cw}
Cpl pl vss {cw}

.option method=trap
.save v(clk) v(fb) i(vpm)
.tran {tmax} {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata div.txt v(clk) v(fb) i(vpm)
quit 0
.endc
.end
