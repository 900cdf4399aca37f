# cp bench: the tracking run stalls at the steering edges at ff 0 C ("trouble with node xb.enb")

**What failed.** The cp tracking run (bias feeding the pump, 20 ps bench edges through inverters)
stopped at ff 0 C with "Timestep too small ... trouble with node xb.enb" at 1.156 ns, while the
first steering pulses end (up and dn fall together at 1.15 ns). Raising the largest step to 20 ps
or 10 ps, xmu, KLU, gmin, tolerances and gear did not help; the bias's iunit amplifier was
suspected.

**Cause.** The step control of ngspice with the ASAP7 models at a fast edge, as in the loop bench
(loop-step-windows) and the prescaler bench (presc-step-stall): the first 6 ns at ff 0 C stopped
with a largest step of 20 ps and 10 ps, and ran with 5, 3, 2, 1 and 0.5 ps; over 40 ns, 4 ps
stopped again (13.0 ns, the next dn edge) and 2 ps ran. It is no oscillation of the bias: up to the
stop v(xb.g), v(xb.r) and v(iunit) move by less than 1 uV through the pump's kicks, and the core
(vbn, x2) by nanovolts. The node that ngspice names is no clue: xb.enb is the first node of the
deck after the sources (vdd, en), sits at 0.3 uV and so fails the absolute voltage tolerance first
whenever the Newton iteration as a whole does not converge; tying enb to vss only moved the name to
eni, the next node, and a ten times larger vntol (diagnosis only) still named enb.

**Also found.** The code sources of the bench were wrong above 100 ns: the levels were put in by
editing the PWL text (" 1" to {vdd}), which also turned times such as 1.64e-07 into
"{vdd}.64e-07" (ngspice: "non-increasing PWL time points"). The levels are now written as words
when the text is made.

**Fix.** In the bench (benches/cp.sh): the largest step stays 20 ps, and a bench source Vbrk (into
its own resistor, tied to nothing else) puts breakpoints every 2 ps from 20 ps before to 300 ps
after each cycle's first steering edge and around each code step, so ngspice steps at 2 ps or less
through every fast edge. Codes 20..22 at ff 0 C ran (three levels, 75 s).

**Run.** `signoff sim signoff/pll.toml cp --corner ff` (schematic) after the fix, both temperatures
to their end: track_err_mv 7.19 (0 C), 9.35 (105 C); icp_ua_code40 26.67, 27.49;
updn_mismatch_pct 0.38, 2.12; updn_mismatch_window_pct 6.36, 9.40 (over its 3 % limit: a pump
sizing matter, not this failure). 16.5 minutes for the two temperatures side by side. tt and ss
were not rerun after the change (the code sources were wrong above 100 ns in every earlier run).

**Later.** Since every device has junction areas (design review R-2) the tracking run (20 ps
edges, largest step 200 ps) no longer stalls at ff 0 C or anywhere else; the breakpoint windows are
gone. The stall is still there for slower edges: the quasi-static dc run stopped at ff 0 C with
100 ps and 1 ns edges and ran with 20 ps ones (doc/notes/cp-bench-time.md).
