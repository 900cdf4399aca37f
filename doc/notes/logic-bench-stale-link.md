# logic bench: the bench did not relink after a change of the logic

**What failed.** After a change in rtl/, `make build/bin/logic-bench` answered "up to date" and the
bench ran the old Verilated logic: its verdicts did not move with the change.

**Cause.** tb/tb.mk named $(MODEL_LIBS) and $(MODEL_HDR) in the bench's prerequisites, but the top
Makefile includes model/model.mk after tb/tb.mk, and make expands a rule's prerequisites when it
reads the rule: both were empty, so the bench depended on its own object only.

**Fix.** tb/tb.mk reads them by second expansion (`.SECONDEXPANSION:` and `$$(MODEL_LIBS)`), so the
bench depends on the model's archives, which depend on rtl/*.sv. Checked with `make -n`: a touched
rtl file now re-Verilates the logic and relinks the bench.
