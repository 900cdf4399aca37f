# logic: the calibration on N.F and loss of lock by an fb count

**What changed.** The sequencer (rtl/seq.sv) now takes the word in use as one input, w = {N, F}
(5 integer and 24 fraction bits), and judges every count against it exactly. The band search
compares its pclk counts with 4 N.F, the reach check puts 32 N.F inside [count(VL) + 2,
count(VH) - 2], and the trim sets code = round(K0 N.F / dcount) with the same K0 as the integer
mode. The top hands it {N, F} from the register block, so a spread mode can later hand it the
spread's middle instead. The counts are scaled by 2^24 rather than the targets rounded: a count c
becomes c x 2^24 and a target is 4 w or 32 w, so every comparison is one of integers. A word above
19.0 is still refused by the register block with cal_fail.

The trim divider (rtl/trim_div.sv) computes round(num / (den x 2^24)) for num = K0 x w (38 bits).
It divides D = floor((2 num + den 2^24) / 2^25) by den, which is exact because
floor(floor(x / a) / b) = floor(x / ab), and halves round up as before. D has 15 bits, so the
division takes 15 cycles from start to done, the same as the integer divider did (13-bit numerator
plus 2). The wider division costs no extra cycles.

Loss of lock no longer counts pclk. The lock detector (rtl/lock_det.sv) counts fb edges over a
window of 64 reference cycles and declares LOL on a count outside 64 +/- 1 (parameters
LOL_COUNT_WINDOW and LOL_COUNT_TOLERANCE), in integer and fractional mode alike. pclk_count has
become edge_count, which counts any clock's edges between the reference domain's marks and hands
the count back by its toggle handshake. The top has two of them, u_pclk_count for the sequencer
and u_fb_count for the lock detector. The fb side's flops are reset by the chip reset only,
through a reset synchroniser on fb, because fb stops whenever the divider is held in reset. A
mark left unanswered while fb is stopped is answered with a partial count once fb runs again.
That count is never judged. A window is judged only if lock held from the mark that opened it to
the mark that closed it and the counter took both marks. A count still unanswered at the next mark
of a judged window means fb has stopped in lock, and it is counted as a loss. The `wide` rule (4
wide cycles in 16) and lock after 64 quiet cycles are unchanged. Yosys merges the fb counter's
reset synchroniser with frac_mod's identical u_rst_w, so the routed block has one.

**Why.** The fractional review's F-1 showed that pclk gives P edges an fb cycle, so any pclk rule
fails in fractional mode. F-10 showed that summing the loaded P is either blind or too tight. fb
edges over 64 reference cycles read 64 +/- 1 in lock whatever N.F (1.6 % a count), and the same
rule serves the integer mode, where it replaces 16P +/- 1 pclk edges over 16 cycles. F-3 and F-6
ask the fractional mode to trim as the integer mode does, with fc at the integer target and the
counts and the trim on N.F, and with no lower fractional fc. This uses the same K0.

**Integer mode is bit-exact.** With F = 0 every target is k N 2^24 and every count c 2^24. For
integers a, b, a 2^24 compares with b 2^24 as a does with b, and |a 2^24 - b 2^24| = |a - b| 2^24.
So the search's keep-the-bit test, the nearer-band choice, the repeat rule, the range-end test and
the reach check take the integer decisions. The widths (37 bits) hold 4095 x 2^24 plus the margin
with no overflow. The trim gives D = floor((2 K0 N + dcount) / 2) and floor(D / dcount) =
floor((2 K0 N + dcount) / (2 dcount)), which is the integer divider's result. P and S come from N's
bits as before. Three runs show it:
- trim_div's bench (tb/trim_div_bench.cpp, in `make test`), case integer, covers every N 14..19 and
  dcount 1..4095 against the integer rule: 24570 pairs, all equal, each done in 15 cycles. The
  fractional cases compare with exact rounding (143325 pairs of the fractional set, halves among
  them, and 128000 fixed-seed random pairs): failures = 0. A scratch copy whose divider rounds
  halves down fails 20 and 28 pairs.
- A one-off equivalence run, not in the tree, Verilated the sequencer and divider of 6d7fe56 beside
  those of f8a5866 with w = {N, 0}. It drove both with the same fixed-seed (12345) random inputs:
  counts around 4N and 32N, counts that never come, busy boundaries, restarts and ref_lost, over
  6000 calibrations of 1400 cycles at N 14..19. The two differed in none of the 8.4 million cycles
  on any output (2416 calibrations closed, with all 44 codes 20..63, and 1907 ended in cal_fail).
  With F = 1 (one LSB) they differed in 263993 cycles, so the comparison sees a change of the word.
- The logic bench (below) prints every case line as on 6d7fe56, including the band, code, dcount
  and lock time of the 18 cold starts.

**Runs.** Tree of f8a5866 (the RTL of ccd6c12, with the reset test of f8a5866):
- `signoff sim signoff/pll.toml logic`: failures = 0 (72 cases, the three fits) and x_outputs = 0,
  met. It took 11.4 CPU-seconds. `build/bin/logic-bench model/fits/tt.txt model/fits/ss.txt
  model/fits/ff.txt` prints the same 73 lines as on 6d7fe56 (diff empty) in 9.1 s of CPU, against
  8.6 s there. A scratch copy whose detector expects 65 fb edges with no tolerance raises LOL in
  both hold cases at tt (3.13 and 3.14 us, about 0.5 us after lock), so windows in lock are judged
  and read 64. No fractional case was added to the bench.
- The reset test in Icarus now runs twice side by side. The second run starts with every register
  unknown and rst_n high, lets it fall, and holds fb low through the reset until 20 cycles after
  the release. The bench has no divider, so fb restarts then although rstb_div is still low. The
  runs read x_outputs_fb_running = 0 and x_outputs_fb_stopped = 0, so x_outputs = 0. In a scratch
  copy with the fb domain's three reset synchronisers made synchronous, the first run reads 0 and
  the second 3 (p, s and step).
- `signoff sim signoff/pll.toml flow` gives setup_slack_ns 0.0587 (slow), hold_slack_ns 0.02181
  (fast), route_violations 0, 5131 cells, standard cells 590.65 um2 and core 2091.9 um2. It took
  12.6 CPU-minutes and 7.6 minutes of wall time on two threads. The same bench on a copy of 6d7fe56
  (`bash benches/flow.sh`) gives 0.05072, 0.02238, 0, 4384 cells, 504.8 um2 and 1801.5 um2, so the
  logic grew by 17 %. Most of that is the sequencer. Yosys's generic count for seq alone goes from
  1356 to 2110 cells, and about 550 of those are the product K0 x N.F and its rounding, as a scratch
  variant with num = K0 x {N, 0} counts 1557. The fb count's crossings lie under the SDC's existing
  fb and clk_ref bounds of one pclk period. A report on the routed block at slow (an ad hoc
  OpenROAD script, not in the tree) gives slack 475.9 ps on held to count, 503.3 ps into the req
  synchroniser and 507.0 ps into the ack synchroniser.
- `build/bin/pllmodel frac model/fits/tt.txt` (model, tt fits, the Verilated modulator's runs,
  which write N and F to the logic). These runs compare the logic's band and code with those of
  the integer N at the nearest frequency, from the bench's cold starts at tt:

| N.F | logic on 6d7fe56 (integer N written) | logic on f8a5866 | cold start at the nearest integer N |
|---|---|---|---|
| 14.0625 | band 3, code 46 (N 14) | band 3, code 46 | N 14: band 3, code 46 |
| 15.99 | band 5, code 46 (N 15) | band 6, code 48 | N 16: band 6, code 47 |
| 16.01 | band 6, code 48 (N 16) | band 7, code 46 | N 16: band 6, code 47 |
| 16.5 | band 6, code 48 (N 16) | band 7, code 47 | N 16 band 6, N 17 band 8, code 47 |
| 18.999 | band 9, code 48 (N 18) | band 10, code 48 | N 19: band 10, code 49 |

16.01 takes band 7 where 16.0 takes band 6. The target sits near the middle of the two bands, and
the model's own fractional lock point also takes band 7 for both 15.99 and 16.01. At 15.99 the
run's lol reads 0, where it read 1 on 6d7fe56 (the 16P count). Lock still does not rise at 15.99
and 16.01, because `wide` uses the 22 ps integer window, which the pfd's fractional window (F-2)
is to replace.

**Not done.** Fractional cases in the logic bench (lock held 100 us at 15.99 and 16.01, a ring 3 %
off raising LOL) wait for the PFD's fractional window and the model's changes. The model's
`pllmodel frac` labels still name the integer N written ("the logic's, at N 15").
