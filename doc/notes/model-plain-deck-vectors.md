# model bench: two values lost when its decks became plain ngspice decks

**What failed.** (1) The filter deck model-lpf set each preset's two vctrl levels with
`let va = 0.30*vdd0 - 0.01` after its AC analysis: `alter vx dc = $&va` then reported "no such
variable", the taps were measured at the old vctrl and the TAPA/TAPB lines lost their level (the
bench stopped on the log's errors). (2) The pfd deck model-pfd listed the cycles' errors with
`compose errs values 0 0 ... 0 -2 -4 ... -40`: the list came out 26 values long, its last one
-420, so the wide latch was read for no negative error (the first tt run would have ended with "wide
never set").

**Cause.** (1) A vector made with `let` goes into the current plot; once an analysis has run, that
is the analysis's plot, and the next analysis's plot does not see it (vectors made before any
analysis are in the const plot, which every plot sees). (2) `compose ... values` parses its list as
expressions: "0 -2" is read as 0 - 2.

**Fix.** (1) The six levels are made at the top of the control section, before any analysis; the
pump deck's sweep limits likewise. (2) The error list is built in a loop. Both decks then gave the
old bench's lines to the last digit (tt, by hand and in the bench).

**Run.** `signoff sim signoff/pll.toml model --corner tt` (schematic); the decks by hand in copies
of its run folders.
