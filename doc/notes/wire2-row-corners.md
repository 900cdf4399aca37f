# doubled wire load: a corner list replaces each row's own corners

**What failed.** The plan ran every transistor bench for the doubled wire load with
`signoff sim signoff/pll.toml BENCH --corner tt,ss,ff --at cw=3e-16`. `signoff sim --help` says
that `--corner` runs "these corners ... in place of each row's": the rows that the configuration
holds at tt alone (power, phbuf_power, lock_typical) would be judged at ss and ff too, and their
worst at 0.3 fF would not be the worst of the same points as the default run at 0.15 fF
(phbuf_power, for one, is 157 to 169 uW at ff against its 130 uW tt limit).

**Cause.** `--corner` is a designer's override; the default run takes each row's corners.

**Fix.** `make wire2` gives no `--corner`: each row runs at its own corners and temperatures, the
same points as the default run, with `--at cw=3e-16` added (signoff folds it into every point:
`tt cw=3e-16 temp=0`, ...). `--at` alone writes where a default `signoff sim` writes
(build/signoff/pll.sim.BENCH), so each bench gets `--out build/signoff/wire2/BENCH`.

**Run.** `signoff sim signoff/pll.toml dff --at cw=3e-16 -j 1 --out build/signoff/wire2/dff`
(schematic, tt ss ff at 0 and 105 C: six points, as the default run), this tree.
