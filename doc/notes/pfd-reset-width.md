# pfd: reset pulse too long at ss

**What failed.** The first reset path (NAND, two-inverter delay cell at 2 Lmin, rst NAND with en,
rstb inverter, x pull-up) gave a 54 ps reset pulse at tt and 65..73 ps at ss (0 C, 105 C), over the
30..60 ps of the architecture's pfd row.

**Cause.** Seven gate delays in the loop from the flops' first inverters round to x again.

**Fix.** The delay cell is one 2 Lmin inverter that also discharges y, rstb = NOR(dl, !en) drives
the x pull-ups directly (no rst inverter), and the x pull-ups have 3 fins: reset_ps 33.0 at ff 0 C,
54.1 at ss 105 C. The wide detector's delay copy is one inverter plus one 2 Lmin inverter,
threshold ~20 ps at tt: wide low at 0 ps and high at +-40 ps at every corner and temperature.

**Run.** `benches/pfd.sh` at tt, ss and ff, 0 and 105 C, outside signoff with the corner
header (schematic); the pfd bench is not yet in signoff/pll.toml.
