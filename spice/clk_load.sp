* clk_load: the clock pin load of presc45 in real gates, for a divider-tap buffer that drives no
* prescaler (spice/pll.sp, benches/ring_dut.sp: taps 1..7; design review R-7).
*
* Ports
*   in         the tap buffer's output
*   vdd vss
*
* The divider's clock input is presc45's clk and nothing else (spice/divider.sp puts no device and no
* wire capacitance of its own on it), and presc45's clk drives four gates in each of its three flops
* (F1 the tspc_dff cell, F2 and F3 the merged-gate flops, which keep the cell's clocked devices
* device for device), all l=20n:
*   pmos_lvt nfin 3 (stage-1 clk PMOS, Mp2), pmos_lvt nfin 2 (stage-2 precharge, Mp3),
*   nmos_lvt nfin 4 (clocked foot shared by stage 2 and the output, Mn3),
*   nmos_lvt nfin 1 (output clk device on top of node c, Mn4).
* Here the same 12 gates, each with drain and source on its own rail: gate capacitance in inversion
* when on, as in the flops, where the clocked devices conduct to a rail or to a held node. What this
* leaves out is the Miller part of the drains that swing in the flops (a, b, qb, which also makes
* the real pin's load change with the prescaler's state). Checked against the running divider
* (N 19), two tap buffers from one CML source at 4.75 GHz (design decks, schematic): the same
* supply charge a cycle within 0.1 % (30.5 fC at tt, 25 C; 23.3 fC at ss, 105 C; 42.5 fC at ff, 0 C);
* the tap into the divider switches 0.14 to 0.46 ps earlier on rising edges and 0.12 to 0.24 ps
* earlier on falling edges than the tap into clk_load. That moves only the edge of tap 0, which
* clocks no lane: a fixed delay in fb (spice/pll.sp says why the divider's clock has its own tap).
* Keep in step with presc45 and tspc_dff: same types, fins and lengths; the tap buffers' outputs
* carry one each, with the same wire load.
.subckt clk_load in vdd vss
Mp1a vdd in vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ flop 1 stage-1 clk PMOS
Mp2a vdd in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 1 stage-2 precharge PMOS
Mn1a vss in vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}  $ flop 1 clocked foot of stage 2 and the output
Mn2a vss in vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}  $ flop 1 output clk device over node c
Mp1b vdd in vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ flop 2 stage-1 clk PMOS
Mp2b vdd in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 2 stage-2 precharge PMOS
Mn1b vss in vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}  $ flop 2 clocked foot of stage 2 and the output
Mn2b vss in vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}  $ flop 2 output clk device over node c
Mp1c vdd in vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ flop 3 stage-1 clk PMOS
Mp2c vdd in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 3 stage-2 precharge PMOS
Mn1c vss in vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}  $ flop 3 clocked foot of stage 2 and the output
Mn2c vss in vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}  $ flop 3 output clk device over node c
.ends clk_load
