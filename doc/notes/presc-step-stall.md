# presc bench: the transient stalls on the clock driver at 3 GHz, typical corner

**What failed.** The first presc bench used a maximum step of T/50 (6.7 ps at 3.0 GHz). At the
typical corner, 0 C, the run stopped at the first clock edge: "timestep too small", trouble at the
first driver inverter's output. The slow corner ran the same deck to the end.

**Cause.** With a 67 ps input ramp the ASAP7 models, at large steps, stall the step control on the
driver's output node; 2 ps and 3 ps passed, 5 ps failed again, so the failure depends on the step.

**Fix.** Maximum step T/50 and at most 4 ps up to 5 GHz (1 ps above), and a run that still fails is
rerun at 2, 1, then 0.5 ps before the point counts as an error (benches presc and div).

**Run.** `signoff sim signoff/pll.toml presc --corner tt` (tt, 0 C and 105 C) after the fix: every
grid point ran (schematic).
