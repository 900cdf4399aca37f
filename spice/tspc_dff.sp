* tspc_dff: nine-transistor TSPC D flip-flop with discharge suppression, positive edge, qb = not d.
* After "Design of a CMOS Dual-Modulus Prescaler Using New High-Speed Low-Power TSPC D-Flip-Flops"
* (Oh, Lee, Kang, Park and Yu; translated title), section III, as its text describes the cell:
*   stage 1: node a charged by two series PMOS (gates d and clk), discharged by ONE NMOS on d alone,
*            so a moves only when d moves (no clocked device in its pull-down);
*   stage 2: Yuan-style: b precharged by clk low, evaluated through a and clk in series;
*   stage 3: qb pulled up by b; pulled down through the b device on top and the clk device at the
*            bottom, so node c between them is precharged to qb (less one threshold) while clk is low.
*            When clk rises with d low, a falling b must first drain c before qb can move: the
*            discharge suppression that stops the glitch of the plain Yuan output stage.
* Lengths are Lmin (20n): the cell must toggle at 6 GHz at ss, 105 C, 0.665 V (presc45).
.subckt tspc_dff d clk qb vdd vss
Mp1 x  d   vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}   $ stage-1 pull-up, d side; 3 fins so the two-PMOS stack charges a in under T/4
Mp2 a  clk x   vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}   $ stage-1 pull-up, clk side; equal to Mp1 (series pair)
Mn1 a  d   vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ discharges a on d alone; one fin beats a two-PMOS stack of 3
Mp3 b  clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ precharges b within the clk-low half period
Mn2 b  a   y   vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ evaluate b when a is high (d was low)
Mn3 y  clk vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ clocked foot of stage 2, sized with Mn2 for a fast b fall (sets qb rise)
Mp4 qb b   vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}   $ qb pull-up; 3 fins for the qb rise into the next flop's gates
Mn4 qb b   c   vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ upper output NMOS on b: c under it is the precharged node
Mn5 c  clk vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ clocked foot of the output stage
Cx x  vss {cw}
Ca a  vss {cw}
Cb b  vss {cw}
Cy y  vss {cw}
Cc c  vss {cw}
.ends tspc_dff
