* clk_load: the clk pin load of presc45 in real gates, for a clock buffer that drives no prescaler.
* presc45's clk drives, in each of its three flops (stage 1, 2 and 3 clock devices of the
* nine-transistor TSPC cell, the merged-gate flops keep them device for device):
*   pmos_lvt nfin 3 (stage-1 clk PMOS), pmos_lvt nfin 2 (stage-2 precharge),
*   nmos_lvt nfin 2 (stage-2 foot), nmos_lvt nfin 2 (stage-3 foot), all l=20n.
* Here the same 12 gates, each with drain and source on its own rail (gate capacitance in
* inversion when on, as in the flops where the clocked devices conduct to a rail or a held node).
* Keep in step with presc45: same types, fins and lengths.
.subckt clk_load in vdd vss
Mp1a vdd in vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ flop 1 stage-1 clk PMOS
Mp2a vdd in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 1 stage-2 precharge PMOS
Mn1a vss in vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 1 stage-2 clocked foot
Mn2a vss in vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 1 stage-3 clocked foot
Mp1b vdd in vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ flop 2 stage-1 clk PMOS
Mp2b vdd in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 2 stage-2 precharge PMOS
Mn1b vss in vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 2 stage-2 clocked foot
Mn2b vss in vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 2 stage-3 clocked foot
Mp1c vdd in vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}  $ flop 3 stage-1 clk PMOS
Mp2c vdd in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 3 stage-2 precharge PMOS
Mn1c vss in vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 3 stage-2 clocked foot
Mn2c vss in vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}  $ flop 3 stage-3 clocked foot
.ends clk_load
