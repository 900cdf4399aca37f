# bias bench: its cost a corner point (architecture, Benches and figures: 1.5 CPU-minutes)

**What was wrong.** The bias bench took 5.5 CPU-minutes a corner point at tt and 4.2 at ss
(`signoff sim signoff/pll.toml bias --corner tt` and `--corner ss`, 2026-12-22, the machine loaded
by other runs), against 1.5 planned. Two transients at a 0.05 ns largest step (2 us with the pump
and the vco's input: 40 000 points; 1.4 us with the core held dead: 28 000 points), and then three
loops of ngspice's control language over every time point (the settling time of the two currents,
bias_ok before it, bias_ok with the core dead). The interpreter runs such a loop at some tens of
microseconds a statement, so the loops cost more than the start-up transient itself: the same deck
without them simulated 20 000 points in 45 s (tt, 0 C, 0.1 ns step).

**Change.** (1) The decks (benches/decks/bias-start.sp, bias-dead.sp) judge with vector
expressions: a comparison gives a vector of 0 and 1 a time point, and `vecmax` of their product
picks the last time a current was outside 5 % (before 1.6 us), or whether bias_ok was high while it
should not be. Same points, same rules. (2) The dead-core run's largest step is 0.5 ns (was 0.05
ns): nothing switches there; at tt 0 C its figures at 0.05, 0.2, 0.5 and 1 ns agree to 1 in 10^4
(ibias leak 27.627 .. 27.629 nA, ok_when_dead 0). (3) iunit's design value, 0.6 VDD / (90 kohm x
rs), comes from a reference source and resistor in the deck instead of the script's arithmetic.

**What did not work.** The start-up run at a 0.1 ns largest step: figures equal to the 0.05 ns run
at tt 0 C (start_ns 166.905 against 166.91, settle_ns 63.128 against 63.164) and at ss 105 C, but
at ss 0 C and ff 0 C the step collapsed at the edge of bias_ok ("timestep too small ... node en", at
1.134 and 1.020 us), and at 0.2 ns at tt 0 C: the collapse of bias-timestep-collapse. With gear at
0.1 ns ss 0 C ran (figures equal to the trapezoidal run at 0.05 ns) but ff 0 C collapsed at the same
instant. ngspice cannot change the largest step within one run, so the start-up run stays at
trapezoidal integration and 0.05 ns throughout.

**Runs.** Hand runs of the two decks at tt 0 C, ss 0 C, ss 105 C and ff 0 C (schematic), and
`signoff sim signoff/pll.toml bias --corner tt` and `--corner ss` before and after the change
(2026-12-22, schematic, the machine loaded by other runs: load average 7 to 10 on 8 cores).
CPU-minutes a corner point: tt 5.5 before, 2.3 after; ss 4.2 before, 2.3 after. Every figure the
same to the last printed digit but one (iunit_err_pct 0.91904 and 0.91903 at tt 0 C): start_ns
166.91 / 174.54 (tt 0 / 105 C), 234.31 / 245.3 (ss); ibias_ua 68.489 / 49.257, 55.805 / 39.137;
iunit_err_pct 0.919 / 2.171, 0.256 / 1.558; ok_early 0 and ok_when_dead 0 everywhere; the dead
bias's leak into ibias at 1.3 us, the falling branch held off (R-1), 7.45 nA at ss 0 C and
200.7 nA at ss 105 C, as before. The rest, 2.3 against 1.5 planned, is the start-up run: 40 000
points of 180 devices at the 0.05 ns the collapse asks for.
