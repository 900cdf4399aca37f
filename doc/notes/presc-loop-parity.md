# presc45: no 4/5 counter of inverting flops alone

**What failed.** The first plan for presc45 was three nine-transistor TSPC flops with both gates
merged into their first stages and nothing else. Every such flop gives qb+ = (an inverting
single-stage gate of its inputs). An enumeration of all three-flop machines of that kind (INV,
NAND2, NOR2 and NAND/NOR with mc as the first-stage gate of each flop) found none that divides by 4
with mc low and by 5 with mc high from every start state.

**Cause.** The divide-by-4 core is a two-flop Johnson ring, which needs an odd number of inversions
round its loop; two inverting flops give an even number, and mc gating cannot change the parity.

**Fix.** One static inverter (n1 = not o1, pmos nfin 2, nmos nfin 1) closes the loop:
o1+ = not o2 (the plain cell), o2+ = nand(o3, n1), o3+ = nand(o1, mc). The same enumeration shows
this machine reaches its one cycle from all 8 states in both moduli, so presc45 needs no reset.

**Run.** Enumeration of the state machines (design step, not a bench); then
`signoff sim signoff/pll.toml presc --corner tt`: fmax_ghz 10, fmin_ghz 1, glitches 0 at 0 and 105 C
(schematic).
