* RC-loaded pulse: a real wrdata file for the pllmeas tests
* Made with: ngspice -b meas-rc-pulse.sp (in this folder). 500 ohm into 10 fF: tau 5 ps, so v(out)
* crosses 0.35 V 4.74 ps after v(in) on a 20 ps ramp; each edge moves 7 fC.
V1 in 0 pulse(0 0.7 0.1n 20p 20p 0.2n 0.5n)
R1 in out 500
C1 out 0 10f
.tran 10p 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata meas-rc-pulse.txt v(in) v(out) i(v1)
.endc
.end
