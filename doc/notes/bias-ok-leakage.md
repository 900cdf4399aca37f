# bias: bias_ok could read ready with the bias dead (design review R-9)

**What failed.** The first bias_ok was a window on the ratio of iunit to the core current: two
current comparators, a PMOS copy of one current against an NMOS copy of the other. With no current
at all each comparator node sat between the leakages of a PMOS of 8 fins and an NMOS of 1 fin, so
it read high: bias_ok could be high with the bias dead. Its bench loaded ibias with an 8-fin diode
and iunit with a bare diode, not the vco and the pump.

**Cause.** A comparison of two currents has no defined answer when both are zero; leakage decides.
And iunit = 0.06 VDD/Rb follows the supply, so on the start-up ramp it is within 5 % of final only
once the supply is; a window on current ratios says nothing about that.

**Fix.** Each current comparator is a copy of its current into a resistor to vss (300 kohm x rs),
which holds the node at vss with no current; a third comparator checks that the supply has
settled (an RC copy of the 0.6 VDD tap, tau 90 ns, against a 0.57 VDD tap: it stays low while the
supply still rises and goes high within about a tau after it stops). bias_ok = en AND the three.

**Failures on the way.** (1) The supply comparator first compared vdd's RC copy with a 0.95 VDD
tap directly: inputs at 0.67..0.70 V put the NMOS pair's tail at 0.37 V and its drains (PMOS
diode loads, 0.40 V) 30 mV above it, both devices in triode, and q never rose: bias_ok stayed low
at every point (bench bias, tt, both temperatures). The taps at 0.6 and 0.57 VDD put the inputs
near 0.4 V, as the iunit amplifier's. (2) tau = 110 ns would put bias_ok near 1.2 us at ss
(tau x 1.38; arithmetic, not a run): 90 ns. (3) With the core held dead the falling-with-temperature branch still gave
78 uA at 105 C: its amplifier's tail is off, its output gw floated up and the pass devices
conducted. gw is now pulled to vss by the start-up node su (high while the core is dead), and the
mirror gate pw to vdd while en is low (its 64-fin copy leaked 0.42 uA into the vco at 105 C).

**Bench.** Bench bias now loads ibias with the vco's input as spice/vco.sp has it (diode, filter,
bypass, tails' gates) and iunit with the pump cell, prints the delivered currents, whether
bias_ok rose before both were within 5 % of final (ok_early), and bias_ok with the core held
dead (ok_when_dead). `signoff sim signoff/pll.toml bias --corner tt,ss,ff` (schematic, final
sizes): start_ns 120 (ff 0 C) to 245 ns (ss 105 C); bias_ok rose 60 to 178 ns after both
delivered currents were within 5 % of final (ok_early 0 everywhere); with the core dead bias_ok
stayed low over the whole ramp at every point (ok_when_dead 0), and the dead bias leaked 7 nA
(ss 0 C) to 1.0 uA (ff 105 C) into the vco's input.
