# loop: the settling run stalls on the pfd's reset release at tt and ff

**What failed.** After the pfd's reset moved to an AOI21 into a gate capacitor (design note "pfd:
the reset pulse at twice the wire load"), `signoff sim signoff/pll.toml loop` (2026-12-22,
schematic) stopped at tt and ff: "Timestep too small; time = 5.44e-10 ... trouble with node refin"
in the settling run, at both of its breakpoint settings (6 and 4 ps windows). ss ran through
(lock_err_ps 8.14).

**Cause.** The run enables the pump at 0.5 ns (en 0 -> vdd in 20 ps). With en high the AOI releases
rstb, which charges the new gate capacitor Mcrs; the waveforms of a run to 0.6 ns (the bench's own
header and values, by hand) show rstb at 0.22 V at 0.531 ns and the next step, 12.8 ps long, landing
at 0.544 ns with rstb at 0.51 V, where trap's step control failed. The bench's breakpoint windows
begin at 0.85 ns, around the reference edges: the release had none. The node ngspice named (refin,
the reference's input, idle then) was only the first that failed its test.

**Fix.** en's PWL carries corners every 4 ps from 0.52 to 0.62 ns (en stays at vdd: they are
breakpoints only) in benches/decks/loop-settle.sp and loop-settle-standin.sp. By hand at tt, the
same deck with the corners ran through 2 ns.

**Runs.** `signoff sim signoff/pll.toml loop --corner tt,ff` after the fix (schematic): see the
loop's figures in the README's table of the CI run.
