# jitter: every source counted once misses the specification at ss (estimate)

**What failed.** The jitter estimate (model.rj_ps) left out the V-to-I and its mirror, whose noise
reaches all four tails at once (design review R-19), and it read the other sources common to every
stage (the tails' gate line, bias, the replica half-stage that sets the loads' gate line vbp)
through the ring's impulse sensitivity, where a source common to all nodes mostly cancels. Counted
once each, the design of commit 0624301 misses the specification's jitter row at ss.

**Change to the estimate (model and model bench).** Every device's noise is now in exactly one
line (model/linear.cpp; definitions, model.rj_ps every line):
- ring: the ISF x .noise line, with the common sources' own noise generators taken out of each
  bias point's spectrum (the V-to-I Mv, Rdeg, Mpa, Mpb, Mnb; the line's Rtf, Mdb, Mbyp; the replica
  Mrtf, Mrtv, Mrin, Mrl1, Mrl2; every device of the bias cell). The bench's 500 ohm vctrl source
  resistor, no part of the product, is noiseless now (it was in the ring line).
- tail: the tails' gate line's noise from .noise (Rtf with bias through the diode and the filter)
  through the line's measured df/dv Kl; it was Rtf alone from 4kTRtf and the line's R and C, and
  Rtf was also counted a second time through the ISF.
- load (new): the replica's own noise on vbp through the line's df/dv Kp, measured in lock by
  putting -+2 uA into vbp (benches/decks/model-linekl.sp).
- vtoi (new): the V-to-I chain's noise referred to vctrl (.noise of vb with vctrl as input,
  benches/decks/model-fm.sp) through the lock point's Kvco.
- pump, R, reference, divider floor and buffers as before.
The bench prints each line's share at the worst N (rj_ring_ps .. rj_buf_ps).

**Runs** (schematic blocks of commit 0624301 with the bench of this change; `signoff sim
signoff/pll.toml model --corner C`, 2026-12-23, 03:30..03:50 UTC, one corner at a time; figures are
the model's estimate). Shares at the worst N, ps:

| corner | rj_ps (before: old lines) | ring | tail | load | vtoi | pump | R | ref | div | buf |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.582 (2.357) | 1.08 | 0.16 | 0.60 | 1.62 | 0.96 | 1.08 | 0.13 | 0.54 | 0.30 |
| ss | 3.245 (2.847) | 1.43 | 0.12 | 0.79 | 2.03 | 1.29 | 1.30 | 0.13 | 0.52 | 0.30 |
| ff | 2.261 (2.090) | 0.90 | 0.18 | 0.46 | 1.45 | 0.77 | 0.96 | 0.14 | 0.57 | 0.30 |

Measured inputs: the V-to-I referred to vctrl 27.1 / 16.9 / 15.5 nV/rtHz at 0.1 / 1 / 10 MHz (tt),
37.6 / 21.7 / 19.4 (ss), 22.6 / 14.7 / 13.7 (ff); .noise by device at tt, 1 MHz (a plain deck of
the same form): Mpa 10.9, Mnb 7.2, Rdeg 7.7, Mpb 6.5, Mv 3.2 nV/rtHz, mostly channel thermal noise
of the weakly inverted mirror at L 40 nm. Kl -32.7 / -23.7 / -35.3 GHz/V, Kp -13.2 / -12.2 / -12.6
GHz/V (tt / ss / ff). The ring's own line fell from 1.75 to 1.08 ps at tt: about 1.4 ps of the old
ring line was the common sources read through the ISF, now counted as frequency modulation (1.73 ps
for the three lines at tt).

**Cause.** The V-to-I's mirror runs in weak inversion at L 40 nm with a current gain of 45 to the
tails; the filter R (7.8 kohm) and the pump (0.47 uA a code) are large against the pump current;
the ring's own line is set by its current.

**Fix.** The redesign that follows (design note "jitter: the quieter vctrl path, pump and ring")
takes it to the plan's 2.5 ps (project row rj_margin).
