# pfd-cp-zero: the switching charge read before the pump's gate lines settled

**What failed.** With the pump of twice the current a code (units in strong inversion, full replica
DAC), the model bench stopped at ss: "cp: no switching charge at zero error". The deck's three
cycles (the third to fifth after its operating point) gave 0.051, 0.040 and 0.032 fC, a spread
over the bench's tolerance (20 % of the mean or 0.005 fC).

**Cause.** The operating point has no pulses; the pulses' kick-back then moves the pump's gate
lines (vbn with Cbn2, vbs with Cbs: poles of a few MHz) to a new mean, and the charge a reset
delivers follows them over several cycles (about 0.8 of the deviation left a cycle). The quiet
current did not move (5.39 to 5.45 nA over the run), so the drift was in the charge itself.

**Fix (benches/decks/pfd-cp-zero.sp).** The run is 45 ns, the charges are taken over the ninth to
eleventh cycles and the quiet current and pulse widths in the tenth. Hand runs of the deck in the
model bench's ss folder (tree of this change, ss 25 C, code 40, VM): ninth to eleventh cycles
0.0201, 0.0194, 0.0191 fC, Q0 -0.0026 fC; a 61 ns reference over the 13th to 15th cycles 0.0188 fC
each, Q0 -0.0034 fC. CPU 138 s against 80 s (ngspice, one thread). A start from the node voltages
of a coarse 40 ns run (wrnodev, then uic) was tried and dropped: it began 0.17 fC off and settled no
faster.
