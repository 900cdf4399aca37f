# The all-transistor settling run (make loop-full) at tt, ss and ff

**Rerun at tt, 2026-12-23** (this tree's loop bench and model; circuits unchanged since a1d6d22):
`make loop-full` (tt, schematic, one ngspice thread; the tree of 29ca8f6, whose circuits,
loop bench and model are those of the CI run of 04f5bbf), 3786 CPU-seconds for the full run
(4105 s of wall time, the machine at a load of 1 to 13 from a CI run beside it). lock_err_ps =
5.36 ps, as in the run of a1d6d22 below. `make loop-compare` against the split run of the CI run
of 04f5bbf at tt (band 12, code 48): full against split 3.03 %; the model's replay of the full
run's step against it 2.66 % (was 3.53 % below: the model now carries the pump's switching charge
at each reset, cp.q0, so its replay settles to the offset as the transistors do;
doc/notes/loop-cycles-replay-offset.md). ss and ff were not rerun: their record below is of the same
circuits with the model before cp.q0.

The runs below are the record of the earlier trees.

**Run.** `make loop-full` at the typical corner (tt, 0.70 V, 25 C; schematic, every block on
transistors: pfd, cp, lpf, refbuf, bias, the ring with its sixteen phase buffers and loads, the
divider), on the tree of commit a1d6d22 (the filter of R 7.8 kohm, C1 7 pF, C2 0.32 pF, K0 504,
the pfd's reset into a gate capacitor: the circuits of the CI runs of 5904302 and 50afa5d),
2026-12-22, in a clean clone, one ngspice thread, through a copy of the configuration with
patience = 5 (the loop bench's 60-minute time-out is too short for this run). The fit and run A as
the loop bench makes them (band 12, trim code 48), then from run A's end state the reference 200 ps
ahead of the divider's edges, 0.5 us. The full run took 4026 CPU-seconds (67 minutes; the machine
at a load of 1 to 5 from other runs), the bench 4182 s of wall time.

**Figures.** lock_err_ps = 5.36 ps (greatest abs(t_fb - t_ref) over the last 10 reference cycles;
limit 10), against 6.10 ps of the split run of the same circuits (CI run of 50afa5d, tt).

**Against the split run and the model** (`make loop-compare LOOP_FULL_DIR=... LOOP_SPLIT_DIR=...`,
benches/loop_compare.sh, on that run and on the split run of the CI run of 50afa5d at tt, the
same circuits, band and trim code): the greatest difference of theta(k) between the full and the
split run, over the greatest abs theta of the full run (199.8 ps, the step), is 3.03 %; the loop
model's replay of the full run's own step and start gives model_err_pct = 3.53 % against it (row
model_agreement: at most 20 %; the split run's own replay in that CI run: 4.36 %). The three agree
within the 20 % row.

**Exit status.** `signoff sim` ended with status 1 on the configuration's copy (and so did `make
loop-full`): the full run prints lock_err_ps alone among the loop's figures, so the rows loop_count,
loop_sign, ref_spur, power and model_agreement print "not measured" (they come from the split run's
cycles and replay, which this run does not make). lock_typical, lock_corners (at tt) and loop_trim
printed "met".

**Earlier record.** The same run on the tree of commit ab9bd09 (R 12 kohm, C2 = C1/20, K0 240,
before the jitter row's third attempt) gave lock_err_ps 4.77 ps, full against split 3.08 % and
model against full 4.09 %; its time was not recorded beyond a first try stopped by the 60-minute
time-out (the estimate then was about 2.3 hours, design note on the loop slice's timing).

**At ss and ff.** The same run on the same tree, `LOOP_FULL=1 signoff sim build/loop-full.toml
loop --corner ss,ff -j 2` (the make target's command with LOOP_FULL_CORNER=ss,ff, into its own
folder), 2026-12-22, two ngspice side by side (load 2): the full runs took 3579 CPU-seconds (ss)
and 3956 (ff); signoff sim ended with status 1 for the same reason as at tt. Compared by `make
loop-compare` with the split runs of the CI run of 50afa5d at the same corner (same band and trim
code):

| corner | band, code | full lock_err_ps | split lock_err_ps | full against split | model against full | split's own model_err_pct |
|---|---|---|---|---|---|---|
| tt (25 C) | 12, 48 | 5.36 | 6.10 | 3.03 % | 3.53 % | 4.36 % |
| ss | 15, 54 | 7.19 | 8.14 | 1.83 % | 4.48 % | 5.49 % |
| ff | 10, 44 | 3.40 | 4.44 | 1.61 % | 2.44 % | 2.82 % |

At every corner the all-transistor loop settles the 200 ps step to within the lock row's 10 ps, 0.7
to 1.0 ps tighter than the split run of the same circuits, and the split run and the model track it
within 5 % (row model_agreement: at most 20 %).
