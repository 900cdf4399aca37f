# div bench: its cost a corner point (design review R-12; architecture, Benches and figures)

**What was wrong.** The div bench took 10.6 CPU-minutes a corner point at tt and 10.5 at ss
(`signoff sim signoff/pll.toml div --corner tt` and `--corner ss`, 2026-12-22, before the change
below, the machine loaded by other runs) against 2 planned. Twelve transients of one pair (N, fin)
each, N = 14..19 at 3.0 and 6.0 GHz, each 18 + 6N clk periods from reset: 702 clk periods at each
frequency, 6.7 ps largest step at 3.0 GHz (about 62 points a period) and 2 ps at 6.0 GHz (about
94), about 110 000 time points a corner point. Nearly all of the time is the evaluation of the
BSIM-CMG devices (211 of them, about 3.3 Newton iterations a point: the matrix load took 74 of 82 s
in one 6 GHz pair); the matrix solve and the retries cost little.

**Change.** (1) Each transient stops (KPER + 1) N + 16 clk periods after t = 0 (12 of reset, 10
to 15 to the first fb edge, KPER N judged, at least 5 of margin). For a while the bench judged two
fb periods a pair (393 clk periods at each frequency), on the argument that each fb edge reloads
the same digital state; that is fewer than the figure's definition asks (definitions, div.bad_ratios:
at least five consecutive fb periods), so it judges five again (KPER = 5, 690 clk periods at each
frequency). (2) 5 ps largest step at 6.0 GHz (about 46 points a period); at tt 0 C, N = 19, the fb
edges moved by 0.8 ps against the 2 ps run, and the ratio and the counts are the same. (3) power_uw
is averaged over the judged fb periods (first to last judged fb edge) instead of from 13 clk
periods to the end of the run. (4) The deck is a plain file (benches/decks/div-ratio.sp); the clock
driver is still read from spice/phbuf.sp at run time, into header.inc.
About 42 600 time points a corner point with two judged periods; about 75 000 with five.

**What did not work.** A larger largest step: at 10 and 15 ps (3.0 GHz) and 10 and 20 ps
(6.0 GHz) the step collapsed ("timestep too small ... node nd", the driver's inner node) in the
middle of an input edge or just after it, after the step had doubled to 12 ps there; the same with
gear, with a sine source, with a looser abstol or vntol, with more iterations a point, with the
driver at 20 nm and without junction areas, so it is the step and not the circuit. One transient
a frequency that steps through N by the pins saves nothing here: a pin change may fall on a reload
(a mixed period), so each N needs one more fb period of margin, which costs about as much as the
reset and the first count of a separate run.

**What it costs now.** With five judged periods, `signoff sim signoff/pll.toml div --corner tt`:
7.7 CPU-minutes a corner point (918 s of CPU for the two temperatures, 2026-12-22, schematic, load
average 8 to 10 on 8 cores), bad_ratios 0 and 0, power_uw 20.73 / 22.15. With two judged periods
(the figures below) it took 5.1 at tt and 5.2 at ss. bad_ratios 0 at tt and ss, 0 and 105 C (div_ratio met, as
before); at ss and ff no run was retried at a finer step (`--corner ff`: 4.9 CPU-minutes a corner
point, bad_ratios 0 and 0, power_uw 25.62 / 27.08). power_uw at 0 / 105 C: tt 20.73 / 22.15 (were
20.89 / 22.16), ss 17.51 / 18.57 (were 17.46 / 18.48): within 1 %, from the step and the window,
see (2) and (3). Two CPU-minutes would need about ten points a clk period or fewer devices: the
floor is 786 clk periods at about 50 points, 3.7 iterations a point and 211 devices.
