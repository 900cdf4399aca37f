# phases bench: every run's operating point took gmin stepping

**What failed.** The first cut of the phases bench ran each seed's two transients from the deck's
own operating point, with .ic only on the ring's two stage-0 nodes. Each operating point of the
ring with its sixteen buffers, their 40 loads and bias (640 MOS devices) took ngspice's dynamic
gmin stepping, 793 to 938 Newton iterations and 3.9 to 4.9 CPU-seconds, against 6.6 CPU-seconds a
nanosecond of transient: about 4.7 CPU-minutes of operating points over the 60 runs of a corner,
with the 8 CPU-minutes of the plan (architecture, Benches and figures) for the whole bench. The log
showed why the direct Newton solve gives up: "singular matrix" at the internal drain nodes (#di) of
clk_load's devices, whose drain, source and bulk share a rail, and of a bias device. A 1 Tohm
shunt on every node (rshunt) made it worse (more singular nodes, 7.6 s), and .nodeset on every
node from a running ring still went through gmin stepping.

**Cause.** A cold solve of the whole deck from 0 V: the first Newton steps meet devices whose
internal nodes have no conductance at that guess, and gmin stepping is the fallback.

**Fix.** benches/phases.sh starts every run after the first from the last time point of an
earlier run (wrnodev into state.ic): .ic on every fast node (the ring's phases, the buffers'
internal and output nodes, the samplers' and clock loads' nodes), .nodeset on the slow ones (every
node of bias and of the vco's bias lines, ibias, iunit, bias_ok, and each buffer's tail reference
nb), nothing on the source-driven pins. The operating point then converges in 42 to 43 iterations
(0.3 to 0.5 s), and the slow nodes come out as in a cold solve of the same seed: ibf, vbn, vbp,
nb of lane buffer 0 and ibias within 1.1e-7 V of the solve with .ic on the phases alone (seed 1,
tt, 25 C, band 12, vctrl 0.354 V; design decks, schematic). A seed's first run starts from the
nominal run's end, its correction run from its own first run's end, so the ring runs from its
first time point.

**Run.** Hand runs of the deck and of the bench outside signoff with the tt header at 25 C, on a
machine at a load of 9 on 8 cores.
