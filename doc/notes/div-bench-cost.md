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
a frequency that steps through N by the pins was first judged to save nothing: a pin change that
falls on a reload gives a mixed period, so each N would need one more fb period of margin. That
holds only for a change at an unknown time; the second change below places each change half an fb
period from any reload, so no mixed period arises and no margin period is needed.

**What it costs now.** With five judged periods, `signoff sim signoff/pll.toml div --corner tt`:
7.7 CPU-minutes a corner point (918 s of CPU for the two temperatures, 2026-12-22, schematic, load
average 8 to 10 on 8 cores), bad_ratios 0 and 0, power_uw 20.73 / 22.15. With two judged periods
(the figures below) it took 5.1 at tt and 5.2 at ss. bad_ratios 0 at tt and ss, 0 and 105 C (div_ratio met, as
before); at ss and ff no run was retried at a finer step (`--corner ff`: 4.9 CPU-minutes a corner
point, bad_ratios 0 and 0, power_uw 25.62 / 27.08). power_uw at 0 / 105 C: tt 20.73 / 22.15 (were
20.89 / 22.16), ss 17.51 / 18.57 (were 17.46 / 18.48): within 1 %, from the step and the window,
see (2) and (3). Two CPU-minutes would need about ten points a clk period or fewer devices: the
floor is 786 clk periods at about 50 points, 3.7 iterations a point and 211 devices.

**Second change: one transient a frequency.** The bench runs two transients a corner point (3.0
and 6.0 GHz) instead of twelve. Each starts from reset with the pins at N = 14 and programs
N = 15 ... 19 in turn while the divider runs, as the logic programs it: the divider takes P and S
at its reload (the fb rising edge), so a pin change half an fb period before a reload sets the
N of the next fb periods. With the first fb edge at E(0) = 22 clk periods (N = 14, P - 1 = 2 pclk
cycles after the release) and one each N clk periods, the loads of N(k) fall at E(k) = E(k-1) +
5 N(k-1) and the pins change at E(k) - N(k-1)/2, 7 to 9.5 clk periods from any load. Each N is
judged over its own window (from its pin change to midway between E(k+1) and the fb edge after
it; pllmeas ratio with --from and --to), which holds exactly the five fb periods that its loads started, each
started after its pins changed (definitions, div.bad_ratios: at least five consecutive fb periods;
the same rule as before, ratio_ok and no period that is not N). The pins change again in the
middle of the fifth period: the counters read them only at a load, so that period was counted
with the N it was loaded with. Nothing is judged from a period whose load saw a pin change. A
first fb edge more than N/2 clk periods away from E(0) would put a load out of its window or
next to a change and that pair would count as bad, never as good. The transient stops 5 clk
periods after the last judged edge: 522 clk periods a frequency (was 690: twelve resets and first
counts, and the margin of each run, are gone; 495 of the 522 are judged periods). Time step as
before (T/50 at 3.0 GHz, 5 ps at 6.0 GHz); power_uw is N = 19 at 6.0 GHz over its five judged
periods, the pins steady (last changed 9.5 clk periods before the first of them).

Measured (schematic, signoff sim ... div, 2026-12-22; the machine shared with other runs):
- The fb edges of every run at tt, ss and ff (0 and 105 C, both frequencies) fell within -0.28
  to +0.13 clk periods of E(k), 31 edges after the release in each run, so every window held its
  five periods; no run was retried at a finer step.
- Same load, side by side (the old and the new bench at once on one header, tt 105 C, one core
  each, load average 5 to 8 on 8 cores): 238.6 s of CPU before, 175.3 s after (3.98 and 2.92
  CPU-minutes a corner point, -27 %); 56 700 time points after (32 500 at 3.0 GHz, 24 200 at 6.0),
  about 75 000 before.
- `--corner tt -j 2`: 344 s of CPU for the two points, 2.9 a point (load average 5 to 9; before,
  `-j 1` at load 2 to 5: 443 s, 3.7 a point). `--corner ss -j 2`: 339 s, 2.8 a point (load 10 to
  14). `--corner ff -j 2`: 352 s, 2.9 a point (load 8 to 14).
- bad_ratios 0 at every point. power_uw at 0 / 105 C: tt 20.727 / 22.153 (before 20.728 /
  22.153), ss 17.508 / 18.572 (17.51 / 18.57, above), ff 25.622 / 27.077 (25.62 / 27.08, above): within
  0.02 %.

**A larger step at 3.0 GHz, measured and not taken.** The 3.0 GHz transient (tt 105 C, 522 clk
periods) at 2, 6.67 (T/50, the bench's), 8.33 and 10 ps: against 2 ps the fb edges moved by
1.48 ps at 6.67 ps, 1.94 ps at 8.33 ps and 2.55 ps at 10 ps (32 500, 27 300 and 23 100 time
points; 10 ps ran through here without the collapse seen at other points). A larger step would
save 16 to 29 % of that run but judges the edges more coarsely than now, so the step stays T/50.

**What it costs now.** About 2.9 CPU-minutes a corner point on a shared machine, against 2 planned
(architecture, Benches and figures). What is left is the floor of this form: 495 judged clk
periods a frequency at about 62 (3.0 GHz) and 46 (6.0 GHz) points a period, 211 devices.
