# model bench: eight kicks instead of twelve move the jitter estimate by 0.8 %, the tail term by 5 dB

**Tried.** Fewer charge kicks for the ring's impulse sensitivity (and so fewer .noise bias points),
to save CPU: NK = 8 against the bench's 12, the same decks (model-isf, model-psd), tt, band 12 at
0.5086 VDD, run by hand in copies of the model bench's run folder, the noise rows made as the bench
makes them and `pllmodel corner` run on the tt parameters with only the noise.* lines changed
(model, estimate).

**Result.** NK = 12 gave back the committed tt figures exactly (rj_ps 2.8478; noise.ring within
0.02 dB). NK = 8: rj_ps 2.8716 (+0.84 %), the ring's share 2.05 -> 2.08 ps (+1.5 %), noise.tail
5 dB lower (the tail resistor's share 0.05 -> 0.03 ps): eight phases sample the cycle's mean of h
too coarsely for the slow (common) noise terms. The saving was 24 s CPU a run (isf 45 -> 36 s,
psd 22 -> 8 s, loaded machine).

**Kept.** NK = 12: the estimate's own terms move by more than 1 % with eight, for under half a
CPU-minute.
