# model bench: how its block runs were made fast enough, and what failed on the way

The model bench (benches/model.sh) measures every block the loop model needs at the corner. Its
aim is about 5 CPU-minutes a corner (architecture, Benches and figures); the ring's table at two
temperatures (three at tt) is most of it. All runs below are schematic, ngspice, tt (0.70 V),
run outside signoff on headers of signoff's form; none is a figure of a row.

**Ring: fixed windows cost twice the period.** A window a vctrl point has to hold the slowest
band at the slowest corner, so most points waited far longer than one period. Fix: the deck's
control loop pauses the transient (`stop when`) just past each zero crossing of ph0 - ph4 and
sets the next point at once; f = 1 / (t3 - t1) over one full period. A point costs 60 ps, the
wait to the next crossing and one period. ngspice reports each pause as an interrupt and writes
it to stderr unbuffered, which split the deck's echo lines in one log (one point lost); stderr now
goes to its own file and the bench checks both.

**Ring: a band step takes about 1 ns to settle.** The band lines' drivers slew the switched
capacitors' lines: after a step from band 3 to 13 the period was 3.0 % short 0.7 ns later and
0.05 % at 1.4 ns. Stepping the bands in Gray order (one line at a time) leaves 0.04 % after
0.6 ns (bands 0 1 3 2 6 7 against a 2 ns settle). The ring bench (bench ring) measures its first
point 200 ps after a band step, with up to four lines changing: that point can be off by a few %.

**Ring: the table's points.** A 21-point sweep (0.25..0.75 VDD, bands 0, 8, 15) shows an S-shaped
curve: the local gain is 1.0 GHz/V at VL, 3.6 at VM, 1.7 at VH (band 8). Through the model's
monotone cubic the error at the sweep's points was, for 5 points (0.30..0.70 by 0.10 VDD)
0.3 % in f and up to 14 % in the slope; for the 6 points used (0.30 0.35 0.45 0.55 0.65 0.70)
0.08 % in f and 7.7 % in the slope (worst near VL, where the slope is smallest). A point measured
60 ps plus half a period after its vctrl step lags the settled value by up to 0.2 % (band 15,
the fastest); one measured a quarter period after it lagged 0.8 %, so the half period stays.
Largest time step 5 ps: -0.12 % in f against 1 ps, the same at every point.

**pfd: the step control stalled on the bare refbuf input.** With the largest step over 5 ps,
ngspice stopped ("timestep too small", node rin) 0.1 ns into the run. 20 fF of wiring at each
input pin (as the ring bench's pins) lets it run at 10 ps: 27 s for 46 cycles instead of 220 s
at 2 ps, with the reset pulse within 0.2 ps and the wide threshold the same.

**bias: the en step stalled, and its load was out of date.** A 20 ps en edge through 500 ohm
stopped the transient on node en unless the largest step was 10 ps (80 s). With a 100 ps edge the
committed bias ran at 0.1 ns steps (9 s); the bias being repaired stalled at every edge tried, so
the bench retries a stalled run at 10 ps steps. Loaded by a 2-fin diode (the committed vco's Mdb)
that bias never raised bias_ok: the vco's input diode is now 16 fins. The bench copies the
diode-connected input devices of the vco (ibias) and the pump (iunit) from the netlist it is given,
so its loads follow the cells; with them bias_ok rose 17 ns after en (tt).

**lpf: the preset's source resistance into the R-C1 node.** Forcing vctrl and reading rc mixed
in the tap's own movement (2.7 kohm instead of about 170 ohm). The deck now drives a test current
into rc by its flattened name (xlpf.rc) with vctrl held.
