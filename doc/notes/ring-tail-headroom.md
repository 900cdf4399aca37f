# ring: the tails' mirror left saturation hot and the tuning fell to 6 % (design review R-3)

**What failed.** Bench ring at tt (schematic, first run of this session): the tuning
(f(VH) - f(VL)) / (2 f(VM)) was 12.8..14.5 % at 0 C and 6.0..8.8 % at 105 C; the locked rows
need 10 % everywhere (the project's row ring_tune).

**Cause.** The fixed tail share Mtf (100 fins, 1 mA: 10 uA a fin) was near strong inversion: its
gate line ibf sat at 0.43 V at 0 C and 0.47 V at 105 C (the PTAT bias gave 37 % more current hot
and the mobility fell), so its Vdsat was close to the tail node (0.16..0.20 V) and it went into
triode as the V-to-I's current pulled the node down. Hot, the fixed share was also larger, so the
same V-to-I current was a smaller part of the tail.

**Fix.** Mtf and Mtv at half the density (200 and 60 fins, 5 uA a fin at VM; Mdb, Mnb and the
replica's tails scaled with them), Rdeg 2.5 k -> 2.0 k at first (25 % more V-to-I current; later
3.5 k with a wider Mv, design note "ring: Kvco 1.4x its secant at ss, 0 C"), and the bias that
falls hot (design note "ring: +26 % drift at a fixed band"). Bench ring (`signoff sim
signoff/pll.toml ring --corner tt,ss,ff`, schematic, final sizes): tune_min_pct 13.7 % (ss 0 C)
to 17.2 % (ff 0 C); tail_min_v, the least of stage 0's tail node over all 64 points, 0.163 V at
ss 105 C (0.139 V at ss 0 C, VH, where R-3 asks nothing), 0.167..0.211 V at tt and ff.
The band bank was halved (unit 89 -> 45 fins) and the fixed capacitor moved to 300 fins: the
first map spanned 2.2x across the bands, more than the 1.3x that process, temperature and tuning
need, and its top step was 8.3 % (R-14 asks 8 %). Now step_max_pct is 4.1..5.5 % and the map
covers 2.37..7.12 GHz (fmin 2.79 GHz at most, ff 105 C; fmax 5.15 GHz at least, ss 105 C).
