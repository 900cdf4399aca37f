# model-psd: two of the ring's bias points failed their operating point

**What failed.** With the ring at twice its size (spice/vco.sp), the model bench's noise deck
stopped at tt and ff: "Transient op failed, timestep too small" at the fourth and fifth of the
twelve bias points (gmin stepping in ten fixed steps, then source stepping, then the transient op
all failed), so their spectra were missing.

**Cause.** The ten fixed gmin steps (gminsteps=10, kept because ngspice's dynamic stepping costs
seven times the CPU here) end at ngspice's default gmin of 1e-12 S; at these two points a load
device's internal drain node has almost no conductance of its own, and the last steps did not
converge.

**Fix (benches/decks/model-psd.sp, benches/model.sh).** First gmin 1e-15 with the ten fixed steps:
every point converged at tt (hand run of the deck in the model bench's tt folder, all twelve
points, 25 s of CPU), and the points that converged before gave the same spectra to 1e-8 relative.
At ff the first point then failed the same way (model bench, ff, tree of this change). Hand runs of
that point (ff folder): ten fixed steps to 1e-12 or to 1e-18 did not converge in a minute; twenty
fixed steps to 1e-15, or ngspice's dynamic gmin stepping to 1e-15 (8.7 s against 2.7 s), or an
rshunt of 1e12 ohm converged. So the bench runs the deck with ten fixed steps to 1e-15 and, where a
point fails, the whole deck again with the dynamic stepping (noise/reruns.txt says so; the failed
log is kept). An rshunt was not kept: it moved the spectra by 1e-6 and adds a noise source of its
own.

**Since (2026-12-23).** The second pass runs only the points that the first left without a complete
spectrum (the deck takes the list kidx), not all twelve. Model bench at ff on this tree (`signoff
sim signoff/pll.toml model --corner ff`): point 0 failed the fixed steps and ran again alone;
model_params.txt the same as the CI run of 695db77 line for line; 1168 CPU-seconds for the bench
at a load of 5 to 8. The failing point's first try costs about 200 CPU-seconds of ngspice's source
stepping and transient operating point; that cost stays.
