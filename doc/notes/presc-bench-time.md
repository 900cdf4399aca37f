# presc bench: 3.5 to 4.6 CPU-minutes a job against a plan of 2 (design review R-12, R-17)

**What failed.** The presc bench took 3.5 to 4.6 CPU-minutes a job (one corner, one temperature)
against the architecture's 2 ("Benches and figures", CPU column), the longest of the block benches
that run before the loop in CI. Rerun on a loaded machine (load 8 to 10 on 8 cores):
3.65 CPU-minutes a job at tt and 3.76 at ss.

**Cause.** (1) Every transient began with an operating point in which ngspice's dynamic and then
true gmin stepping both failed before source stepping found the point: 1.2 s of a 3.4 s run
(tt 0 C, 4.8 GHz, divide by 4), in each of the 48 to 50 transients of a job. (2) Each grid run
was 4 + 11 x modulus clk periods long, room for 10 judged output periods. (3) The six hold-level
runs at a 1 ps step were 23 clk periods long.

**Fix.** All in benches/presc.sh and its plain deck benches/decks/presc-run.sp; every grid point
is still simulated in both moduli, a dead output is still a failing point, and the step is as
before (T/50 and at most 8 ps on the grid, 1 ps for the hold levels).
- `.option gminsteps=0`: the operating point goes straight to source stepping, which finds the
  same point (tt 0 C, 4.8 GHz: every output edge the same to 1e-18 s, power the same).
- 4 judged output periods a modulus instead of 10 (4 + 5 x modulus clk periods a run): four
  whole count cycles, each state entered from its predecessor four times. presc45 holds no state
  but its three flops and every dynamic node is precharged or evaluated each clk period, so a
  cycle that repeats exactly repeats for good.
- Hold runs of 4 + 2 x modulus clk periods (two whole count cycles after the first three
  periods): the peak is the same in every cycle (ff 0 C, 2.6 GHz, 23-period waveforms cut at 9,
  11, 13, 16 and 23 periods: 8.397 % (divide by 4) and 8.138 % (divide by 5) in each).
- No retry repeats a step: the last retry is without an operating point at a step not yet tried
  (grid 0.5 ps, hold 0.25 ps).

**Runs** (`signoff sim signoff/pll.toml presc --corner C -j 1`, schematic, same machine load):

| corner | before: CPU-min a job | after | figures before | figures after |
|---|---|---|---|---|
| tt | 3.65 | 1.90 | 10 / 1 / 0 / 8.148, 7.497 / 7.4336, 7.9812 | 10 / 1 / 0 / 8.148, 7.497 / 7.4367, 7.9841 |
| ff | (CI: 4.6) | 1.92 | 10 / 1 / 0 / 8.397, 7.738 (CI) | 10 / 1 / 0 / 8.397, 7.738 / 8.943, 9.397 |
| ss | 3.76 | 1.83 | 10 / 1 / 0 / 7.908, 7.34 / 6.531, 6.842 | 10 / 1 / 0 / 7.908, 7.34 / 6.533, 6.845 |

(figures: fmax_ghz / fmin_ghz / glitches / node_droop_pct at 0 C, 105 C / power_uw at 0 C, 105 C.)
Before and after at ss, both temperatures: every grid point's verdict (ratio and glitches, both
moduli) the same, and every hold run's level the same to 0.001 % of VDD; at tt and ff every point
worked before and after. The power moves by 0.04 % (its window is now 4 output periods instead of
10). At ff 0 C five runs of a job (1.0, 2.6 and 2.8 GHz) still stall at their first step and go
again at 4 ps. The ff "before" is the CI run of commit 8382474 and the earlier rerun recorded in
doc/notes/presc-grid-every-point.md.
