# CPU a job against the plan's column: div and model stay over it, phases at its edge

**What is over.** The architecture's plan ("Benches and figures", CPU-min column; design review
R-17) gives each CI job a CPU allowance; the column sums to 183 CPU-minutes, about 220 with the
four faults, for 30 to 35 minutes of wall time on 8 cores. The CI run of 8296c0a on a clean clone
(2026-12-22, SIGNOFF PASS) took 1590 s of wall time and 169 CPU-minutes in all, build, tests and
faults included (user and system time of `.ci/run` and every process it waited for, by
/usr/bin/time): the budget holds as a sum. A job at a time, from the CPU time of each simulator
process sampled every 3 s during that run (a process's last 3 s and any shorter process are not
counted, so short-run benches read low), three benches take more than their column:

| bench | plan | in the CI run of 8296c0a | other runs |
|---|---|---|---|
| div | 2 CPU-min a point | 3.0 to 3.3 a point (two long transients: the sampling misses at most 6 s) | 2.8 to 2.9 with `-j 2` at one corner; CI runs of 5904302 and 50afa5d: 2.9 to 3.2 |
| phases | 8 CPU-min a corner | 8.8 to 9.8 minutes of wall time a corner at load 10 (one ngspice at a time; sampled 4.4 to 5.0, which misses up to 3.4 over its 68 to 70 runs) | 7.2 to 7.8 at load 4 to 5 (`signoff sim ... phases --corner tt,ss,ff -j 3`, one ngspice each: its CPU) |
| model | 5 CPU-min a corner | tt 8.4, ss 5.7, ff 6.7 (two workers; its runs are long) | 9.8 at tt, load 2 to 3 (`signoff sim signoff/pll.toml model --corner tt`) |

The rest are within their column in that run (loop 12.3 to 13.0 of 20, ring 1.7 to 1.9 of 2, bias
0.9 to 1.0, cp 0.6 to 0.8 and pfd 0.5 to 0.6 of 1.5 a point; flow 7.5 of 10 in an earlier run: its
tools were not sampled). CI's wall time, the review's test for R-17, is within its 30-minute aim.
Every figure here is a cost of the schematic benches; none is a figure of a row.

**Attempts, each recorded with what was changed and what it gave.**

div (doc/notes/div-bench-cost.md):
1. Each transient stopped after the judged periods, 5 ps largest step at 6.0 GHz, power over the
   judged periods, a plain deck: 10.6 to 7.7 CPU-minutes a point (five judged periods).
2. A larger largest step (10 and 15 ps at 3.0 GHz, 10 and 20 ps at 6.0 GHz): the step collapsed
   at the clock driver's inner node, with every solver and tolerance tried. Not taken.
3. One transient a frequency stepping N through the pins, each N judged over its own five fb
   periods: 3.98 to 2.92 CPU-minutes a point side by side on one header (-27 %), figures within
   0.02 %.
4. A larger step at 3.0 GHz only (8.33, 10 ps): 16 to 29 % less for that run, the fb edges moved by
   1.9 to 2.6 ps against a 2 ps run. Not taken.

phases (doc/notes/phases-bench-time.md, phases-start.md):
1. Operating points from an earlier run's state instead of cold: 0.3 to 0.5 s a run instead of 3.9
   to 4.9 s (60 runs a corner).
2. The seed's first run shortened (0.85 to 0.6 ns) and the band search's runs (1.05 to 0.8 ns).
3. A largest step of 4 ps instead of 3 ps: every spacing within 0.023 ps, 17 % less CPU a seed
   (31 to about 20 CPU-seconds a seed with the changes above).
4. The seeds' first correction with the nominal ring's secant over -+ 30 mV instead of the vctrl
   search's last two points: no seed needs a second correction at any corner (six at ff did), 7.2
   to 7.8 CPU-minutes a corner at load 4 to 5 (`signoff sim ... phases --corner tt,ss,ff -j 3`).

model (doc/notes/model-bench-measurements.md, model-isf-kicks.md, and below):
1. The ring table paused at zero crossings instead of fixed windows: a point costs 60 ps, the wait
   to the next crossing and one period, instead of a window sized for the slowest band at the
   slowest corner (about twice the period).
2. Eight charge kicks instead of twelve: 24 CPU-seconds less a run, rj_ps +0.84 % and the tail
   term 5 dB off. Not taken.
3. A larger largest step for the ring table (this note's run: benches/decks/ring-table.sp by hand
   in copies of the CI run's tt folder, 25 C, bands and points as the bench, three runs at once,
   load 3): 5 ps 163 CPU-seconds (the bench's step); 8 ps 158 s (-3 %), every f 0.14 to 0.72 %
   lower than at 5 ps; 10 ps 28.5 s, but the ring stopped after band 0 (f = 0 at 90 of the 96
   points). Not taken.
4. Workers: the tables and the blocks in three workers (wall time 12 to 17 minutes a corner to
   4.8 to 5.7 in CI; CPU unchanged); now two, as the signoff tool's notes allow (the third table at
   tt follows the noise chain; the tt parameters the same to the last digit as the CI run of
   50afa5d; 9.8 CPU-minutes, 6.1 minutes of wall time).

**Why each stays over (the analysis).**
- div: the definition asks for at least five consecutive fb periods at each N and both input
  frequencies: 495 judged clk periods a frequency. At about 62 (3.0 GHz) and 46 (6.0 GHz) time
  points a period, 3.3 Newton iterations a point and 211 BSIM-CMG devices (their evaluation is 90 %
  of the time), this form measured 2.8 to 2.9 CPU-minutes a point. Two minutes would need about
  ten points a clk period (the step already collapsed at 22 to 33 points a period at 3.0 GHz) or
  fewer devices (the divider is the bench's subject, its driver the real clock buffer).
- phases: the definition fixes 30 seeds, each measured at 4.75 GHz +- 0.5 % over at least 10 cycles:
  71 ns of measured window over the corner, on a deck of 640 devices at about 6.5 CPU-seconds a
  simulated nanosecond (load 8 to 10), is 7.7 CPU-minutes before any seed's first run, correction
  or settling; at load 4 to 5 the whole bench now fits the plan (7.2 to 7.8). Only 0 to 3 of 30 seeds fall within +- 0.5 % at the nominal vctrl (CI run of 50afa5d: tt 3, ss
  0, ff 2), so the first run can't be dropped; the loads are the row's point (design review R-7).
- model: one ring table (16 bands x 6 vctrl points of the loaded ring) is 163 CPU-seconds at tt;
  the corner needs it at its own temperature and at the other end(s) of 0..105 C (three at tt, two
  at ss and ff): 8.2 and 5.4 CPU-minutes before the blocks and the noise runs (about 1.6 more at
  tt: 9.8 in all). The plan's 5 is at or below the tables alone. Cutting them cuts what the rows
  rest on: five vctrl points instead of six raise the slope error from 7.7 to 14 % (the bandwidth
  and phase margin rows use the slope); tables at the far ends for only the bands the calibration
  picks (about half) would save about 2.7 CPU-minutes at tt and 1.4 at ss and ff, leaving about 7
  and 5.6.

**Best figures.** div 2.8 CPU-minutes a point, phases 7.2 to 7.8 a corner at load 4 to 5 (8.8
to 9.8 minutes of wall time in CI), model 5.7 to 8.4 a corner in CI; CI 1590 s and 169
CPU-minutes in all (the CI run of 8296c0a). These are a plan's allowances, not rows of the
specification or of the locked limits; the list of what is not met (signoff/pending) keeps the
row with these figures.
