# pfd: the fractional wide window (design review F-2)

In fractional mode the modulator moves the PFD's error by about +/-1.1 T/8 every cycle (up to about
+/-40 ps at 3.5 GHz). The integer window of two gate delays (16 to 27 ps) trips on that, so lock is
never declared at ff. The pfd therefore has a second, longer window, selected by the static input
frac_en from the logic. With frac_en high, `wide` is set only by a one-sided error of at least the
fractional window. With frac_en low the detector works as before. The window must be at least 60 ps
at every corner and temperature and at most T/2 at 4.75 GHz (105.26 ps), which leaves 1.75x of
spread. A gate chain spreads about 1.65x from ff 0 C to ss 105 C, so the delay is held in a gate
capacitor, as the reset's is.

## How it works

| pin | direction | what it does |
|---|---|---|
| frac_en | in, static | low: integer window (as before); high: fractional window |

The new port order is `ref fb en frac_en up upb dn dnb wide vdd vss`. In spice/pll.sp frac_en is a
port after en_pump. Every deck that holds the pfd or pll ties it low except the fractional decks.

- Copies of up and dn. Own one-fin inverters on i1u and i1d (up_inv, dn_inv), then up_copy and
  dn_copy, and up_late and dn_late one stage later.
- Timer. The node `timer` is held high by a PMOS network. It is discharged through a 2-fin NMOS
  stack at Lmin while exactly one side is high (up_copy & dn_late, or dn_copy & up_late) into a gate
  capacitor of 40 fins at 4 Lmin. The late copies are one stage behind the copies, so no branch
  conducts when the two pulses end together at the reset.
- Trip. An inverter with a 2-fin PMOS and a 1-fin NMOS trips above VDD/2, while the stack is still
  saturated, and a second inverter sets a latch of the timer's own (frac_latch). clrb clears it
  with the integer latch after each falling reference edge.
- Select. wide_sel = NAND2(NAND2(lq, frac_enb), NAND2(frac_latch, frac_en)) feeds the output flop's
  master gate, which read lq before.
- Integer mode. frac_en low turns off the stack's foot device and holds timer high.

The saturated current of a short stack and the gate capacitor follow the corner together. The
charge to move is Cox (VDD - Vtrip) and the current is about proportional to VDD - Vth, so the
delay hardly spreads. A long device (l = 80 nm) as the current limiter spreads more, because its
current falls faster than linearly with the overdrive. The window is then a fixed gate-delay part
(the copies and the trip inverters, 1.65x) plus the capacitor's part, and the capacitor's part is
by far the larger.

The 45 new devices load existing nets as follows. i1u and i1d each get one 1-fin inverter (two fins
of gate, on the reset loop), clrb two gates, and lq one NAND input in place of the master gate's
junction. Taking the copies from i2u or from xu was tried and dropped (see the switching charge
below).

## The rest of the detector

This part was the netlist's header before. Each flop (clock ref for up, fb for dn) is a dynamic
edge-set, level-reset stage. y is precharged while the clock is low (no reset, en high), x is pulled
low by clock and y (the set), and the reset discharges y and recharges x. So x falls once a rising
edge, and a clock held high through the reset cannot set it again. A weak keeper holds x, because
the reference can stop. en low holds the reset on, so up and dn stay low and the pump steers both
currents to its dump node.

The reset is rstb = AOI21(i1u, i1d, !en) into a gate capacitor (Mcrs), and dl = !rstb discharges y.
At zero error the pulse is three stages and the fall of rstb into the capacitor: 36 ps (ff 0 C) to
51 ps (ss 105 C) at the wire estimate, longer than the pump's switches take to turn on (about 10
ps), so there is no dead zone. A gate load follows the corner's oxide as the drive does, so this
delay varies 1.1x from ff 0 C to ss 105 C, where a wire-loaded gate varies 2x and a gate chain 1.65x
(design note "pfd: reset pulse over 60 ps at ss with twice the wire estimate").

up is three inverters from x, and upb an inverter, a transmission gate and an inverter, matched in
delay. upb and dnb have skewed drivers (design review R-30, design note "pfd: the static phase
offset from the pump's steering"): upb a weak pull-up and a strong pull-down, dnb the other way
round, so that the source's window opens earlier and closes later and the sink's the reverse. With
matched drivers the pump delivered -0.335 fC a reset at zero error (code 48, tt). up and dn, whose
widths are the reset rows, keep matched drivers.

`wide` is high for the reference cycle after one in which up alone or dn alone was still high after
the window. It is updated at each falling reference edge, so it is stable across the rising edge at
which the logic samples it.

## What was tried

Attempts, judged at ff 0 C and ss 105 C (exploratory runs by hand of the deck named, with signoff's
corner headers and the cells of the working tree on 6d7fe56 at each step; schematic). "Estimate" is
the time from the reference edge to the latch's set input less the delay from fb to the dn side of
the timer, from one transient with a 300 ps error; "bisection" is benches/decks/pfd-frac.sp.

| attempt | ff 0 C | ss 105 C | ratio |
|---|---|---|---|
| limiter 1 fin at 80 nm, 20 fins of capacitor (estimate) | 143.7 | 186.5 | 1.30 |
| same, 10 fins (estimate) | 93.9 | 132.3 | 1.41 |
| same, trip inverter set low, near Vth (estimate) | 109.7 | 161.4 | 1.47 |
| limiter 1 fin at Lmin, 24 fins (estimate) | 137.5 | 167.9 | 1.22 |
| 2-fin stack at Lmin, 24 fins (estimate) | 70.3 | 87.9 | 1.25 |
| same, 24 fins (bisection) | 61 | 71 | 1.16 |
| same, 32 fins (bisection) | 86 | 76 | 0.88 |
| late copies one stage behind, 24 fins (bisection) | 50 | 52 | 1.04 |
| same, 40 fins (the design; the pfd bench below) | 79 | 80 | 1.01 |

The 32-fin row is the one that showed the glitch at the end of each reset (design note "pfd: the
fractional timer discharged as the pulses end"). Three other failures on the way have their own
notes: "pfd: the fractional latch's set input did not trip", "pfd: the integer latch not cleared
through the window select" and "pfd-frac: trials that stall on a reference edge".

## Figures

The pfd bench (`signoff sim signoff/pll.toml pfd --corner tt,ss,ff -j 2`, schematic). Before: the
branch start 6d7fe56 (the same command in a clean export of it, machine at load 2 to 3). After:
the tree of a6e5927 (machine at load 3 to 4). Reset widths in ps.

| point | reset_min before | after | reset_max before | after | frac_window_ps |
|---|---|---|---|---|---|
| tt 0 C | 39.754 | 40.293 | 39.926 | 40.459 | 77 |
| tt 105 C | 42.027 | 42.502 | 42.600 | 43.126 | 77 |
| ss 0 C | 46.529 | 47.142 | 46.670 | 47.310 | 80 |
| ss 105 C | 49.550 | 50.159 | 50.152 | 50.828 | 80 |
| ff 0 C | 35.811 | 36.376 | 35.974 | 36.528 | 79 |
| ff 105 C | 37.448 | 37.970 | 37.942 | 38.490 | 79 |

wide_zero 0, wide_pos40 1, wide_neg40 1, en_off 1 and up_leads 1 at every point, before and after.
The reset widths grew by 0.48 to 0.68 ps, the load of the two copy inverters on i1u and i1d. The
bench's CPU a point: the integer cases 33 to 42 s before and 46 to 62 s after (the circuit is 162
devices against 117), and the fractional search 68 to 96 s, so 115 to 155 s a point in all.

Each bisection trial is a 3.8 ns transient, a zero-error cycle to clear the operating point's state
and then the trial's cycle. Against three 4 ns cycles read at the third, as the integer cases run,
it agreed within 1 ps (an earlier state of this change with the same timer, the copies taken from
i2u; by hand): tt 0 C 78 / 77 ps (+ / -) short against 79 / 77 ps long, ss 105 C 82 / 80 against
83 / 80.

The integer window itself, found by the same bisection with frac_en low over 5 to 45 ps (exploratory:
benches/decks/pfd-frac.sp with frac_en tied low, by hand with signoff's corner headers, the branch
start's pfd and the pfd of a6e5927; schematic; the rows only read 0 and +-40 ps). It moved by 1 ps
(2 ps at ss 0 C) with the reference ahead and not at all with it behind.

| point | before, ref ahead / behind (ps) | after |
|---|---|---|
| tt 0 C | 20 / 20 | 19 / 20 |
| tt 105 C | 21 / 21 | 20 / 21 |
| ss 0 C | 26 / 26 | 24 / 26 |
| ss 105 C | 27 / 27 | 26 / 27 |
| ff 0 C | 16 / 16 | 15 / 16 |
| ff 105 C | 17 / 17 | 16 / 17 |

With twice the wire estimate (`signoff sim signoff/pll.toml pfd --corner tt,ss,ff --at cw=3e-16
-j 2`, tree of a6e5927, schematic) every row is met: frac_window_ps 77 (tt), 81 (ss), 79 and 80 (ff
0 C and 105 C), reset_min_ps 37.90 (ff 0 C) to reset_max_ps 54.11 (ss 105 C), wide_zero 0 and the
other flags 1 at every point. The doubled-wire run of the branch start was not repeated here.

The model bench's pfd deck (benches/decks/model-pfd.sp, 2 ns reference, run by hand as
benches/model.sh runs it: 10 ps steps, again at 4 ps after a stall; the corners' own temperatures;
schematic, tree of 1196080). The whole model bench was not run.

| corner | step | pfd.reset before | after | pfd.wide_window before | after | pfd.wide_window_frac |
|---|---|---|---|---|---|---|
| tt 25 C | 4 ps | 40.99 | 41.34 | 22 | 20 | 78 |
| ss 105 C | 10 ps | 53.53 | 53.20 | 28 | 28 | 80 |
| ff 0 C | 4 ps | 36.02 | 36.33 | 18 | 16 | 80 |

The switching charge a reset delivers into the pump (benches/decks/pfd-cp-zero.sp by hand as the
model bench runs it: code 40, vctrl at VM, 2 ps steps; schematic): cp.q0 -0.0208 -> -0.0187 fC
(tt 25 C), -0.0026 -> -0.0058 fC (ss 105 C), +0.0214 -> +0.0129 fC (ff 0 C). At code 40 (about 37.6 uA
at tt) the largest change, 0.0085 fC at ff, is 0.23 ps of static offset. The pfd's up and dn widths
in that deck grew by 0.44 to 0.65 ps. Taking the copies from i2u instead left the widths within
0.05 ps but moved cp.q0 at tt to -0.0472 fC, because up was delayed against upb; taking them from xu
grew the widths by 0.2 to 0.4 ps and moved cp.q0 at tt to -0.0082 fC. The copies on i1u keep up and
upb (and dn and dnb) together.

## Not run

The model bench as a whole, the loop bench and the cp bench were not run on this change. model/fits/*.txt still hold the branch start's pfd.reset, pfd.wide_window
and cp.q0 and have no pfd.wide_window_frac, so the fits check of CI reports them until `make
model-fits` is run. The model's fractional lock cases (F-2's second test) were not run with the
window.
