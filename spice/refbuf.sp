* refbuf: reference input buffer, two inverters, non-inverting.
*
* Ports: in out vdd vss
* Driven through 500 ohm with 20 ps edges from the 250 MHz source; out drives the pfd's ref input
* (about 4 fins of gate). The first stage is small so that the 500 ohm source sees little load
* (3 fins each side, ~0.3 fF: a 500 ohm x 0.3 fF corner far above the 20 ps edge); the second is 2x
* the first for a fast, steep edge at the pfd (slew sets how much device noise becomes jitter).

.subckt refbuf in out vdd vss
Mp1 mid in vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}     $ input stage: light load on the 500 ohm source
Mn1 mid in vss vss nmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}     $ input stage, P and N fins equal (similar drive in ASAP7)
Mp2 out mid vdd vdd pmos_lvt l=20n nfin=6 asej={6*sdj_a} adej={6*sdj_a} psej={6*sdj_p} pdej={6*sdj_p}    $ output stage, fan-out 2: steep edge into the pfd
Mn2 out mid vss vss nmos_lvt l=20n nfin=6 asej={6*sdj_a} adej={6*sdj_a} psej={6*sdj_p} pdej={6*sdj_p}    $ output stage
Cw1 mid vss {cw}
.ends refbuf
