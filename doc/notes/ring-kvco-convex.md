# ring: Kvco 1.4x its secant at ss, 0 C, and more gain than the pump's codes can trim

**What failed.** Bench ring at ss (schematic, Rdeg 2.5 k, V-to-I input Mv of 16 fins), 0 C: band
8 ran at 3.21, 3.54 and 4.18 GHz at VL, VM and VH, so the local Kvco at VM (5.25 GHz/V) was 1.43x
the VL..VH secant (3.66 GHz/V) that the calibration's two counts measure; the loop budget allows
+/-15 % (architecture, Loop budget). At tt the band nearest 4.75 GHz had Kvco 7.3 GHz/V (flat over
temperature now), against 5.2 before this session: the trim code round(K0 N / dcount) that puts
fc at 8.2 MHz would fall to about 17 at N = 14, under the DAC's 20.

**Cause.** At ss and 0 C the V-to-I's input (16 fins, 1.5 uA a fin at VM) needs about 0.27 V of
Vgs to conduct, more than VL (0.20 V): the bottom of the window was nearly flat and the gain came
from the top half only. Rdeg 2.0..2.5 k had been chosen for tuning margin (17..20 %) and gave more
gain than the loop wants.

**Fix.** Mv 64 fins (about 45 mV less Vgs: it conducts from VL at ss, 0 C) and Rdeg 3.5 k. Design
decks of the loaded ring, band 8, ss 0 C: 3.13, 3.68, 4.23 GHz (halves of 0.54 and 0.55 GHz:
straight), tuning 14.8 %. Bench ring (`signoff sim signoff/pll.toml ring --corner tt,ss,ff`,
schematic): ss 0 C band 8 at 3.22, 3.68, 4.23 GHz, local Kvco 4.82 GHz/V against a secant of
3.79 (1.27x; it was 1.43x); tt, the band nearest 4.75 GHz (12): 6.33 GHz/V at 0 C and 5.95 at
105 C, 1.16x and 1.07x their secants. Still above the 5.2 GHz/V of the first loop runs: the trim
constant K0 has to be fitted again, and at N = 14 the code may sit near 20 (not run here).
