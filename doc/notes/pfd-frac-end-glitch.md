# pfd: the fractional timer discharged as the pulses end

**What failed.** With the timer's branches taken as up_copy & dn_inv and dn_copy & up_inv (two
stages against one from i1u and i1d), the fractional window came out shorter than the timer's own
delay and moved the wrong way with the corner. With 24 fins of capacitor the bisection gave 61 ps
at ff 0 C and 71 ps at ss 105 C, where the timer's edge times gave 70 and 88 ps. With 32 fins it
gave 86 ps at ff 0 C and 76 ps at ss 105 C (benches/decks/pfd-frac.sp by hand, signoff's corner
headers, working tree on 6d7fe56; schematic).

**Cause.** When the reset ends, i1u and i1d fall together. up_copy falls two stages later and
dn_inv rises one stage later, so up_copy & dn_inv conducts for about a gate delay at every reset
(dn_copy & up_inv likewise). The sequence below is inferred from the logic and the numbers, not
read from a waveform. An error a little short of the window leaves timer just above the trip; it
recovers through one fin during the reset (36 to 50 ps) and the glitch then pulls it under. The
result then depends on the reset width and the recharge, which do not follow the capacitor.

**Fix.** Each branch pairs a copy with the other side's late copy, one stage behind it (up_copy &
dn_late, dn_copy & up_late), so no branch conducts as the pulses end. Bisection with 24 fins: 50 ps
at ff 0 C and 52 ps at ss 105 C. The design has 40 fins: 77 to 80 ps over the six points (design
note "pfd: the fractional wide window").
