# logic: the reference watchdog tripped when pclk sped up during calibration

**What failed.** Logic bench, case trim_clip_low (model with the Verilated logic; input: a typical
parameters set of the model bench under development, not yet a committed fit): the ring's tables
tilted by 2.5 about VM, so that pclk at the VH preset runs about twice as fast as at VL. At the
switch from the VL count to the VH count ref_lost rose with the reference running, the sequencer
restarted from the band search, and at the end of the run the calibration was still going (no
cal_fail, lol high).

**Cause.** The watchdog (rtl/ref_watch.sv) measures the reference period in pclk cycles over four
periods and trips after two measured periods with no reference edge. A pclk that suddenly runs
r times faster makes each period r times longer in pclk cycles; with r about 2 a normal period
looked like two, until the next four-period measurement. In the design the largest jumps are the
Kvco presets (VL to VH about 1.3x) and a restart of the search from lock (band 8 against the band
in use, up to about 1.7x with the 8 % band step that the ring is allowed, R-14): little margin.

**Fix.** The sequencer toggles `rate_tog` at every change of band, preset, P, S or the divider's
reset; in the pclk domain (two-flop synchroniser) each toggle doubles the measured period until
four periods have been measured afresh from the next reference edge. A measurement window now
always starts at a reference edge (after reset, an outage or a change), which also removes a
window that began between two edges after an outage and read short.

**Run.** `build/bin/logic-bench` with that parameters set before and after: trim_clip_low passes
after the fix (cal_fail, code read 20, no ref_lost); the reference-stop cases still see lock and
en_pump low 2.00 to 2.25 periods after the first missing edge. The bench's calibration-failure
cases now also fail on any ref_lost while the reference runs.
