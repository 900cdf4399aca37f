# frac_mod: the word's handshake stalls while fb is stopped

**What failed.** The first plan of the word's crossing into the fb domain (rtl/frac_mod.sv), on
paper, before any run: a toggle at every write of N, F or the mode, with the fb side's flops reset
with the divider. Every such write recalibrates, and the calibration holds the divider in reset,
so fb stops within one reference cycle of the toggle: the fb side cannot answer it for the whole
calibration (about 3 us). At the divider's release the fb side would then run its first cycles on
the word it held before (at N 19 against a new 14, 5 ring periods, about 1.2 ns, a cycle), or,
with its handshake flops reset by the divider, read the returning synchroniser's reset value as a
new toggle, or miss a toggle that a second release repeated.

**Cause.** A handshake needs both clocks; fb is stopped exactly when the word changes.

**Fix.** The word is copied into the reference side's holding register only while the divider has
been held in reset for a whole reference cycle (fb stopped, and the fb side's capture held by its
reset, which rstb_div asserts asynchronously), and the toggle is sent at the divider's release,
unless one is still unanswered (that one then carries the present word). The handshake's flops
are reset by the chip reset only; the modulator's by the chip reset or the divider's. Until the fb
side has taken the word (three fb edges after the release) the pins carry the sequencer's P and S
of the same N, and the modulator's first outputs equal them, so the switch moves nothing. The
modulator's bench (tb/frac_mod_bench.cpp, case repeat) shows the same 4096-cycle sequence for a
word rewritten after another and for the same word after a divider reset alone.
