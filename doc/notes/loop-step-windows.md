# loop bench: the settling run stalls at the pfd's edges with a large time step

**What failed.** The first settling run (pfd, refbuf and bias on transistors; pump, filter, ring and
divider behavioural) stopped at the first reference edge with "timestep too small". With the largest
step at 5 ps or 10 ps the same happened with the pfd alone, driven by pulse sources; at 3 ps it ran
for a few cycles and then stalled; at 2 ps and below it ran to the end. ngspice names the pfd's input
net as the trouble, but the pfd alone fails and refbuf alone does not.

**Cause.** The compiled ASAP7 models stall ngspice's step control at a fast edge when the step
taken just before it is large (the prescaler bench met the same at its clock driver). With 2 ps
everywhere, 0.5 us of settling is 250,000 steps: about an hour a corner on these machines (100 ns
took 16 minutes, pfd + cp + bias + refbuf on transistors).

**Fix.** The settling run allows 50 ps steps, and a bench source (Vbrk, into its own resistor, tied
to nothing else) places breakpoints every 4 ps in a 400 ps window at each rising and each falling
reference edge, where every fast event of that run lies (the fb edges stay within 200 ps of the
reference edges from the phase step on). ngspice then steps at 1 to 2 ps inside the windows and up
to 50 ps between them: 41 ns took 38 s instead of about 5 minutes, with no stall.

**Run.** The settling deck of the loop bench at the typical corner, 41 ns (schematic), once with 2 ps
steps everywhere and once with the windows.
