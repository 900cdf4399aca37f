# bias: the start-up deck stalled at the edge of bias_ok with the doubled wire load

**What failed.** `signoff sim signoff/pll.toml bias --corner tt --at cw=3e-16` (schematic): the
0 C run of bias-start stopped with "Timestep too small; time = 1.06717e-06, timestep = 6.25e-23:
trouble with node "en"" and the deck's own "the transient stopped early"; no figure. The 105 C run
measured.

**Cause.** The step at the edge of bias_ok, as in bias-timestep-collapse; not the circuit. At
1.067 us the supply-settled comparator's rdy rises (67 ns after the ramp ends) and the NAND4 and
the output inverter switch. The step control does not shorten the step for that edge: every point
of the run, through the edge, lies 0.05 ns (the largest step) after the last. At 0.025 ns every
point is 0.025 ns apart too, bias_ok overshoots to 0.749 V and okb alternates by a few mV from
point to point after the edge, the trapezoidal rule's undamped ringing. At 0.05 ns with 0.3 fF on
the gate's nodes, the last accepted step took the stack node n2 from 0.56 V to 0.19 V and okb from
0.70 V to 0.45 V, and from that point no step converged, down to 6e-23 s. en is only the first
node that the convergence test names: it sits at VDD through 500 ohm, static. Up to the stop the
waveforms are those of the 0.15 fF run.

Hand runs of the deck at tt 0 C, 0.3 fF (the run's header.inc): itl4=100 at 0.05 ns stopped at the
same time; gear at 0.05 ns reached the end (58 CPU-s); trap at 0.025 ns reached the end (117 CPU-s).

**Fix.** benches/bias.sh runs each deck at its largest step. If the run stalls, it runs it again
from the start at half the step, at most twice: bias-start at 0.05, 0.025 and 0.0125 ns, bias-dead
at 0.5, 0.25 and 0.125 ns. The figures come from the first run that reaches its end. Its log is
kept as NAME.log, the stalled one as NAME_STEP.fail.log, and the bench names the step on stderr.
A finer step judges the same figures at the same or finer accuracy. Where 0.05 ns reaches the end
(every point at 0.15 fF, and 105 C at 0.3 fF) the run is unchanged. Gear was not taken: it would
change the integration at every point that runs today.

**Runs** (schematic; machine shared, loaded):

| point | cw | bench | step | start_ns | settle_ns | ok_lead_ns | ibias_ua | iunit_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt 0 C | 0.15 fF | before | 0.05 ns | 166.91 | 63.164 | -103.74 | 68.489 | 0.91903 |
| tt 0 C | 0.15 fF | after | 0.05 ns | 166.91 | 63.164 | -103.74 | 68.489 | 0.91903 |
| tt 0 C | 0.15 fF | deck by hand | 0.025 ns | 166.912 | 63.157 | -103.755 | 68.4889 | 0.919029 |
| tt 105 C | 0.15 fF | before | 0.05 ns | 174.54 | 63.064 | -111.48 | 49.257 | 2.1713 |
| tt 105 C | 0.15 fF | after | 0.05 ns | 174.54 | 63.064 | -111.48 | 49.257 | 2.1713 |
| ss 0 C | 0.15 fF | after | 0.05 ns | 234.31 | 67.114 | -167.19 | 55.805 | 0.25628 |
| ss 105 C | 0.15 fF | after | 0.05 ns | 245.3 | 67.364 | -177.94 | 39.137 | 1.5579 |
| ff 0 C | 0.15 fF | after | 0.05 ns | 119.61 | 59.564 | -60.041 | 87.92 | 1.4053 |
| ff 105 C | 0.15 fF | after | 0.05 ns | 124.5 | 63.464 | -61.041 | 66.522 | 2.5958 |
| tt 0 C | 0.3 fF | before | 0.05 ns | stalled at 1.067 us | | | | |
| tt 0 C | 0.3 fF | after | 0.025 ns | 167.2 | 63.182 | -104.02 | 68.489 | 0.91899 |
| tt 105 C | 0.3 fF | before and after | 0.05 ns | 174.8 | 63.064 | -111.73 | 49.257 | 2.1713 |
| ss 0 C | 0.3 fF | after | 0.05 ns | 234.7 | 67.164 | -167.54 | 55.805 | 0.25614 |
| ss 105 C | 0.3 fF | after | 0.05 ns | 245.65 | 67.364 | -178.29 | 39.137 | 1.5577 |
| ff 0 C | 0.3 fF | after | 0.05 ns | 119.81 | 59.564 | -60.241 | 87.92 | 1.4053 |
| ff 105 C | 0.3 fF | after | 0.05 ns | 124.67 | 63.464 | -61.209 | 66.522 | 2.5958 |

ok_early and ok_when_dead are 0 at every point. The deck by hand (tt 0 C, 0.15 fF, its run's
header.inc) moves start_ns by 0.005 ns and settle_ns by 0.007 ns against 0.05 ns: a finer step
judges the same. bias-dead reached its end at 0.5 ns at every point. Commands: `signoff sim
signoff/pll.toml bias --corner C [--at cw=3e-16] -j 1` (tt 0.3 fF before: `-j 2`). CPU of a
corner's two points (user + sys): 0.15 fF 2.2 to 2.6 min, and before at tt 2.2 min; 0.3 fF after
tt 3.7 min (0 C ran twice: 0.05 ns up to the stall, then 0.025 ns), ss 2.5 min, ff 2.2 min. The
0.025 ns run of the deck alone takes about 2 CPU-min.
