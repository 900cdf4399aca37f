* tspc_dff: nine-transistor TSPC D flip-flop with discharge suppression, positive edge, qb = not d.
* After "Design of a CMOS Dual-Modulus Prescaler Using New High-Speed Low-Power TSPC D-Flip-Flops"
* (Oh, Lee, Kang, Park and Yu; translated title), section III, as its text describes the cell:
*   stage 1: node a charged by two series PMOS (gates d and clk), discharged by ONE NMOS on d alone,
*            so a moves only when d moves (no clocked device in its pull-down);
*   stage 2: Yuan-style: b precharged by clk low, evaluated through a and the clocked foot y;
*   stage 3: qb pulled up by b; pulled down through the clk device on top (Mn4), node c, the b
*            device (Mn5) and the same clocked foot y. Node c is precharged, never emptied, while
*            it matters: with d low, clk low, a high and b high, Mn2 and Mn5 charge y and c from
*            b's precharge device to about VDD - Vt, and Mn4 (clk low) keeps qb apart; with clk high
*            and qb high, Mn4 holds c at qb less a threshold. At a rising edge with d low, the
*            falling y drains b through Mn2 (three fins, gate at VDD) faster than it drains c
*            through Mn5 (gate b, falling), so c and qb lose little charge before b is low and Mp4
*            holds qb: the discharge suppression of the paper. With d high (a low), c and y are
*            low and qb falls through Mn4, Mn5 and Mn3 as clk rises.
* Design review R-18: the earlier output stage (b device on top, its own clocked foot under c) let
* c empty while clk was high and refill from the floating qb while clk was low, qb 0.70 -> 0.54 V
* with d held low (doc/notes/dff-discharge-suppression.md). The bench dff measures QB's departure
* from its rail with d held at 0 and at 1 over both clock phases, and clk-to-q.
* Lengths are Lmin (20n): the cell must toggle at 6 GHz at ss, 105 C, 0.665 V (presc45).
.subckt tspc_dff d clk qb vdd vss
Mp1 x  d   vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}   $ stage-1 pull-up, d side; 3 fins so the two-PMOS stack charges a in under T/4
Mp2 a  clk x   vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}   $ stage-1 pull-up, clk side; equal to Mp1 (series pair)
Mn1 a  d   vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ discharges a on d alone; 2 fins: fast a fall, and the d pin's load steadies the driving flop's floating qb
Mp3 b  clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ precharges b (and through Mn2, Mn5 the nodes y and c) within the clk-low half period
Mn2 b  a   y   vss nmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}   $ evaluates b when a is high; 3 fins against Mn5's 2 so b falls before c drains (suppression)
Mn3 y  clk vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ clocked foot shared by b and qb; 4 fins: it sinks both and sets both clk-to-q edges
Mp4 qb b   vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ qb pull-up; 2 fins: b's rise couples through it into the floating high qb (with clk's through Mn4, at most 8.2 % of VDD above VDD, bench dff)
Mn4 qb clk c   vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ clocked top of the pull-down; 1 fin: clk's fall couples through it into a floating low qb (at most 8.1 % of VDD below 0 V, bench dff)
Mn5 c  b   y   vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ b device under the precharged node c; 2 fins, weaker than Mn2
Cx x  vss {cw}
Ca a  vss {cw}
Cb b  vss {cw}
Cy y  vss {cw}
Cc c  vss {cw}
.ends tspc_dff
