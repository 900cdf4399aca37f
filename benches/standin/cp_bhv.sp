* Behavioural stand-in of cp (bench only): up sources and dn sinks code x iu into vctrl, with smooth
* switching on the up and dn levels. Ports as spice/cp.sp but with the unit current as a parameter.
.subckt cp_bhv up upb dn dnb vctrl vdd vss code=40 iu=0.5e-6
B1 vss vctrl I = {code*iu}*(0.5+0.5*tanh(40*(v(up)/v(vdd)-0.5)) - 0.5-0.5*tanh(40*(v(dn)/v(vdd)-0.5)))
.ends cp_bhv
