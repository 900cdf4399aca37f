# model bench: the bias run stalled at its coarse step on every tt and ff run

**What failed.** The model bench runs bias with en stepped high (100 ps through 500 ohm) for
520 ns, first at 0.1 ns steps, then, if that stalls, at 10 ps. At tt and ff (25 C, 0 C) the coarse
run always stopped ("Timestep too small ... trouble with node en", 20.2 ns, just after the en
edge), so every run paid a failed run and a 10 ps run of 43 s. 0.05 ns and a slower en edge (0.5
ns) stalled the same way; KLU did not help.

**Cause.** As in the bias bench (note "bias: ngspice time step collapses at the bias_ok edge"): ngspice's step control with BSIM-CMG
loses the fast edges inside bias after a long step; a step of 30 ps or less follows them.

**Fix.** The plain deck model-bias takes its largest step from values.inc; after a stalled 0.1 ns
run the bench tries 30 ps before 10 ps (tt: 16 s instead of 43 s; bias_ok's rise at 39.109 ns
against 39.096 ns at 10 ps: bias.start 19.05 against 19.04 ns, 13 ps in a lock time of 2.7 us).
At ss the 0.1 ns run passes, as before.

**Run.** `signoff sim signoff/pll.toml model --corner tt` (schematic); the 0.02, 0.03 and 0.05 ns
steps by hand on the tt deck.
