# cp: the switching charge a reset at zero error (design review R-30): measured, not yet cut

**What failed.** The loop settles to a static phase offset (+6.1 / +8.1 / +4.4 ps at tt / ss / ff);
its cause measured so far is the pump's net charge a PFD reset at zero error, q0 = -0.158 fC at tt
(code 48, Icp 22.6 uA then: 7.0 ps). The plan allows 4 ps; this block's target is |q0| / Icp <= 1.5 ps.

**Measured on this tree** (benches/decks/pfd-cp-zero.sp by hand, tt 25 C, vctrl held at 0.35 V,
2 ps largest step, header as benches/model.sh writes it; schematic): code 48 q0 = -0.335 fC, code 24
q0 = -0.163 fC; reset widths up 39.7 ps, dn 40.7 ps. q0 is proportional to Icp (45 uA at code 48):
-7.4 ps of effective pulse-width difference, of which the pfd's widths give -1.0 ps. So the rest is
a timing effect of the steering, not a fixed charge: charge injection and feedthrough of the
switches would not scale with the code.

**Cause (to be confirmed).** Complementary drives that cross at VDD/2 leave both switches of a pair
nearly off at the crossing (PMOS sources at ps ~ 0.43 V, NMOS at ns ~ 0.27 V: ~0.1 V of drive each),
and the two sides turn on and off at different points of the edges.

**Not done.** No change for R-30 was made in this block's pass; next: a run with ideal steering
edges to split the pfd's share from the pump's, then drive crossings moved so that each pair makes
before it breaks (or a matched delay on one side), each measured with pfd-cp-zero.sp at tt, ss, ff.
