# ring: the tail-gate line took 86 ns to settle through its bypass (R-6)

**What failed.** Filter deck of bench ring (vco with bias, bfast high, tt 25 C, run outside
signoff): the line's admittance at 1 MHz gave C = 2.5 pF and G = 0.13 mS, a time constant of
18.7 ns: 86 ns to 1 %, against the band search's 8-cycle waits (32 ns).

**Cause.** Through the bypass the line is driven by the diode Mdb (1/gm about 3 kohm at 17 uA)
in series with the bypass switch Mbyp (4 fins at 20 nm with 0.35 V of drive, about 4.6 kohm).
A diode fed by a current I cannot charge C faster than C n Vt / I: 4 ns at 17 uA and 2 pF.

**Fix.** Mbyp 32 fins, and four times the current into a four times wider diode (bias delivers
about 68 uA at tt 0 C into Mdb of 16 fins, the same density; the tails' mirror is now 12.5x, not
50x). Bench ring's filter deck: ibf_settle_ns 17.0 (ff 0 C) to 24.9 ns (ss 0 C). That is under
the 32 ns waits but not "well under" at ss; a wider Mbyp buys little (the diode's C n Vt / I is
about half of it), more current or less C would. Small-signal figure (AC at the balanced point),
not a transient of the band search.
