# pfd: the static phase offset from the pump's steering (design review R-30)

**What failed.** The loop settled to a static phase offset of +6.1 / +8.1 / +4.4 ps (tt / ss / ff,
settling run at N = 19, CI run of 8296c0a) against the plan's 4 ps. The pump delivered a net
charge at zero phase error (benches/decks/pfd-cp-zero.sp: the pfd driving the real pump, vctrl
held, inputs in phase): -0.158 fC a reset at tt with 1 Iunit a code (design note "loop: the model's
replay of the ten cycles and the static offset"). With the pump at twice its current a code and
strong-inversion units (design note "cp: up/dn match with device mismatch, and twice the pump current") it became -0.335 fC at code
48 (tt 25 C), -0.382 (tt 105 C), -0.345 (ss 105 C), -0.361 fC (ff 0 C): the offset did not fall with
the doubled current, so the charge is a time, not a fixed injection: the sink's effective window
about 7.5 ps longer than the source's.

**Cause** (runs of pfd-cp-zero by hand on signoff's corner headers and the cells of the tree with
the new pump, code 48, VM, 2026-12-23; ngspice, about 1 CPU-minute a run). The two reset pulses
differ by only 1 ps (up 39.7, dn 40.7 ps at tt). With both pulses from identical ideal drivers the
pump alone still gave -0.20 fC. Each steering pair's switches turn on and off at different points
of the crossing edges: the NMOS pair (sources near vctrl) conducts only with its gate well above
VDD/2, the PMOS pair only well below it, so where the complementary drives cross decides when the
current really moves. Re-sizing the output drivers moved the charge strongly: up and dn drivers
both skewed (up P 1 / N 8 fins, dn P 8 / N 1): -0.083 fC, but the up and dn widths at 50 % went to
30.0 and 49.3 ps (the reset rows judge them: 30..60 ps); so only the complements were skewed, the
drives of the switches that the reset rows do not see (upb into the PMOS pair's vctrl side, dnb
into the NMOS pair's dump side):

| upb P/N, dnb P/N fins | Q0 at tt (fC) | up / dn width (ps) |
|---|---|---|
| 4/4, 4/4 (before) | -0.335 | 39.7 / 40.7 |
| 2/6, 6/2 | -0.105 | 39.9 / 40.4 |
| 4/4, 8/1 | -0.058 | 39.8 / 40.3 |
| 1/8, 4/4 | -0.087 | 40.1 / 40.8 |
| 1/6, 6/1 | +0.100 | 39.8 / 40.2 |
| 1/8, 6/2 | +0.033 | 40.1 / 40.6 |
| 2/6, 8/1 | +0.069 | 40.0 / 40.3 |
| 1/8, 8/1 | +0.223 | 40.2 / 40.4 |
| **2/8, 8/2 (design)** | **-0.009** | 40.4 / 40.8 |

**Fix.** upb with a weak pull-up (2 fins) and a strong pull-down (8), dnb the other way round: the
source's window opens earlier and closes later, the sink's the reverse. Q0 at code 48, VM:
-0.009 (tt 25 C), +0.037 (tt 105 C), +0.040 (ss 105 C), -0.047 (ss 0 C), +0.021 fC (ff 0 C), within
1.3 ps of offset at the pump's current there. The pfd bench on the change (`signoff sim
signoff/pll.toml pfd`, every corner, 0 and 105 C): reset_min 35.8 ps (ff 0 C), reset_max 50.2 ps
(ss 105 C), wide at zero error 0, at +-40 ps 1, en_off and up_leads 1: every row met, the reset
widths within 0.6 ps of before. The loop bench prints the settled offset (loop.offset_ps) and the
model carries the measured charge (cp.q0).

**Later runs.** Those Q0 figures were read on the deck's third to fifth cycles, before the pump's
gate lines settled (design note "pfd-cp-zero: the switching charge read before the pump's gate lines
settled"): at ss 25 C, code 40, VM the settled figure is -0.003 fC where the early cycles gave
+0.019. The loop bench on the whole change (pfd, pump, filter, vco; `signoff sim signoff/pll.toml
loop --corner tt`, then `ss,ff`, schematic, 2026-12-23): loop.offset_ps +0.11 (tt), -0.79 (ss),
-0.48 ps (ff), the model's replay within 0.55, 0.80 and 0.06 ps of them.
