# loop bench: closing the loop with stand-ins, then swapping in the transistors

The settling run of the loop bench was first closed with behavioural stand-ins kept in
benches/standin/ (never in spice/), then each block was swapped for its transistors. Every run below
is the settling run at the typical corner, 25 C (N = 19, 200 ps phase step, 0.5 us unless said).

| step | blocks on transistors | stand-ins | result |
|---|---|---|---|
| 1 | refbuf, bias | pfd (XSPICE flip-flops), cp, lpf, ring + divider | no run: the XSPICE pfd stand-in put about 1 ns between a reference edge and up; its cause was not found and the stand-in was dropped |
| 2 | pfd, refbuf, bias | cp, lpf, ring + divider | stalled at the first edges ("timestep too small"): the step control at fast edges, fixed by the step windows (loop-step-windows.md); a 41 ns run then ran |
| 3 | pfd, cp, refbuf, bias | lpf, ring + divider | locked: lock_err_ps 5.26, static error +5.14 ps (band 13, code 33) |
| 4 | pfd, cp, lpf, refbuf, bias | ring + divider (phase domain, fitted) | locked: lock_err_ps 5.47, static error +5.45 ps (fit of an earlier ring, band 8) |
| 5 | as 4 | as 4 | locked: lock_err_ps 5.51, static error +5.41 ps (signoff's loop bench, band 13, code 39) |
| 6 | pfd, refbuf, bias | cp, lpf, ring + divider | locked: lock_err_ps 0.15, static error -0.11 ps (band 13, code 33) |

Runs 3 and 6 place the static phase error: the transistor pump brings +5.1 ps of it (fb later than
the reference: the pump gives a little net charge down in each cycle at zero error, which the loop
balances with a longer up pulse); the filter's preset switches add about 0.3 ps. It is inside the
10 ps row; the pump's charge balance is the place to win it back (its up/dn mismatch over the window
is 6 to 9 %, cp bench).

The phase error of run 4 at the PFD's inputs, every fifth reference cycle from the step (ps, fb
minus reference): 196, 44, -14, -22, -18, -12, -7, -4, -1, 1, 2, 3, 3, 4, 4, 5, 5, 5, 5, 5, 5, 5, 5,
5, 5: the step is taken up within about ten cycles with a 22 ps undershoot, then the zero's slow
tail settles on the pump's static error.

Then the all-transistor cycles (every block on transistors, spice/pll.sp) were added: the whole
loop had no DC operating point, so the bench starts from the operating point of the loop with the
divider's clock load in the divider's place (doc/notes/loop-slice-timing.md for the cost).
