# loop model: fractional lock cases fail with the integer lock detect (F-1, F-2)

**What fails.** `pllmodel frac` on the tt fits (model/fits/tt.txt, model only): of the five
fractional lock cases (N.F = 14.0625, 15.99, 16.01, 16.5, 18.999) three fail, model.frac_lock_fail
= 3: 15.99 and 16.01 never raise lock within 4 us of the loop closing; 18.999 raises it 0.86 us after
closing, then drops it with LOL. 14.0625 and 16.5 pass.

**How the cases run.** The logic the cases were written against had no fractional mode (no F
register, modulator or frac_en; since merged: F, frac_en and frac_mod, but still no fractional
calibration, trim or LOL count), so the Verilated pll_ctrl calibrates at the nearest integer N and
closes the loop; from the first reference edge with en_pump high the divider takes the model's MASH
1-1 commands and the PFD the window pfd.wide_window_frac, or the integer pfd.wide_window (22 ps at tt)
where the parameters have none, as now.

**Cause.** Separated by a second run with the window at 60 ps (the same fits with the line
`pfd.wide_window_frac = 60e-12` added, a copy outside the tree): 18.999 then passes, and 15.99 and
16.01 lock 0.44 us after closing and then drop it with LOL; 14.0625 and 16.5 pass again
(frac_lock_fail = 2). So, as design review F-2 says, the MASH moves the PFD error by about
+/-1.1 T/8 (about +/-30 ps at 4.75 GHz) a cycle, past the 22 ps integer window: `wide` stops the
64-cycle lock count at 15.99 and 16.01 and trips LOL (4 wide in 16) at 18.999. With the window wide
enough, F-1 is left: at 15.99 and 16.01 the count N' + c moves between 15 (P 3) and 16 (P 4), and the
integer LOL count (16P +/- 1 pclk edges over 16 cycles) trips. 14.0625 keeps P = 3 (counts 13 and
14), 16.5 keeps a = 4 with y = 0, and 18.999 keeps P = 4 (counts 18 and 19).

**Fix.** Not in the model: the pfd's second window selected by frac_en (>= 60 ps, F-2) and the
logic's fractional LOL count (the sum of the loaded P +/- 2, F-1). When the logic and the pfd bench
give them, the model takes frac_en and the count from the Verilated logic and the window from the
parameters key pfd.wide_window_frac, and the cases run again.

**With the logic's own modulator.** `pllmodel frac` also runs the merged logic with N' and F written
(its frac_mod driving P, S and step, its integer calibration at N', the 22 ps window): 4 us after the
loop closes, 15.99 has lock low and LOL high and 16.01 lock low; 14.0625, 16.5 and 18.999 read lock
(model bench, tt, tree of 0437d02). The lock cases above do not use it yet.

**Now.** The cases run under the logic's own modulator with N' and F written, and the pfd's window
follows the logic's frac_en (pfd.wide_window_frac). On the committed fits of tt, ss and ff with a
70 ps window added (model, tree of 8ba96b9), 4 of the 20 words of the set fail at each corner:
15.99, 16.01, 16 - 2^-10 and 16 + 2^-10, each by LOL after lock, the F-1 case above. The other 16
lock within 0.37 to 0.53 us and hold 100 us.
