* presc45: synchronous 4/5 dual-modulus prescaler of three nine-transistor TSPC flip-flops
* ("Design of a CMOS Dual-Modulus Prescaler Using New High-Speed Low-Power TSPC D-Flip-Flops",
* Oh, Lee, Kang, Park and Yu; translated title, Fig. 12, the synchronous 4/5 stage).
* mc high = divide by 5, mc low = divide by 4. No reset: the state machine below reaches its one
* cycle from every one of its 8 states (checked by enumeration), so it needs no rstb.
*
* Each flop gives qb+ = (its stage-1 gate of the inputs), so with the states o1 o2 o3:
*   o1+ = not o2                 F1, the plain tspc_dff cell
*   o2+ = not (o3 and n1)        F2, NAND merged into stage 1, n1 = not o1
*   o3+ = not (o1 and mc)        F3, NAND with mc merged into stage 1
* mc low: o3 = 1, so o2+ = o1, o1+ = not o2: a two-flop Johnson ring, divide by 4.
* mc high: o3+ = not o1 adds the fifth state: 00-1, 10-1, 11-0... (o1 o2 o3), divide by 5.
* A loop of inverting flops needs one odd inversion: the static inverter n1 (the only gate
* outside a flop). The two gates merge into stage 1 of F2 and F3 as follows: the d PMOS of the
* nine-transistor cell becomes two parallel PMOS (one per input) and its single d NMOS becomes two
* series NMOS, so node a stays charged by PMOS in series with the clk PMOS and discharged by NMOS
* driven by the data inputs alone (no clocked device in the stage-1 pull-down), as in the cell.
* Stages 2 and 3 of F2 and F3 are the cell's, device for device (its output stage over the
* precharged node c, design review R-18), so every flop presents the same clk load: per flop
* pmos_lvt nfin 3 + nfin 2 and nmos_lvt nfin 4 + nfin 1, all l=20n (clk_load must match).
* The bench presc judges each flop's qb while it holds (presc.node_droop_pct).
* out = not o2 through an inverter that isolates the critical loop from the divider's input.
* Lengths are Lmin (20n): the loop must close at 6 GHz at ss, 105 C, 0.665 V.
.subckt presc45 clk mc out vdd vss
* F1: plain cell
Xf1 o2 clk o1 vdd vss tspc_dff
* parity inverter, the one static gate in the loop
Mpi n1 o1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ drives the two F2 stage-1 gates; 2 fins keep its delay near 5 ps
Mni n1 o1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ NMOS half strength: balances the rise and fall of n1
* F2: o2+ = nand(o3, n1)
Mp21 x2 o3  vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ parallel PMOS of the merged NAND, as the cell's d PMOS
Mp22 x2 n1  vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ parallel PMOS of the merged NAND
Mp23 a2 clk x2  vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ clk PMOS of stage 1, as the cell's Mp2
Mn21 a2 n1  s2  vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ series NMOS of the NAND: 2 fins each, the pair about one fin (the cell has 2); the loop still closes at 10 GHz, every corner (bench presc)
Mn22 s2 o3  vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ series NMOS of the NAND (o3 settles early: bottom)
Mp24 b2 clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ stage 2 as the cell: precharge of b (and of y, c through the evaluate devices)
Mn23 b2 a2  y2  vss nmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ stage 2 evaluate, 3 fins as the cell's Mn2
Mn24 y2 clk vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}  $ clocked foot shared by b and the output, as the cell's Mn3
Mp25 o2 b2  vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ output pull-up as the cell
Mn25 o2 clk c2  vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}  $ output clk device on top of the precharged node c, as the cell's Mn4
Mn26 c2 b2  y2  vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ output b device under c, onto the shared foot, as the cell's Mn5
* F3: o3+ = nand(o1, mc)
Mp31 x3 o1  vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ parallel PMOS of the merged NAND
Mp32 x3 mc  vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ parallel PMOS of the merged NAND (mode control)
Mp33 a3 clk x3  vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ clk PMOS of stage 1, as the cell's Mp2
Mn31 a3 o1  s3  vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ series NMOS of the NAND, o1 (late) on top next to a
Mn32 s3 mc  vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ series NMOS of the NAND, mc (slow, from the counters) at the bottom
Mp34 b3 clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ stage 2 as the cell: precharge of b (and of y, c through the evaluate devices)
Mn33 b3 a3  y3  vss nmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ stage 2 evaluate, 3 fins as the cell's Mn2
Mn34 y3 clk vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}  $ clocked foot shared by b and the output, as the cell's Mn3
Mp35 o3 b3  vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ output pull-up as the cell
Mn35 o3 clk c3  vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}  $ output clk device on top of the precharged node c, as the cell's Mn4
Mn36 c3 b3  y3  vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ output b device under c, onto the shared foot, as the cell's Mn5
* output inverter
Mpo out o2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ drives the divider's input buffer (one inverter, nfin 2/1)
Mno out o2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ half the PMOS fins, as the parity inverter
Co1 o1 vss {cw}
Co2 o2 vss {cw}
Co3 o3 vss {cw}
Cn1 n1 vss {cw}
Cx2 x2 vss {cw}
Ca2 a2 vss {cw}
Cs2 s2 vss {cw}
Cb2 b2 vss {cw}
Cy2 y2 vss {cw}
Cc2 c2 vss {cw}
Cx3 x3 vss {cw}
Ca3 a3 vss {cw}
Cs3 s3 vss {cw}
Cb3 b3 vss {cw}
Cy3 y3 vss {cw}
Cc3 c3 vss {cw}
.ends presc45
