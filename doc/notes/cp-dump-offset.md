# cp: dump amplifier offset at the window's ends

**What failed.** The first dump amplifier (NMOS and PMOS input pairs, each with its own mirror,
outputs tied, NMOS common-source second stage, 40 uA load) held the dump node 3.3 mV off vctrl
at VH with no steering (tt 25 C), 5.4 mV at ss 105 C, and up to 24 mV with up steering alone at
code 63 (the load could not supply the sink current at VH). The first tracking run gave
track_err_mv 8.1 at tt 0 C.

**Cause.** Systematic offset: the NMOS pair's PMOS mirror has its diode at VDD - Vsg (~0.4 V)
and its output at the second stage's Vgs (~0.3 V); at VH only that pair works, so the mirror's
drain mismatch is the offset. The 40 uA load sat on the code-63 current.

**Fix.** Both pairs now sum on one NMOS mirror: the NMOS pair's two drain currents are copied by
two equal PMOS mirrors into the mirror's diode and output (their drain mismatch is the same and
cancels), and the second stage runs at the diode's current density, so v(ax) = v(db) at balance
whichever pair is on. Load 80 uA (2.5 x the code-63 current, tracking Iunit). 4 Lmin in the first
stage, 2 pF dump reservoir. Idle offset now <= 2 mV at VL, VM, VH at tt and ss 105 C; the
tracking figure is dominated by vctrl's own step on C2 during a 50 ps single-sided pulse
(~4.5 mV at code 63).

**Run.** cp bench (`signoff sim signoff/pll.toml cp --corner tt`), and op runs at code 63 with
up or dn steering alone (schematic).
