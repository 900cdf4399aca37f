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
