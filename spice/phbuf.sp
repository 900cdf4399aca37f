* phbuf: CML-to-CMOS phase buffer, one a phase (architecture, Blocks; design review DR-4).
*
* Ports
*   inp inn    the two sides of one ring stage (CML, about vdd down to vdd - 0.37 V)
*   out        CMOS clock in phase with inp, to four lane samplers (or a divider tap)
*   vdd vss
*
* An NMOS pair (M1, M2) with a PMOS mirror load (M3, M4) turns the differential swing into one
* single-ended swing, in phase with inp; two inverters restore the rails. The tail is biased from
* the ring itself: Rca and Rcb take the common level of inp and inn (vdd less half the swing, held by
* the ring's replica), Ccm removes the ripple at twice the clock, and that level drives the tail
* gate, so no bias pin is needed. DR-4: input pair, mirror load and first inverter nfin >= 20 at
* 2 Lmin (delay sigma <= 0.4 ps).
.subckt phbuf inp inn out vdd vss
Rca inp cm {60k*rs} $ common-level sense: 60 k each loads a ring node with under 0.02 % of its current
Rcb inn cm {60k*rs} $ common-level sense, other side
Ccm cm vss {30f*cs} $ 30 k x 30 fF = 0.9 ns: ripple at 2 f down by more than 30 dB
Mt tail cm vss vss nmos_lvt l=40n nfin=6 asej={6*sdj_a} adej={6*sdj_a} psej={6*sdj_p} pdej={6*sdj_p} $ tail: about 100 uA with its gate at the ring's common level (0.5 V)
M1 a inp tail vss nmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ input pair, DR-4 minimum (nfin 20, 2 Lmin)
M2 o1 inn tail vss nmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ input pair, matched to M1
M3 a a vdd vdd pmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ mirror load, diode side (DR-4 minimum)
M4 o1 a vdd vdd pmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ mirror load, output side: o1 rises with inp
M5 o2 o1 vdd vdd pmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ first inverter, DR-4 minimum; P = N puts its threshold near the middle of o1's swing
M6 o2 o1 vss vss nmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ first inverter, DR-4 minimum
M7 out o2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p} $ output inverter: drives four sampler loads (about 3 fF) in under 10 ps
M8 out o2 vss vss nmos_lvt l=20n nfin=6 asej={6*sdj_a} adej={6*sdj_a} psej={6*sdj_p} pdej={6*sdj_p} $ output inverter, N a little smaller than P for equal edges
Ccw_cm cm vss {cw}
Ccw_tail tail vss {cw}
Ccw_a a vss {cw}
Ccw_o1 o1 vss {cw}
Ccw_o2 o2 vss {cw}
Ccw_inp inp vss {cw}
Ccw_inn inn vss {cw}
Ccw_out out vss {cw}
.ends phbuf
