# The all-transistor settling run (make loop-full), typical corner

**Run.** `make loop-full` at the typical corner (tt, 0.70 V, 25 C; schematic, every block on
transistors: pfd, cp, lpf, refbuf, bias, the ring with its sixteen phase buffers and loads, the
divider), on the tree of commit ab9bd09 (the filter of R 12 kohm, C2 = C1/20, K0 = 240, before the
jitter row's third attempt), 2026-12-22, one ngspice thread, run through a copy of the configuration
with patience = 5 (the loop bench's 60-minute time-out is too short for this run; a first try stopped
at 60 minutes). From run A's end state, the reference 200 ps ahead of the divider's edges, 0.5 us.

**Figures.** lock_err_ps = 4.77 ps (greatest abs(t_fb - t_ref) over the last 10 reference cycles;
limit 10), against 5.93 ps of the split run of the same circuits (CI run of 8382474, tt).

**Against the split run and the model** (`make loop-compare`, benches/loop_compare.sh, on that run
and on the split run of the same tree at tt): the greatest difference of theta(k) between the full
and the split run, over the greatest abs theta of the full run, is 3.08 %; the loop model's replay of
the full run's own step and start gives model_err_pct = 4.09 % against it (row model_agreement: at most
20 %). The three agree within the 20 % row.

**Not run.** The full run on the tree of this datasheet's CI run (filter R 7.8 kohm, C2 0.32 pF,
K0 504, and the pfd's reset into a gate capacitor): the record above is of the earlier loop (R 12
kohm, C2 = C1/20, K0 240). It takes about 2.3 hours a corner.
