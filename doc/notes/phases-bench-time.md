# phases bench: 9.7 to 13.2 CPU-minutes a corner against the plan's 8

**What failed.** The architecture's plan ("Benches and figures") gives the phases bench 8
CPU-minutes a corner. The bench as built takes 9.7 CPU-minutes at tt, 10.5 at ss and 13.2 at ff
(`signoff sim signoff/pll.toml phases --corner C` under /usr/bin/time, user + sys of the whole
bench, on a machine at a load of 8 to 10 on 8 cores). At ff six seeds of 30 needed the second
correction (about 16 CPU-seconds each), at ss one, at tt none: the first correction uses the
nominal slope K, and at ff the seeds' first frequencies lie further from 4.75 GHz. Its first cut, with a cold operating point for every run and a 3 ps step, measured about
31 CPU-seconds a seed (tt, seeds 1 and 2, hand runs outside signoff): about 17 minutes a corner.

**Cause.** The definition fixes the work: 30 seeds, each at 4.75 GHz +/- 0.5 % (a first run to
find the seed's frequency, then the run at the corrected vctrl) and a mean over at least 10 cycles
of the ring with its sixteen buffers and 40 loads, 640 BSIM-CMG devices. One Newton iteration of
this deck costs about 7 ms and a time point takes about 4 iterations: about 6.5 CPU-seconds a
nanosecond at a 3 or 4 ps step. The 30 measured windows alone (11.2 periods each, 2.36 ns) are 71
ns, about 7.7 CPU-minutes; the plan's 8 minutes leave nothing for the first runs, the settling,
the band and vctrl search or the operating points.

**Fix (what was done).**
- Operating points from an earlier run's state, not cold (doc/notes/phases-start.md): 0.3 to 0.5
  s each instead of 3.9 to 4.9 s (60 runs a corner).
- The seed's first run measures one period or more after 0.15 ns (0.6 ns in all, not 0.85 ns);
  its frequency only sets the Newton step, and the run that the spacing comes from is checked
  against 4.75 GHz +/- 0.5 % on its own 10 cycles.
- A largest step of 4 ps, not 3 ps (53 steps a period): every spacing_k within 0.023 ps of the
  3 ps run (tt, seeds 1 and 2), 17 % less CPU a seed.
- Band search runs of 0.8 ns measured (not 1.05 ns).
What is left is about 20 CPU-seconds a seed. A further cut would have to shorten the measured
window (the definition's 10 cycles), drop the first run (a prediction of each seed's frequency,
which the definition's "vctrl searched per seed" does not give), or lighten the deck (the loads
are the row's point: design review R-7).

**Runs.** Hand runs of the bench outside signoff at tt, 25 C (3 ps and 4 ps, seeds 1 and 2), and
`signoff sim signoff/pll.toml phases --corner tt|ss|ff` (schematic).

**Fourth change: the seeds' slope over their own span.** In the CI run of 50afa5d six seeds of
30 at ff (one at ss) needed a second correction, each a further long run (about 16 CPU-seconds):
the first correction's slope K was the secant of the vctrl search's last two points, a few mV
apart, while the seeds' first runs lie up to 11 % (typically 2 to 6 %) off 4.75 GHz, tens of mV
away. At ff that K was about 10 % under the seeds' own secants (6.1 to 6.8 GHz/V), so every
correction overshot by about a tenth of the seed's offset: -5.3 % became +0.85 %. K is now the
nominal ring's secant over VNOM -+ 30 mV (two short runs from the nominal run's state, about
4 CPU-seconds each; the bench prints it as k_ghz_per_v).
Measured (`signoff sim signoff/pll.toml phases --corner tt,ss,ff -j 3`, 2026-12-22, schematic,
the machine at load 4 to 5): K 6.17 (tt), 5.05 (ss), 6.46 (ff) GHz/V; every seed at every corner
within 4.75 GHz +- 0.5 % after one correction (corrections_max 1; long runs at ff 37 -> 31);
1366 CPU-seconds for the three corners, 7.2 (ss) to 7.8 (tt) minutes of wall time a corner (one
ngspice each: its CPU). err_max_ps tt 1.4045 (the same), ss 1.8313 (was 1.8270: seed 7 now ends
at another vctrl within the band of +- 0.5 %), ff 1.3825 (was 1.3960).
