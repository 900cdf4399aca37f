# loop bench: ten cycles, the spur on locked cycles, a sign with a size, side by side

**What failed** (design review R-11, R-12, R-17). The cycles run took fourteen reference cycles
after simulating run A's 9 ns a second time; the spur was taken on the four cycles right after a
-15 ps shift, unsettled, with no trend removed; sign_ok asked only for the right sign of the net
pump charge, so a pump at a tenth of its current, or a pfd whose reset ends both pulses at the
first edge (an OR for its AND), passed; trim_clipped had no row; LOOP_STANDIN and LOOP_K0 worked
under signoff; K0 was a second copy of the logic's constant; the settling run and the cycles run
ran one after the other (about 35 minutes a corner in CI).

**Fix.**
- Run B goes on from run A's last state (wrnodev, then an initial solution that holds it:
  doc/notes/loop-cycles-restart.md) and runs ten reference cycles: edges 0..4 aligned with the
  divider (started in lock), 5..7 with the reference 15 ps late, 8..10 15 ps early. The edges are
  three each side, not five: ten cycles cannot hold five and five and the aligned locked cycles
  the spur needs.
- spur_dbc on the four cycles after the first aligned edge, the line fitted together with the
  tone and removed (`pllmeas spur --detrend`, doc/notes/meas-detrend-tone.md).
- sign_ok (`pllmeas sign`): the net pump charge of each shifted span, less the aligned cycles'
  charge per edge, must be at least half of the charge that the nominal pump (code x 0.5 uA) gives
  for the phase errors that the run really had at the pfd's inputs, in the right direction.
- trim_clipped has the row loop_trim (max 0); K0 is read from the default of the parameter K0 of
  rtl/pll_ctrl.sv; under signoff any LOOP_* setting but LOOP_FULL ends the bench with an error.
- The settling run starts in the background after the fit, beside the cycles runs: two ngspice
  at once. Its breakpoint windows were cut (every 6 ps, 190 ps wide after cycle 20, against 4 ps
  and 250 ps), with the old windows as the fallback if the step control stalls.
- A whole-loop ring more than 1 % off N fref at the fit's lock voltage now ends the bench (run B's
  reference period follows run A's ring, which hid such a gap).

**Runs** (`signoff sim signoff/pll.toml loop --corner tt`, schematic, this machine shared with
other work; CPU of each ngspice from the bench's loop.txt). Before the window cut, tt: fit 143 s,
run A 182 s (its held-node start included), run B 645 s, settling 758 s: 29 CPU-minutes, 18.6
minutes of wall time; lock_err_ps 6.34, count_err 0, sign_ok 1 (q late -0.366 fC against -0.348
expected, early +0.832 against +0.815), spur_dbc -65.9, power_mw 5.02, trim code 23 (band 12).
After the cut (same commands; settling with the 6 ps windows):

| corner | band, code | lock_err_ps | count_err | sign_ok (q late, early / expected, fC) | spur_dbc | power_mw | CPU s: fit, A, B, settle | CPU min, wall min |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | 12, 23 | 5.97 | 0 | 1 (-0.372 / -0.359, +0.800 / +0.803) | -66.5 | 5.02 | 124, 179, 625, 440 | 22.8, 16.1 |
| ss 105 C | 15, 26 | 8.58 | 0 | 1 (-0.329 / -0.390, +0.773 / +0.956) | -65.0 | 3.54 | 74, 164, 570, 445 | 20.9, 14.3 |
| ff 0 C | 10, 21 | 3.56 | 0 | 1 (-0.457 / -0.353, +0.871 / +0.676) | -67.8 | 7.25 | 105, 172, 639, 407 | 22.1, 16.1 |

The coarser windows moved tt's lock_err_ps from 6.34 to 5.97 ps on the same fit: about 0.4 ps is
the numerical width of that figure. The settling run is inside its 8 minutes; the cycles with
the fit take 13.5 to 15.5 CPU-minutes against 12 (run B's ten cycles alone 9.5 to 10.6 at a 3 ps
largest step): still open. No trim code clipped, but every code sits at 21..26 of 20..63: the
ring's tuning range is now wider at every corner than when K0 = 240 was chosen.
