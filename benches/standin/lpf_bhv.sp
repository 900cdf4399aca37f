* Behavioural stand-in of lpf (bench only): the same R, C1 and C2 with no preset switches; the
* deck presets it with .ic on vctrl and the R-C1 node rc. Ports as spice/lpf.sp.
.subckt lpf_bhv vctrl pre1 pre0 vdd vss
R1 vctrl rc {7.8k*rs}
C1 rc vss {7p*cs}
C2 vctrl vss {0.32p*cs}
.ends lpf_bhv
