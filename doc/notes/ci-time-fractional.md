# CI: the fractional mode's jobs

The CI run of 2223454 (`bash .ci/run` on a clean clone, an empty HOME, the shared folder beside it,
the machine idle but for it, 2026-12-24) took 2607 s of wall time and 230 CPU-minutes of user and
system time (/usr/bin/time over .ci/run and everything it waited for): the spec check 1467 s, the
five faults 1054 s, the install, build and tests the rest. The CI run of cf19610, before the
fractional rows, the pfd's window, the logic bench's fractional cases and the modulator's fault,
took 4135 s and 408 CPU-minutes. The wall time is still over the 30-minute aim (pending row
ci-wall-time).

## The jobs

The CPU of each job, from a sampler outside CI that read every process whose working folder lay
under the run's folder every 3 s (user plus system time, the largest reading of each process, summed
over a job's processes). It misses what runs elsewhere (the flow works in the kit's flow folder)
and processes shorter than a sample, so its sum, 180 CPU-minutes, is under the run's 230; the
flow's own figure is from the flow bench's run on the tree of f8a5866 (12.6 CPU-minutes, idle
machine).

| bench | jobs | CPU-minutes (sampled) | a job |
|---|---|---|---|
| loop | 3 | 51.7 | 16.9 to 17.8 |
| model | 3 | 30.4 | 7.9 (ss) to 11.4 (tt) |
| div | 6 | 19.6 | 3.1 to 3.5 |
| phases | 3 | 15.6 | 4.7 to 5.7 |
| pfd | 6 | 12.5 | 1.9 to 2.6 |
| ring | 6 | 10.6 | 1.6 to 1.9 |
| bias | 6 | 6.8 | 1.1 to 1.2 |
| cp | 6 | 4.6 | 0.7 to 0.9 |
| presc, lpf, dff | 18 | 2.6 | under 0.3 (short runs missed) |
| flow | 1 | not sampled | 12.6 (f8a5866, by hand) |
| logic | 1 | not sampled | 0.4 (the bench's own run by hand, 25.7 s) |
| fault lpf_c2_half_c1 (model bench, three corners) | 1 | 25.0 | |
| fault dff_stage1_clocked | 1 | 0.5 | |
| faults flow_crossing_ns, logic_watchdog_per4, logic_frac_mash_no_diff | 3 | not sampled | the flow once more, the logic bench twice |

What this change added, by the benches' own records in that run: the pfd's fractional window search
75 to 110 CPU-seconds a point beside the integer cases' 42 to 47 (pfd.txt), `pllmodel frac` 36 to 39
CPU-seconds a corner (frac_cpu_s), the logic bench's 36 fractional cases about 16 CPU-seconds, and
the modulator's fault one more logic bench. What it saved: the model bench's far-end ring tables
hold only the bands that the drift cases read, about 30 to 62 CPU-seconds a table (design note
"model bench: the ring at the far ends of 0..105 C, for the drift rows' bands only"), counted twice
with the lpf fault.

The spec check's 1467 s against cf19610's 2799 s is mostly the locked rows' new order, longest
bench first: the loop jobs start at once and end within the check, where they used to start 14 to
26 minutes in. The CPU also fell by more than the changes above account for; the two runs were
not compared process by process, so the rest is not attributed here.
