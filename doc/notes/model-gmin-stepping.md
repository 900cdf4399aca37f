# model bench: ngspice's dynamic gmin stepping made every operating point slow

**What failed.** The pump's deck of the model bench (eleven DC sweeps: codes 20, 40, 63 with
neither, up and dn steering, and the two clamp sweeps) took 44 s at tt, and the ring's .noise at
its twelve bias points 117 s, though each sweep has 11 points and each .noise 19 frequencies.
Timing the steps one at a time (tt, 25 C, schematic, by hand outside signoff): the first `op`
took 2.5 s and each 11-point sweep about 6 s, while a 281-point sweep in 0.5 mV steps took 2.7 s.
Finer sweeps (3.5 mV, then every tenth point), a nested sweep (one outer step a code and state)
and KLU (135 s) were no faster.

**Cause.** ngspice's default for a DC operating point that direct Newton does not reach (each
sweep's first point, each .noise's op) is its dynamic gmin stepping, which is slow on the bias and
pump together and on the ring held at a bias point.

**First fix, failed.** No gmin stepping at all (`gminsteps=0`: direct Newton, then source
stepping): the pump's deck took 17 s with the same currents, but in the bench's tt run the ring's
.noise at its second bias point did not converge ("source stepping failed"), and the rest of that
run took six minutes on singular matrices.

**Fix.** Gmin stepping in ten fixed steps, `.option gminsteps=10`, in the plain decks model-cp,
model-cpnoise, model-psd, model-isf and ring-table. Same runs by hand and in the bench (tt): the
pump's deck 21 s (currents within 1e-10 A of the run without gmin stepping, 7e-10 A of the old
bench's, the clamp levels the same), the twelve .noise bias points 22 s instead of 117 s with
spectra within 3e-4 of the old bench's (its bias points differ by 4e-5 V); the model's figures
within 0.05 % of the old bench's (tt and ss, with the model as it was then).

**Run.** `signoff sim signoff/pll.toml model --corner tt` and `--corner ss` (schematic and model).
