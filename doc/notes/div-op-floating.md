# div bench: no operating point at the typical corner, 0 C

**What failed.** At tt, 0 C, every div deck stopped before its first time point: gmin and source
stepping failed ("timestep too small; initial timepoint"). The same deck ran at 105 C, and the presc
deck (prescaler alone) found its operating point at 0 C.

**Cause.** With clk low at t = 0 the outputs of the counter and retime flops (tspc_dff qb) and
their precharged nodes are held only by off devices; with 0 C leakage the DC matrix is nearly
singular, and a DC solution of a dynamic circuit means nothing anyway.

**Fix.** The div transient starts with `uic` (every node at 0 V, the supply on at t = 0), with rstb
low for the first 12 clk periods, which writes every counter node before the judged window.

**Run.** `signoff sim signoff/pll.toml div --corner tt` (schematic).
