# phbuf: a bleeder on the mirror fixed the duty and doubled the delay sigma

**What failed.** A PMOS (nfin 2, l = 40 nm, gate at vss) across the mirror's diode M3 brought the
duty to 48 to 52 % at every corner (design decks of one buffer, ideal CML drive), but the rising
edge's delay sigma over 30 fixed DELVTRAND seeds (12 mV sqrt(20 nm/(L nfin)), every device of the
buffer) rose from 0.42 ps to 0.75 ps at tt, 4.75 GHz, against 0.4 ps (design review DR-4).

**Cause.** The bleeder takes part of M1's current, so the mirror returns less than M2 sinks and
o1 crosses the inverter's threshold only with the input past its crossing: the rising edge sits
where the current balance, not the input's slope, sets it. One-device sensitivities (+1 sigma on
one device at a time) showed it: the mirror's two devices 0.50 and 0.59 ps, the reference diode
0.44 ps, the bleeder 0.25 ps, against 0.30, 0.34 and 0.11 ps without it.

**Fix.** No bleeder. The mirror load at 8 Lmin instead (lower sigma and lower gm/I, so its
mismatch moves the balance less), the duty set by the inverters' ratios (note "phbuf: the
output's duty was 55 to 61 %"): 0.327 ps at tt, 25 C, 0.365 ps at ss, 0 C and 0.351 ps at ss,
105 C (30 seeds, rising edge at 4.75 GHz, design decks).
