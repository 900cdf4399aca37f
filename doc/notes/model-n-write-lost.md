# loop model: the cold start's write of N was lost to the reset synchroniser

**What failed.** The first `pllmodel corner` run (hand-estimated typical set,
tests/cases/model_params_tt.txt) gave the same band (12), code (30) and lock point at every
N = 14..19: each cold start had calibrated at N = 19.

**Cause.** The command wrote N at the first reference edge after the reset release (t = 1 ns). The
logic releases its reference-domain reset through a two-flop synchroniser (rtl, reset_sync), so the
register block was still in reset at that edge and the write did nothing; N stayed at its reset
value 19. The model did what the logic does; the stimulus was wrong.

**Fix.** The cold start writes N at 0.1 us, inside the 0.2 us start-up wait (as the logic bench
does), and only when N is not the reset value 19. The model test `cold_start_n17_logic` reads N
back (register 0x0) and checks the divider's N and the ring at N fref after lock.

**Run.** `build/bin/pllmodel corner tests/cases/model_params_tt.txt` before and after (model, not a
fit: the hand-estimated set): after the fix bands 1, 3, 6, 8, 10, 12 for N = 14..19.
