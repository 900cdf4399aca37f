# pfd: reset pulse over 60 ps at ss with twice the wire estimate

**What failed.** With cw = 0.3 fF on every local net (twice the specification's estimate, the
`make wire2` run) the pfd bench gave reset_max_ps 67.9 at ss 105 C, over the 60 ps of the pfd row
(definitions, pfd.reset_min_ps and pfd.reset_max_ps). At the estimate itself (cw = 0.15 fF) the
rows held but thinly: reset_max_ps 56.8 at ss 105 C, reset_min_ps 33.3 at ff 0 C.

**Cause.** The pulse was a chain of five gates (NAND, delay inverter, NOR, the x pull-up, the first
inverter), each driving its own wire load, and its spread from ff 0 C to ss 105 C was 1.71 against
the 2.0 of the 30..60 ps window. Two parts of that delay spread differently over the corners
(inverter chains of 2-fin lvt stages, ss 105 C against ff 0 C, exploratory runs):

| delay | ss 105 C / ff 0 C |
|---|---|
| a gate driving a fixed wire capacitor | 1.99 |
| a gate driving gates (fan-out of one) | 1.65 |
| a gate driving a gate capacitor at 4 Lmin (measured as the pulse's increment) | 1.07 |

A wire load does not follow the corner's oxide while the drive does, so the wire part of the pulse
spreads 2x; and it was large: at ss 105 C each 0.15 fF added 11.2 ps to the wider pulse (45.5 ps
at no wire load, 56.8 at 0.15 fF, 67.9 at 0.3 fF). The narrower pulse at 0.15 fF and the wider at
0.3 fF differ by 2.04x, more than the window; resizing the same chain brought that only to 1.90
(attempts below).

**Fix.** spice/pfd.sp: a shorter, stronger loop and the delay in a gate capacitor.
- rstb = AOI21(i1u, i1d, !en) replaces NAND, inverter and NOR: the loop is three stages (the AOI,
  the x pull-up, the first inverter). dl = !rstb still discharges y (and the wide detector's
  delay copy is still a copy of that inverter).
- The loop's devices are stronger, so the wire load adds less: AOI stack 4 fins, x pull-ups 12 fins
  (were 6), first inverters 4 fins (were 2).
- The delay is an NMOS gate capacitor on rstb, 20 fins at 4 Lmin (l = 80 nm): a gate load thins and
  thickens with the corner's oxide as the drive does, so its delay hardly spreads.

Attempts, each judged by the narrower pulse at ff 0 C, 0.15 fF and the wider at ss 105 C, 0.3 fF
(exploratory runs of the bench's zero-error case alone, schematic):

| attempt | ff 0 C, 0.15 fF | ss 105 C, 0.3 fF | ratio |
|---|---|---|---|
| as it was (gate chain) | 33.3 | 67.9 | 2.04 |
| gate chain, every loop device doubled | 24.3 | 46.8 | 1.93 |
| same, plus 16 fins of gate capacitor (1 Lmin) on dl | 26.7 | 50.7 | 1.90 |
| AOI loop, 2-fin devices, no capacitor | 29.3 | 57.8 | 1.97 |
| AOI loop, strong devices, no capacitor | 18.8 | 35.9 | 1.91 |
| same, 48 fins of gate capacitor at 1 Lmin | 31.9 | 53.0 | 1.66 |
| same, 16 fins at 4 Lmin | 32.1 | 50.3 | 1.57 |
| same, 20 fins at 4 Lmin (the fix) | 35.2 | 53.6 | 1.52 |

The wide threshold was left at two gate delays: with twice the wire both the old and the new
circuit give wide low at 30 ps and high at 40 ps of error at ss 105 C (exploratory runs at 12, 20
and 30 ps, and the bench's 40 ps), so a copy of the reset's capacitor (about 17 ps there) in the
threshold would have lost wide at 40 ps. With a 500 ps error both circuits give one up pulse and
one dn pulse a cycle (dn 51.1 ps at ss 105 C and 0.3 fF, 34.2 ps at ff 0 C and 0.15 fF).

**Runs** (schematic, six points: tt, ss, ff at 0 and 105 C; one ngspice thread a point, two
points at a time on a loaded machine):
- `signoff sim signoff/pll.toml pfd -j 2` before: 243 s CPU, 121 s wall; after: 195 s CPU, 98 s wall.
- `signoff sim signoff/pll.toml pfd -j 2 --at cw=3e-16` before: 187 s CPU, 105 s wall; after:
  191 s CPU, 96 s wall.

| figure (ps) | 0.15 fF before | 0.15 fF after | 0.3 fF before | 0.3 fF after |
|---|---|---|---|---|
| reset_min_ps, least (ff 0 C) | 33.3 | 35.2 | 38.8 | 36.9 |
| reset_max_ps, greatest (ss 105 C) | 56.8 | 50.2 | 67.9 | 53.6 |

After the fix every pfd row is met at all six points at both wire loads: wide low at 0 ps and high
at +-40 ps, en_off 1 and up_leads 1 everywhere. The loop and model benches, which measure the
pulse, were not run with the new circuit here; the model bench's pfd deck (benches/decks/model-pfd.sp)
alone at ss 105 C, 0.15 fF, 10 ps largest step gave up / dn 51.3 / 54.1 ps (59.4 / 61.3 before)
and wide set from +30 ps of error (+32 before).
