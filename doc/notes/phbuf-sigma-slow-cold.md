# phbuf: the delay sigma reached 0.40 ps slow and cold

**What failed.** With the reference tail (Rr 9 k) and the mirror load at 6 Lmin (l = 120 nm),
the rising edge's delay sigma over 30 fixed DELVTRAND seeds (12 mV sqrt(20 nm/(L nfin)), every
device of one buffer with four sampler loads, ideal 0.37 V CML sine at 4.75 GHz; design decks,
schematic) was 0.338 ps at tt, 25 C, 0.357 ps at ss, 105 C and 0.329 ps at ff, 0 C, but 0.402 ps
at ss, 0 C, against 0.4 ps (design review DR-4).

**Cause.** Slow and cold the tail has the least current (66 uA) and sits at the edge of
saturation, so the reference's own mismatch (diode and tail) reaches the delay most: +1 sigma on
one device at a time gave 0.18 ps for the diode and 0.13 ps for the tail, next to 0.22 ps for an
input device and 0.23 ps for the mirror's output device (sum of squares 0.46 ps, which the 30 seeds
put at 0.40 ps).

**Fix.** Rr 8.2 k (about 4 % more tail current) and the mirror at 8 Lmin (l = 160 nm): sum of
squares 0.42 ps, and 0.365 ps at ss, 0 C over the same 30 seeds. The sigma of a 30-seed run is
itself uncertain by about 13 %; the phases bench (30 seeds, the ring and every buffer, every
corner) is the row's judge and is not built.
