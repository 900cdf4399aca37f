# tspc_dff: the output stage did not suppress the discharge (design review R-18)

**What failed.** With d held at 0, qb (which should sit at VDD) fell from 0.70 to 0.54 V through
every low clock phase and dipped to about 0.37 V at each rising edge (design review R-18). The new
cell bench `dff` (tspc_dff alone, clock through a phase buffer's output stage, qb into a counter
flop's d), run by hand on the old cell at tt, 25 C, read qb_droop_pct 57.3 (qb down to 0.30 V at a
rising edge); the prescaler's output inverter had hidden it from presc_glitch.

**Cause.** The old output stage was qb - Mn4 (gate b) - c - Mn5 (gate clk) - vss. While clk was
high, Mn5 emptied c; when clk fell, b was precharged high, Mn4 turned on and the floating qb shared
its charge with the empty c. At the next rising edge Mn5 conducted before b had fallen and pulled
qb down further. Node c was emptied, not precharged: no discharge was suppressed.

**Fix.** Still nine transistors, stage 1 unchanged (two series PMOS on d and clk charge a, one NMOS
on d alone discharges it). The output pull-down is now qb - Mn4 (gate clk) - c - Mn5 (gate b) - y,
where y is the clocked foot of stage 2 (Mn3, shared). With d low and clk low, a and b are high and
Mn2, Mn5 charge y and c from b's precharge device to about VDD - Vt, while Mn4 (clk low) keeps qb
apart: c is precharged and qb gives it no charge. With clk high and qb high, Mn4 holds c at qb
less a threshold. At a rising edge with d low, y falls and drains b through Mn2 (3 fins, gate at
VDD) faster than it drains c through Mn5 (2 fins, gate b, falling), so c and qb lose little before
b is low and Mp4 holds qb. Sizes: Mn2 3, Mn3 4 (it sinks b and qb), Mn4 1 and Mp4 2 (the clock's
and b's coupling into the floating qb), Mn1 2 (the d pin's gate load steadies the driving flop's
qb). presc45's F2 and F3 take the same stages 2 and 3.

**What is left.** The greatest departure is now coupling, not charge loss: clk and b couple into
the floating qb through Mn4 and Mp4, up to about 0.06 V beyond the rail (above VDD with d at 0,
below 0 V with d at 1); the drop toward the other rail is about 2.5 to 4 % of VDD. The bench
counts both ways.

**Runs.** `signoff sim signoff/pll.toml dff --corner tt|ss|ff` (schematic, 2026-12-22, each at 0 C
and 105 C, 3.0 and 6.0 GHz, clock driver read from spice/phbuf.sp's output stage as it stood that
day: M5/M6 nfin 28/20 at l 40n, M7/M8 nfin 10/16): qb_droop_pct 7.78 / 7.21 (tt 0 / 105 C),
7.49 / 6.97 (ss), 8.13 / 7.79 (ff), limit 10; clk_to_q_ps 10.19 / 11.41, 12.52 / 14.02, 8.58 /
9.61, budget 25. At ff, 0 C: 0.060 V above VDD (d at 0) and 0.059 V below 0 V (d at 1). The rise
and fall delays are within 2 ps of each other, as the paper's Table 1 finds for its cell. The time
step (0.5 ps) is converged: at ff, 0 C, 3 GHz the figure moved 0.03 % of VDD at 0.25 ps.
