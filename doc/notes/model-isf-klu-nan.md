# model: the kick run's operating point is NaN under KLU at ff 0 C

**What failed.** In the CI run of 67ae169 the model bench stopped at ff: "ngspice failed on
benches/decks/model-isf.sp at every step", and every model row had no value at ff. The same
failure came back with `signoff sim signoff/pll.toml model --corner ff` on this machine.

**Cause.** The deck's log: "Transient solution failed", with every node of the bias cell and the
vco at NaN at the first time point; the operating point under KLU (`.option klu`, then
gminsteps=10) came out NaN on this ring in lock at band 10, vctrl 0.496 VDD, ff, 0 C. The retry
changed only the time step (5 ps, then 2 ps), which leaves the operating point as it was.

**Fix.** The kick deck and the tail-line deck (model-tailkl, the same ring in lock) take their
solver from values.inc; benches/model.sh (try_lock_deck, one function for both decks) runs KLU at
5 ps, then ngspice's default solver at 5 ps and at 2 ps, and keeps each failed try's log. By hand,
the default solver on the same header and values: 12 of 12 kicks, 30 s.

**Runs.** `signoff sim signoff/pll.toml model --corner ss,ff` and `make model-fits` (2026-12-22,
schematic): at ff the KLU try fails as before (model-isf.klu.5e-12.fail.log) and the default
solver's run measures all 12 kicks; ff: pm_min 53.5 deg, rj_ps 2.083.
