# loop bench: a plain deck stopped its run short of the stop time it was given

**What failed.** The first typical-corner run of the loop bench on its plain decks
(`signoff sim signoff/pll.toml loop --corner tt`) ended in "count_err could not be measured":
pllmeas found that run B's data ended before the bench's stop time (the transient cut short).
Run B had reached 42.2188 ns of the 42.21882094 ns that the bench asked for; the slow-corner run
before it had passed, its stop time rounding up.

**Cause.** The decks took the stop time and the largest step from values.inc through `.csparam`
and `tran 1p $&tstop 0 $&tmax` in the control block: the control language writes a vector's value
into a command with six significant digits, so the stop time was rounded, and down in this run.

**Fix.** The cycles and fit decks (loop-cycles-a.sp, loop-cycles-b.sp, loop-fit.sp) give their
transient as a `.tran` card that reads the parameters themselves (`.tran 1p {tstop} 0 {tmax}`) and
start it with `run`: a hand test of such a card ran to within 0 s of a ten-digit stop time. The
decks that still take values through `$&` take only numbers that six digits hold exactly (the pump
deck's sweep ends and steps, the pfd deck's largest step).

**Runs.** tt, the run that failed (its settling figure, lock_err_ps = 5.933, was printed into the
log before the end), and the same command after the fix (doc/notes/loop-bench-time.md).
