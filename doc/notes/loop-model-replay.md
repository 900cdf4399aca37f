# loop model: the replay could not run from the loop bench's own measurements

**What failed.** The row model_agreement (loop.model_err_pct) was not printed: `pllmodel replay`
loaded its parameters file with the full check of `pllmodel corner` (all 16 bands at two or three
temperatures, the pump at codes 20, 40 and 63, the noise keys), while the loop bench measures one
band of the ring at the corner's temperature and the pump at its trim code (benches share no
results).

**Cause.** The replay used the complete file's check, although it reads far fewer keys: one band's
table at one temperature, the pump at one code, the clamp, the reset pulse, the filter and its
leakage.

**Fix.** The replay checks only the keys it reads (the loop model's parameters file, keys of the
replay) and a missing one is an error naming it; the keys that the loop's blocks load but a replay
never reads are completed so that any use of them shows (the other bands' tables not-a-number, the
pump's tables at 20, 40 and 63 in proportion to the code from the code's own, exact at the code).
`pllmodel corner` keeps the full check. The loop bench writes the replay's file from its own runs:
the ring fit, short DC sweeps of the pump at the trim code with the settling run's bias, an AC run of
the filter cell (R, C1, C2 fitted, leakage at VM), and the pfd's reset pulse at zero error (about
27 CPU-seconds in all), and theta(k) from the settling run's reference and fb edges.

**Run.** `signoff sim signoff/pll.toml loop --corner tt`: model_err_pct = 6.04 % (at most 20), the
model's replay against the schematic settling run (band 12, code 23, 200 ps step, 125 cycles);
model_speed_s = 0.0097. The model tests (make model-test) check that the replay runs from its keys
alone with the complete file's theta(k), and fails naming a missing key (lpf.leak, the band's
table, pfd.reset). Not run: ss and ff.

## model_agreement at ss: the replay started the model off lock

**What failed.** In the CI run of commit 8382474, loop.model_err_pct was 29.5 % at ss against the
row's 20 (tt 6.0, ff 3.8). Cycle by cycle (ss, band 15, code 26; theta in ps, schematic settling
run against the model): cycle 1: 182.4 against 171.9, cycle 4: 115.5 against 80.6, cycle 8: 42.7
against -8.8, the least theta -19.9 against -73.7. The model took up the step faster from the first
cycle on and undershot by almost four times as much; at ff the two stayed within 7.5 ps.

**What was looked at.** The settling run's own phase integral, from its vctrl and its ring table
(the straight-line table of the stand-in), gives the run's theta steps within 1 ps (14.0, 20.8 and
23.3 ps in cycles 0..2 against 14.6, 20.6 and 23.2), so the stand-in does what its table says. The
clamp is not reached: vctrl moves at most 5 mV from its start (0.369 to 0.376 V; the clamp is at
0.186 and 0.484 V), and the pump's charge in the first cycle (about 2 fC, 4.9 mV on C2) is the
tables' own. Leakage at 105 C is 96 pA, under 0.1 aC a cycle. The cause is the start voltage.

**Cause.** The replay started the model at the settling run's start voltage (0.3690 V), where the
run's straight-line table gives N fref. The model joins the same five points by a monotone cubic;
at ss the curve bends most (its secant slopes 5.9, 6.2, 5.1 and 3.7 GHz/V), and there the cubic
runs 11.1 MHz (0.23 %) above N fref at 0.3690 V: the model started with a frequency error worth
9.3 ps of phase a cycle, on top of the step, which its loop then had to take up as well. At tt and
ff the same gap is 0.9 MHz (0.02 %, 0.8 ps a cycle). The local gains differ far less (ss 5.16
against 5.14 GHz/V, tt 6.10 against 5.83, ff 6.43 against 6.54).

**Fix.** Both runs start in lock: the settling run where its table gives N fref, the model where
its own curve does (the replay's own lock voltage, 0.3669 V at ss). The loop bench's step file
gives no start voltage (a comment records the settling run's); the comparison itself is unchanged.

**Attempts** (pllmodel replay on the CI run's ss and ff run folders, their own parameters and step
files, by hand):

| change | ss model_err_pct | ff model_err_pct |
|---|---|---|
| none (started at the settling run's voltage) | 29.46 | 3.82 |
| started at the model's own lock voltage | 5.77 | 3.05 |

The loop bench's own runs after the fix (`signoff sim signoff/pll.toml loop --corner C`, the
model against the schematic settling run): tt 4.18 % (6.04 before) and ss 5.72 % with the CI run's
filter; ff 3.46 % after the filter and trim constant changed in the tree (R 7.8 kohm, C2 = C1/40,
K0 504), and ss 6.91 % with it. Not run: tt with the new filter. Their costs: doc/notes/loop-bench-time.md.
