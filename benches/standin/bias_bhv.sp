* Stand-in of bias (bench only): ideal currents, used until the block existed. Ports as spice/bias.sp.
.subckt bias_bhv en ibias iunit bias_ok vdd vss
I1 vdd ibias 20u
I2 vdd iunit 5u
Bok bias_ok vss V = v(en)
.ends bias_bhv
