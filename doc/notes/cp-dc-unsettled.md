# cp: the dc run read the replica loop half settled (the VH mismatch hot)

**What failed.** Round 1 of the strong-inversion pump gave updn_mismatch_window_pct 3.87 % (VH,
code 63) and mismatch_seed_pct 4.74 % (seed 17) at ss 105 C, and 1.78 % (VH, code 63) at tt 105 C,
all from the quasi-static transient of the dc run (each state held 120 ns after a code step).

**Cause.** The transient read the currents before the replica loop had settled; the pump's DC
match is much better. A code step moves the source gate line vbs: the bits' gates join it from vdd
(a kick of +8 mV at 40 to 63), and at VH a larger code needs a lower vbs (its source replica has
less drain headroom), so vbs must move 10 to 25 mV; the step from VM to VH moves it about 50 mV. At
VH hot the loop's gain is low (the source replica near the edge of saturation gives little voltage
gain at rm) and it settles with a time constant of about 110 ns. The waveform of the dc run at
ss 105 C (its deck with vbs, rm - vctrl and the current written out; schematic): after the code
step 40 to 63 at VH, rm - vctrl was -28.5 mV at 10 ns, -20.9 mV at 60 ns and -12.4 mV at 120 ns,
where the state was read; vbs was still falling (0.1797 V to 0.1614 V; it ends near 0.155 V).

The same states as operating points (each from the transient's node voltages as nodesets, the
deck benches/decks/cp-op.sp; schematic, hand runs of the bench on signoff's corner header):

| point | window, transient (120 ns) | window, operating points | seeds, operating points |
|---|---|---|---|
| tt 105 C | 1.77 % (VH, code 63) | 0.47 % (VH, code 63) | 1.71 % (seed 1) |
| ss 105 C | 3.87 % (VH, code 63) | 0.88 % (VH, code 63) | 2.24 % (seed 1) |

The transient comes to the operating points when it is held longer: 400 ns after each code step
gave the operating points' currents to 5e-5 and the mismatch to 0.009 % at tt 105 C, and to
1.1e-3 and 0.11 % at ss 105 C (VH, code 63: the slowest state).

**Fix (the bench).** benches/cp.sh and its decks:
- The figures come from operating points: for each of the 18 states, one ngspice (cp-op.sp) with
  the state's node voltages from the dc transient as nodesets finds the nominal operating point and
  those of the 20 seeds, one after another from the last solution (0.5 s a state).
- The dc transient (cp-dc.sp, nominal devices) gives the nodesets and checks the nominal operating
  points: it holds 400 ns after a code step at VL and VM and 700 ns at VH (150 ns after a level
  step), and the bench fails unless the two agree (mismatch within 0.05 % of the mean, the up
  current within 1e-3). At ss 105 C: 0.015 % and 3.9e-5 at a 500 ps largest step; 1 ns moved the
  transient's currents by up to 1.7e-4 (at ss 105 C with a 500 ns hold at VH: 0.028 %, 3.5e-4).
  The check is what catches a loop that oscillates: an operating point shows no oscillation (see
  the attempts below). The seeds have no such check in the bench; by hand, the dc transient with
  the worst seed's draws (seed 1, ss 105 C, the run's folder of commit cdc2817) read 2.231 % at
  VH, code 63 against the operating point's 2.243 %, and within 0.02 % at every state.
- The clamps' trips (design review R-22): for each seed a .dc sweep of vctrl from VL down to
  0.25 VDD and from VH up to 0.75 VDD (0.5 mV a step) on a copy of the clamps alone (cp-clamp.sp:
  the comparators, the ladder and the bias lines they hang on, copied from the cp cell with their
  names and draws, iunit fed the current that bias delivers at the corner). On the whole pump every
  sweep's first point is solved from scratch through gmin and source stepping, 2 to 5 s a seed at
  tt 0 C (the slow ramps of round 1 stalled instead; a bisection on operating points was slower
  still: an operating point after the level source moves starts again from the nodesets). The
  whole pump's nominal sweeps check the copy: within 0.0000 mV at tt 0 C, ss 105 C and ff 0 C.

**Tried in the pump, not kept** (ss 105 C unless named, dc run with 120 ns holds, schematic): the
transconductors' tails at 4 Iunit each (2 uA): settling from about 110 to 45 ns at VH, rm - vctrl
at rest unchanged (-3.2 mV at VH, code 20); tails at 16 Iunit with pairs and mirrors of 32 fins:
at rest -0.8 / -1.3 / -2.0 mV at VL / VM / VH, but at ff 0 C the loop oscillated at VM (about
125 MHz, rm swinging +-200 mV; the transient read 8.5 % of mismatch at code 20, an operating point
would have read none); Cbs 0.5 pF: a larger kick (-107 mV) with a quicker first part, the same slow
tail at VH and a ripple at VM. The pump is unchanged: its DC match meets both rows with margin.

**Left.** The replica loop settles slowly at VH hot: a code or level step takes about 0.5 us to
settle to 0.1 % of up/dn at ss 105 C, and about 35 ns is its time constant at VM there. The trim sets
the code one reference cycle before the presets are released (architecture, calibration sequence),
at VM, so the first 0.1 to 0.2 us of the lock see this loop settle (not measured in the loop's
runs). A faster loop needs its second pole moved first (the larger
transconductors oscillated at ff 0 C): a lower impedance at rm, or a zero in the vbs pole, to be
weighed against the pump's noise line of the model.
