# lpf: time step collapse on preset edges at 0 C, and the ss settling

**What failed.** (1) The lpf preset bench stopped with "Timestep too small ... trouble with node
vctrl" at ss 0 C and ff 0 C, 10..44 ps after a preset edge, with vctrl resting at the tap (the
preset gates at zero drain-source voltage while their 112-fin gates switch). 10 C and above ran.
Removing the transmission gates removed it; halving their width, gmin, itl4, trtol, xmu, rshunt,
gear and slower bench edges did not. (2) At ss the first sizing (500 ohm ladder, 64-fin gates to the
R-C1 node) settled to 3.9 mV 10 ns after a step, over the 2 mV of design review DR-5.

**Cause.** (1) Step control with the BSIM-CMG model at cold on a node held at exactly zero Vds
when a very fast edge reaches a very wide gate; not a circuit fault. (2) (R_tap + R_gate) x C1 was
3 ns at ss: the taps' source resistance plus ~200 ohm of gate at mid-rail (0.33 V of drive).

**Fix.** (1) The select buffers are small on purpose (~150 ps edges into the gates): ss 0 C then
runs. With the disabled pump attached, ff 0 C first failed at the operating point (a .nodeset of
vctrl at VL mends that) and still collapsed at the first VH -> VM step (1000 ns), and tt 0 C
failed too. Two bench causes, no circuit fault:
- The step. The bench's largest step was 50 ps, over the ~3 ps at which the models stall the step
  control at a fast edge (as in the loop, prescaler and cp benches). The bench now puts
  breakpoints every 2 ps from 20 ps before to 600 ps after each preset edge (a bench source Vbrk
  into its own resistor) and keeps 50 ps elsewhere. The ff 0 C deck without them still stops at
  1000.01 ns; with them it runs to 1400 ns.
- The operating point. At tt 0 C and ff 0 C the transient's own operating point fails ("transient
  op failed", every node NaN) even with the .nodeset, while a plain op of the same netlist
  converges (tt 0 C: vctrl 0.2111 V). The bench retries a failed run by that op in a deck of its
  own, its node voltages written as .ic lines (wrnodev), and the transient from them (uic); last,
  from vctrl and rc at VL and the rest at 0 V. The failed logs are kept (*.fail.log); a run that
  fails every way still exits 1.
Runs after the fix (schematic, disabled pump attached; tt 0 C and ff 0 C start through the op
retry): `signoff sim signoff/pll.toml lpf --corner tt`: settle_mv 0.109 (0 C), 0.0723 (105 C);
`--corner ff`: settle_mv 0.0016 (0 C), 0.0749 (105 C). ss was not rerun after this change.
(2) Ladder 400 ohm (1.75 mA, only while a preset is on) and 96-fin gates to the R-C1 node:
settle_mv 1.3 (ss 0 C), 1.4 (ss 105 C), 0.1 (tt).

**Run.** `signoff sim signoff/pll.toml lpf --corner tt|ss|ff` (schematic), with the disabled pump
(cp and bias) on vctrl.

**Later.** Since every device has junction areas (design review R-2) the bench runs at every corner
without the breakpoint windows, with a largest step of 200 ps (settle_mv at ss 105 C: 1.4541 against
1.4559 mV at 20 ps), its steps 100 ns long, and the pump biased (design review R-10); the
operating-point retries stay.
