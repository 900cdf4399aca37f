# logic bench: the fractional cases

The logic bench (tb/logic_bench.cpp) now closes the logic's loops around the model in fractional
mode too, at every fit. Each case starts as a user would: reset released, then N and F written
(0x0, 0x5, 0x6, 0x7, the last taking the word) inside the bias wait, and for 14.0 or 19.0 F = 0
with frac_en (0x8). The logic calibrates on N.F, closes the loop, and its own frac_mod drives P, S
and step[2:0]. The model's pfd uses the fit's pfd.wide_window_frac while frac_en is high.

| case | what must hold |
|---|---|
| frac_hold_C_X, X = 14.01, 15.99, 16.01, 18.999 | lock within 4 us of the loop closing, then no drop and no LOL over 100 us (25000 reference cycles, judged as model.frac_lock_fail is); cal_fail and ref_lost low and the loop closed throughout; the mean ring frequency over 4096 fb cycles, from 4 us after the closing, within 1 ppm of N.F fref; N, F, frac_en and the fractional window read back (design review F-1, F-2, F-10) |
| frac_lsb_C, frac_top_C | the same at 14 + 2^-24 and 18 + 1 - 2^-24 |
| frac_n14_C, frac_n19_C | the same at 14.0 and 19.0 exactly (F = 0, frac_en written) |
| frac_ring_off_C | locked at 16.01, the ring 3 % fast for 2 us: lock falls and lol rises (F-10) |
| frac_new_f_C | locked at 16.01, the F of 16.99 written: the band search runs again, lock within 4 us of the write, then the mean frequency at 16.99 within 1 ppm |
| frac_rewrite_f_C | locked at 16.01, the F in use written again: lock stays high for 5 us, the loop never opens, band, code and dcount unchanged (R-29) |
| frac_ref_stop_C | locked at 15.99, the reference stopped for 1 us as in ref_stop_C_nN: lock and en_pump low within 3 periods, relock within 4 us of the return, then the mean frequency at 15.99 within 1 ppm (DR-9, R-15) |

The mean frequency is taken as model.frac_freq_err_ppm takes it: the ring's phase gained between
the first and the 4097th fb edge over their time, against the word written times fref (the
model's frac_word and mean_freq_err_ppm; the 100 us judgement is its LockWatch).

## Results

Run: `build/bin/logic-bench` on copies of model/fits/{tt,ss,ff}.txt, outside the tree, with the
line `pfd.wide_window_frac = 70e-12` added, tree of 925761a. The committed fits do not have the key
yet. All figures are from the model. Every case passes, failures = 0 (109 cases). Lock is given
after the loop closes, the mean frequency as its error.

With the fits that make model-fits then wrote (windows 78, 80 and 80 ps; `bash benches/logic.sh`
on the tree of 2223454) every case passes as well, failures = 0, with lock 0.40 to 0.51 us after
the closing and frac_ring_off's lock low and lol high 30 ns after the jump at every fit. The table
is the run on the copies.

| case | tt | ss | ff |
|---|---|---|---|
| frac_hold 14.01 | 0.432 us, 0.040 ppm | 0.524 us, 0.042 ppm | 0.440 us, 0.047 ppm |
| frac_hold 15.99 | 0.404 us, 0.012 ppm | 0.504 us, 0.009 ppm | 0.432 us, 0.024 ppm |
| frac_hold 16.01 | 0.432 us, 0.035 ppm | 0.524 us, 0.037 ppm | 0.436 us, 0.042 ppm |
| frac_hold 18.999 | 0.412 us, 0.162 ppm | 0.508 us, 0.160 ppm | 0.424 us, 0.158 ppm |
| frac_lsb (14 + 2^-24) | 0.432 us, 0.014 ppm | 0.508 us, 0.013 ppm | 0.436 us, 0.020 ppm |
| frac_top (19 - 2^-24) | 0.412 us, 0.012 ppm | 0.500 us, 0.009 ppm | 0.420 us, 0.012 ppm |
| frac_n14 (14.0) | 0.432 us, 0.000 ppm | 0.508 us, 0.000 ppm | 0.380 us, 0.000 ppm |
| frac_n19 (19.0) | 0.432 us, 0.000 ppm | 0.512 us, 0.000 ppm | 0.380 us, 0.000 ppm |
| frac_ring_off: lock low, lol high | 30 ns | 30 ns | 26 ns |
| frac_new_f: lock after the write, mean f | 2.38 us, 0.085 ppm | 2.46 us, 0.043 ppm | 2.39 us, 0.106 ppm |
| frac_rewrite_f | held 5 us | held 5 us | held 5 us |
| frac_ref_stop: relock after the return, mean f | 2.39 us, 0.266 ppm | 2.49 us, 0.327 ppm | 2.40 us, 0.012 ppm |

Every hold case held lock for 100 us with no LOL. The same bench with the window at 60 ps and at
100 ps (the same copies with that value) also gives failures = 0. Lock times move by up to 52 ns,
the reference stop's periods to the forced state by up to 0.37, and the greatest mean-frequency
error is 0.327 ppm at 60 ps and 0.162 ppm at 100 ps. No case rests on the exact window. The integer cases print the same lines as before the fractional cases were added.

At ff, 14.0 calibrates to band 1 and code 44, as the integer N = 14 does, while 14 + 2^-24 takes
band 2 and code 42. Both lock and hold. The cause was not traced.

In frac_ring_off, lock falls about 7 reference cycles after the ring goes fast, so the `wide` rule
(4 wide cycles in 16) trips. A count window that closes within those cycles holds about 0.2 extra
fb edges, inside 64 +/- 1, so the fb count cannot have tripped. With the loop closed, the ring's
error reaches the PFD long before a count window sees it. The bench does not show the count rule
alone in fractional mode.

On the committed fits all 36 fractional cases fail, as they cannot run ("missing key
pfd.wide_window_frac"). `signoff sim signoff/pll.toml logic` on this tree gives failures = 36 and
x_outputs = 0, and the row logic_bench is missed. They will run once make model-fits writes the
pfd's fractional window into the fits.

## CPU

`build/bin/logic-bench` on the 70 ps copies, timed with /usr/bin/time on a shared machine (load
3 to 4). The bench of 7f746f6, before the fractional cases, took 8.7 to 10.3 CPU-seconds. The bench
with them took 24.8 to 30.5 CPU-seconds. The 36 new cases cost about 16 to 20 CPU-seconds, or
about 0.5 s a case. Most of that is the 24 holds of 100 us.

## Planted fault

tests/faults/logic_frac_mash_no_diff.patch adds the modulator's second stage without its
differentiator (y = c1 + c2 in place of c1 + c2 - c2_d in rtl/frac_mod.sv). Its [[fault]] entry
builds with `make logic` and must fail spec:logic_bench. A copy of the tree of 452ae80 with the
patch applied, built with `make logic` and run on the 70 ps copies, gives failures = 25, against 0
for the unpatched tree. The second stage's carries add their mean to every fb cycle, and at busy
fractions that mean is about half an eighth of a ring period. frac_hold at 14.01, 15.99 and 16.01,
frac_new_f and frac_ref_stop lock 0.37 to 0.45 % off N.F fref. frac_lsb and frac_top are off by
222 and 145 ppm. At 18.999 lock drops with LOL. frac_rewrite_f fails only at ff (the ring 0.60 %
off against its 0.5 % check). frac_n14 and frac_n19 pass, because with F = 0 the MASH is idle.
frac_ring_off passes, since lock still falls with the ring fast. On the patched copy, make test stops at the modulator's own bench, where Verilator's
lint rejects the unused c2_d. Built with that warning off, its known-answer cases fail (21 of them).
