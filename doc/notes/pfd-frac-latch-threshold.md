# pfd: the fractional latch's set input did not trip

**What failed.** With the timer wired straight to the set input of the fractional latch (a NAND2 of
one-fin devices), wide stayed low at 140 ps of error, the upper end of the bench's search, at tt
0 C (benches/decks/pfd-frac.sp by hand, signoff's tt 0 C header, working tree on 6d7fe56 with a
1-fin limiter at 80 nm and 20 fins of capacitor; schematic). The bench stopped with "wide is not set
at the upper end of the search".

**Cause.** The NAND2's output rises only once its input is well below its threshold. The timer fell
to 0.30 V in about 150 ps and the latch's output reached 0.14 V and fell back as the other side
arrived and the timer recharged.

**Fix.** Two inverters between the timer and the latch. The first has a 2-fin PMOS and a 1-fin NMOS,
so it trips above VDD/2 while the stack is still saturated, and the second sets the latch with a
sharp edge.
