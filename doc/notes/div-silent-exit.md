# div bench: a failed measurement ended the bench without a message

**What failed.** A trial of the div bench stopped after its first pair and printed nothing: no
figure and no error line.

**Cause.** The per-pair function sent its output to a log file and was called in the bench's own
shell, so its error exit ended the whole bench with the message inside that log. (The measurement
itself failed because `--until` asked for the exact end time, which the data misses by rounding.)

**Fix.** Each pair (and each presc grid point) runs in a subshell; on failure the bench copies the
log's lines to stderr and exits non-zero with its own message. `--until` is 0.999 of the end time.

**Run.** Trial of benches/div.sh at the typical corner, N = 19 at 6.0 GHz (schematic).
