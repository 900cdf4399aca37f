# div bench: its cost a corner point (design review R-12)

**What was wrong.** The div bench took 9 to 13 CPU-minutes a corner point (R-12): 6.0 GHz at a
1 ps largest step, and a stalled run was retried at "2p 1p 0.5p" after a first 1 ps run, so a
6 GHz pair could run at 1 ps twice.

**Change.** 6.0 GHz at a 2 ps largest step, 3.0 GHz at T/50 (6.7 ps, was 4 ps), and each retry at a
finer step than every run before it (3.0 GHz: 4, 2, 1, 0.5 ps; 6.0 GHz: 1, 0.5 ps). The clock
source has 33 ps edges, as the presc bench, and the driver is sized as the phase buffer's output
stage (spice/phbuf.sp), as tap 0 clocks the divider in the loop.

**What it costs now, and why not 2 minutes.** `signoff sim signoff/pll.toml div --corner
tt|ss|ff` (2026-12-22, schematic, the machine loaded by other runs) took 563 to 987 s of wall time a corner
with the two temperatures side by side (runs below), about 9 to 16 CPU-minutes a corner point,
against about 2 asked for.
The floor is set by the definition and the circuit: twelve pairs of 18 + 6N clk periods (1404
periods in all, 5 judged fb periods each after reset) at 50 steps a period (83 at 6 GHz with
2 ps) is about 93 000 time points, and each costs about 6 ms (about 200 BSIM-CMG devices, three
Newton iterations): about 9 CPU-minutes on an idle machine. Two minutes would need about ten
steps a period. Left as it is; the bench's rows pass (runs below).

With the first driver, at ff, 0 C every 3.0 GHz pair stalled at 6.7 ps ("timestep too small", the
driver's node nd) and ran again at 4 ps: ff took 987 s against 885 (tt) and 833 (ss). A first step of 4 ps everywhere
would cost more at the other five corner points than these six reruns cost at ff, 0 C.

**Runs.** `signoff sim signoff/pll.toml div --corner tt|ss|ff` (2026-12-22, schematic, the R-18
flop, driver M5..M8 at nfin 20/20 and 8/6 as spice/phbuf.sp had them at first): bad_ratios 0 at
tt, ss and ff, 0 C and 105 C (div_ratio met); power_uw at N = 19, 6 GHz: 20.8 / 22.1 (tt 0 /
105 C), 17.4 / 18.4 (ss), 25.3 / 26.8 (ff). Again with the driver read from spice/phbuf.sp (M5/M6
nfin 28/20, M7/M8 nfin 10/16 that day): tt bad_ratios 0 / 0, power_uw 20.9 / 22.2, 563 s; ss
0 / 0, 17.5 / 18.5, 665 s; ff 0 / 0, 25.3 / 26.9, 596 s, with no stall at 6.7 ps (the stalls
above were with the first driver).
