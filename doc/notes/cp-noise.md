# cp: the pump's noise current was the largest random-jitter source (estimate)

**What failed.** The model bench's random-jitter estimate (row jitter, model.rj_ps <= 3 ps at the
worst corner) was 4.26 ps at ss, 3.56 ps at tt and 2.94 ps at ff, with the pump the largest source:
2.38 to 2.42 ps at tt (N 14..19), 2.8 ps at ss. The pump's noise S_cp (code 40, both currents
steered into vctrl at VM, .noise) was 3.86e-22 A^2/Hz at 1 MHz and 4.39e-22 at 10 MHz (tt, 25 C).

**Cause.** The per-device output of the same .noise (tt, 25 C, code 40, 1 MHz) puts 83 % of S_cp in
the replica leg of design review R-4, which had one unit fin a side: Mrn 1.69e-22 A^2/Hz (44 %),
Mrs 1.53e-22 (40 %). The replica's amplifier holds rm at vctrl by moving vbs, so any noise current of
the replica's own source or sink is copied onto the source DAC's gate line and reaches vctrl
multiplied by code / (replica fins), 40 in current at code 40, 1600 in power. (The reference Mref
and bias's iunit noise move the sink DAC and, through the replica, the source DAC alike, and cancel
in the net current: under 1e-27 A^2/Hz.) Next came the gate-line switches of bit 5, one fin each,
whose channel thermal noise sits on the 32-fin bit's gate: Mgn5a 2.67e-23 and Mgp5a 2.48e-23
(13 % together, flat from 10 kHz to 10 MHz). The DAC devices themselves were about 1e-23 (Msn5
3.6e-24, Msp5 3.3e-24, bit 3 less); at 10 MHz the replica loop's amplifier devices add about 3e-23
(Mnps, Mpbs and the mirrors, near the loop's 11 MHz crossover).

**Attempts** (each in the deck below; the model's share from `build/bin/pllmodel corner` on a copy
of the model bench's tt parameters file with only noise.cp.s replaced; model figures, estimates):

| attempt | change in spice/cp.sp | S_cp at 1 MHz | S_cp at 10 MHz | pump share (worst N), rj_ps |
|---|---|---|---|---|
| before | replica 1 fin a side, Crm 50 fF; bit switches 1 fin | 3.86e-22 | 4.39e-22 | 2.42 ps, 3.56 ps |
| 1 | replica source, sink and their switches 8 fins (4 uA, the same 0.5 uA/fin), Crm 400 fF (the loop's gain, poles and slew unchanged) | 1.04e-22 | 1.47e-22 | 1.43 ps, 2.97 ps |
| 2 | 1, and the bits' gate-line switches (Mgn*a, Mgp*a) 8, 4, 2 fins on bits 5, 4, 3 (no DC current: Ron of the noise on the gate line falls with the bit) | 5.76e-23 | 1.00e-22 | 1.18 ps, 2.86 ps |

After attempt 2 the replica is still 70 % of S_cp at 1 MHz (Mrn 2.12e-23, Mrs 1.91e-23); the next
step would be 16 fins a side (another 4 uA). It was not taken: the pump's share is under 1.2 ps at
tt, and the ring (2.03 ps) and the loop filter's R (1.45 ps) are now the larger sources at tt.

**Run.** Outside signoff: the model bench's pump noise deck (bias feeding iunit with the vco's input
diode on ibias, up and dn high, code 40, vctrl held at VM through a noiseless 1 ohm, .noise of
v(vctrl) 10 kHz..1 GHz, 5 points a decade) with each device's share printed, on the header and cells
of the model bench's tt run of this tree (tt models, 0.70 V, 25 C), the cp cell replaced by each
version of spice/cp.sp (schematic, 2026-12-22, 02:00..02:03 UTC). The model bench itself was not
rerun: rj_ps above is the model's arithmetic on the new noise.cp.s with every other key of that tt
run. The same deck at ss (0.665 V, 105 C) and ff (0.735 V, 0 C) on the cells of the model bench's ss
and ff runs, before and after attempt 2 (model's arithmetic as above, estimates):

| corner | S_cp at 1 MHz | S_cp at 10 MHz | pump share (worst N) | rj_ps |
|---|---|---|---|---|
| ss, before / after | 3.03e-22 / 4.60e-23 | 4.17e-22 / 1.57e-22 | 2.85 / 1.56 ps | 4.26 / 3.53 ps |
| ff, before / after | 4.93e-22 / 7.31e-23 | 5.17e-22 / 9.28e-23 | 1.86 / 0.82 ps | 2.94 / 2.42 ps |

At ss the jitter row stays unmet on the model's arithmetic: the ring (2.51 to 2.63 ps) and the
filter's R (1.54 to 1.80 ps) alone give about 3.2 ps. At ss 10 MHz the pump's noise is now mostly
the replica loop's own amplifier near its crossover (Mnps 2.2e-23, Mpbs 1.9e-23, each mirror device
about 6e-24 A^2/Hz); a low-pass between vbs and the bits' gate-line switches would take that out
but slows the source DAC's settling after a preset step: not tried.

**Rows after attempt 2** (`signoff sim signoff/pll.toml cp --corner tt|ss|ff`, schematic, 02:03 to
02:10 UTC): track_err_mv 5.27 / 6.09 (tt 0 / 105 C), 4.15 / 5.08 (ss), 7.75 / 8.71 (ff), limit 10;
updn_mismatch_window_pct 0.78 / 0.92 (tt), 0.74 / 1.00 (ss), 0.78 / 0.92 (ff), limit 3. Both met at
every corner. The replica adds 3.5 uA from the supply (4 uA against 0.5 uA).
