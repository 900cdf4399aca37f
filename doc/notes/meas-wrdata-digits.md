# pllmeas edges: edge times off by a few attoseconds in a written file

What failed: the first `edges` test (`make meas-test`, "edges: tool prints one edge line per edge in the
window") compared the printed text with "edge = 2.01e-09" and got 2.00999999825e-09.

Cause: the test writes its records as ngspice's wrdata does, with 9 significant digits (%.8e), so the
sample times themselves are rounded; the crossing between rounded samples moves by about 2e-18 s. In a real
run the same rounding grows with time: at 5 us the time column resolves 0.05 ps, at 50 us 0.5 ps.

Fix: the test compares the edge times as numbers within 1e-16 s. For benches: a long transient whose
edge figures need sub-picosecond resolution sets `set numdgt=15` before `wrdata` (checked with ngspice 45:
the columns then carry 16 significant digits); `pllmeas` reads both forms.
