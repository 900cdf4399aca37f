# ring: +26 % drift at a fixed band over 0..105 C from a PTAT bias (design review R-1)

**What failed.** `signoff sim signoff/pll.toml ring --corner tt` (schematic, with the junction
areas of R-2), first run of this session: band 8 at VM ran at 3.03 GHz at 0 C and 3.83 GHz at
105 C, a half-spread of 11.7 % against 3 %. The tuning fell from 12.8..14.5 % a band at 0 C to
6.0..8.8 % at 105 C.

**Cause.** Two things. (1) bias's beta multiplier works in weak inversion, so its current is PTAT:
ibias rose 18.4 -> 25.3 uA over 0..105 C. (2) The ring itself runs faster hot at a fixed tail
current: with an ideal 18.74 uA into the vco at both ends, band 8 at VM went 3.17 -> 3.58 GHz
(+13 %; design decks of the loaded ring, outside signoff, tt). Its swing shrinks (0.378 -> 0.338 V:
the PMOS loads' threshold falls) and the V-to-I's share at VM rises (its Vgs falls). To hold f the
bias must fall to about 0.76x from 0 C to 105 C (0.69x at ff, 0.79x at ss, same decks with ideal
currents of 14 and 18 uA). A PTAT current summed with a Vgs/R current cannot fall that far when
the Vgs is of an NMOS diode at a few uA a fin: its Vgs falls only 13 % (DC run).

**Fix.** The falling branch is Ict = Vsg(Mpz)/R2 with Mpz a PMOS diode in deep weak inversion
(96 fins at 5 uA, 0.05 uA a fin): Vsg 0.206 -> 0.126 V (-39 %). An amplifier holds R2's bottom
(R2 from vdd) at Mpz's drain, so Ict is Vsg/R2 whatever the supply. ibias = Ic + 16 Ict (the
PTAT share is about a fifteenth of the sum at 0 C). DC runs, ibias into the vco's diode: 68.5 -> 49.3 uA
at tt (0.72x), 0.70x at ss, 0.76x at ff. Bench ring (`signoff sim signoff/pll.toml ring --corner
tt,ss,ff`, schematic, with the V-to-I of design note "ring: Kvco 1.4x its secant"): f(VM) of band 8
4.084 / 4.053 GHz at tt (0 / 105 C), 3.677 / 3.591 at ss, 4.419 / 4.487 at ff; the half-spread
over all 16 bands is at most 0.93 % (tt), 1.51 % (ss) and 1.21 % (ff), and the local Kvco at VM
moves at most 4.1, 2.9 and 5.0 % (R-13). These are the ring bench's own figures with the
tail-gate filter bypassed; the model bench's drift rows (the bands the calibration picks) are not
run here.

**Second failure on the way.** The first amplifier's pass device Mw was 2 fins at 40 nm: hot its
gate had to fall below the amplifier's tail node (0.28 V), the output bottomed and R2's bottom sat
41 mV off Mpz's drain (Ict fell only 13 %). Mw and its copy are now 1 fin at 160 nm, so their
gates sit near 0.40..0.45 V; the error is under 1 mV.
