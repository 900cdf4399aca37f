# bias: ngspice time step collapses at the bias_ok edge

**What failed.** The bias start-up bench (1 us supply ramp, en high) stopped with "Timestep too
small ... trouble with node en" at tt 0 C, ss 0 C and ff 0 C, each time at the instant bias_ok
rises (0.54..0.68 us). The 105 C runs passed. Moving the enable to an internal buffer only moved
the message; extra capacitance on en, gmin, reltol, abstol, rshunt, chgtol and gear did not help.

**Cause.** Not a circuit fault (the waveforms up to the stop are clean and the tt 25 C run is
fine): the step control of ngspice with the BSIM-CMG model loses the fast NAND3 and output edge
after a long (0.5 ns) step, at cold. The same collapse showed in the lpf bench (nodes held at
exactly zero drain-source voltage while a large gate switched) and in the cp bench when its
maximum step was raised from 20 ps to 100 ps.

**Fix.** The bench's maximum step is 0.05 ns (40 000 points over 2 us, a few seconds); the
figures at 0.2 ns and 0.05 ns agree where both run. Point values of a current just after en falls
rang with the trapezoidal rule (+-250 nA), so ibias_off_na is a 100 ns average.

**Run.** `signoff sim signoff/pll.toml bias --corner tt|ss|ff` (schematic), both temperatures.

**Later (cp bench, ff 0 C).** With the pump attached, the cp tracking run stopped at ff 0 C with
"Timestep too small ... trouble with node xb.enb" (the bias's enable inverter output, static at
0 V). Not the bias: xb.enb is only the first node of that deck that fails the voltage tolerance when
the Newton iteration does not converge, and the iunit amplifier does not move through the pump's
kicks. The cause was the step at the pump's steering edges; see cp-step-stall.
