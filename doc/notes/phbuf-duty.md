# phbuf: the output's duty was 55 to 61 % (the mirror load turns off late)

**What failed.** The phase buffer as it stood (input pair, mirror load and first inverter all
nfin 20 at 2 Lmin, output inverter nfin 8/6) gave a duty of 54.6 to 60.6 % at tt, ss and ff, 0 and
105 C, 3.5 and 4.75 GHz (design decks of one buffer with four sampler loads, driven by an ideal
0.37 V CML sine), and 58.4 to 58.7 % on all eight phases of the loaded ring at tt, 25 C (5.0 GHz).
Its rising delay was 30 ps and its falling delay 47 ps (tt, 4.75 GHz).

**Cause.** o1 rises as soon as M1 pulls the mirror's diode node down (M4 turns on hard), but falls
only as M4 turns off, and the diode node rises slowly once M1's current goes: the mirror's current
stays in o1 while M2 pulls it down. At tt, 4.75 GHz o1 rose 15 ps and fell 26 ps after the input
crossing; each inverter added about 3 ps more to the falling edge.

**Fix.** The mirror load at 8 Lmin (nfin 20, l = 160 nm, chosen for its mismatch: notes on the
bleeder and on slow-cold sigma), a first inverter with the stronger PMOS (nfin 28 against 20) and
an output inverter with the stronger NMOS (nfin 10/16). Same decks, same twelve points: 47.9 to
49.4 % at 0 C, but 43.5 to 45.7 % at 105 C: the longer mirror turns on more slowly hot. In the
loaded ring (design deck of benches/ring_dut.sp, eight tap buffers): 43.0 % at ss, 105 C, 4.75 GHz.
With the mirror at 6 Lmin the duty was 48.6 to 52.1 % (ideal drive) and 48.6 to 53.0 % in the
loaded ring at all twelve points, but the slow-cold delay sigma reached 0.40 ps; the sigma won.
Still open: the hot corners' 43 to 46 %; a smaller first-inverter PMOS moves the duty up at every
corner, which needs the sigma runs again. A faster tail alone (more current) moved the first
design only to 55 %; the inverters' ratios alone only to 54.5 %. No bench measures the duty; these
decks are design runs.
