* phbuf: CML-to-CMOS phase buffer, one a phase, and one a divider tap (architecture, Blocks;
* design review DR-4, R-7).
*
* Ports
*   inp inn    the two sides of one ring stage (CML, about vdd down to vdd - 0.37 V)
*   out        CMOS clock in phase with inp, to four lane samplers (or a divider tap)
*   vdd vss
*
* An NMOS pair (M1, M2) with a PMOS mirror load (M3, M4) turns the differential swing into one
* single-ended swing at o1, in phase with inp; two inverters restore the rails.
* Tail from a local reference (design review R-7), not from the ring: Rr feeds the diode Mr from vdd
* and the tail Mt mirrors it (16 fins against 4): 99 uA at tt, 68 uA at ss and 145 uA at ff (0 C; 2
* to 5 % less at 105 C; DC runs of this cell with the inputs at the ring's common level). Before,
* the tail's gate sat at the ring's common level (sensed through two resistors) and the tail was in
* triode: its current followed the ring's swing through both its gate and its drain, 52 uA at ss
* against 85 uA at tt. Now only the drain follows it: the tail is at the edge of saturation (at ss,
* 0 C its drain is at 0.138 V with Vgs - Vth = 0.152 V; gds/I = 3.2 /V, against (gm + gds)/I = 8.3
* /V before). The reference needs no start-up and no pin; Cnb holds the tail gate against the tail
* node's swing at twice the clock (coupled through Mt's gate-drain capacitance) and filters the
* reference's noise.
* Sizes are set by the delay sigma of DR-4 (<= 0.4 ps, DELVTRAND sigma 12 mV sqrt(20 nm/(L nfin))):
* the input pair stays at the DR-4 minimum (nfin 20 at 2 Lmin: each more fin loads the ring); the
* mirror load is nfin 20 at 8 Lmin: at 2 Lmin its threshold mismatch, at a low current density, was
* the largest term of the rising edge's delay sigma; the longer gate lowers both its sigma and its
* gm/I (30 seeds, one buffer, 4.75 GHz: 0.327 ps at tt, 25 C; 0.365 and 0.351 ps at ss, 0 and 105 C;
* design decks, doc/notes/phbuf-sigma-slow-cold.md). The mirror turns off more slowly than it turns
* on, so o1 falls later than it rises; the first inverter's PMOS (nfin 28 against the NMOS's 20)
* raises its threshold and the output inverter's NMOS is the stronger, which bring the duty to 48 to
* 49 % cold and 43 to 46 % hot (ideal CML drive, tt, ss, ff, 3.5 and 4.75 GHz;
* doc/notes/phbuf-duty.md).
.subckt phbuf inp inn out vdd vss
Rr vdd nb {8.2k*rs} $ reference: (vdd - Vgs) / 8.2 k, 30 uA at tt (22 uA at ss) into the diode Mr
Cnb nb vss {50f*cs} $ tail gate bypass: 50 fF against about 3 kohm of the diode, a pole near 1 GHz
Mr nb nb vss vss nmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p} $ reference diode; 4 Lmin and 4 fins keep the tail's mismatch a small term of the delay sigma
Mt tail nb vss vss nmos_lvt l=80n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p} $ tail: 16 fins against the diode's 4 (3.3 to 3.4 x its current: the tail's drain is low)
M1 a inp tail vss nmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ input pair, DR-4 minimum (nfin 20, 2 Lmin)
M2 o1 inn tail vss nmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ input pair, matched to M1
M3 a a vdd vdd pmos_lvt l=160n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ mirror load, diode side: nfin 20 (DR-4) at 8 Lmin for its mismatch
M4 o1 a vdd vdd pmos_lvt l=160n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ mirror load, output side: o1 rises with inp
M5 o2 o1 vdd vdd pmos_lvt l=40n nfin=28 asej={28*sdj_a} adej={28*sdj_a} psej={28*sdj_p} pdej={28*sdj_p} $ first inverter, PMOS above the DR-4 minimum: threshold up, o1's slower fall is seen earlier
M6 o2 o1 vss vss nmos_lvt l=40n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ first inverter, DR-4 minimum
M7 out o2 vdd vdd pmos_lvt l=20n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p} $ output inverter: four sampler loads; 10 fins keep its mismatch a small term
M8 out o2 vss vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p} $ output inverter, NMOS the stronger: out falls faster, for the duty
Ccw_nb nb vss {cw}
Ccw_tail tail vss {cw}
Ccw_a a vss {cw}
Ccw_o1 o1 vss {cw}
Ccw_o2 o2 vss {cw}
Ccw_inp inp vss {cw}
Ccw_inn inn vss {cw}
Ccw_out out vss {cw}
.ends phbuf
