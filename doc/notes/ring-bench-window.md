# ring bench: slow bands left their measuring window

**What failed.** Bench ring at ss, 0 C (schematic, run outside signoff on the locked corner's
parameters) stopped with "point 0 left its window": every vctrl point had a fixed 700 ps (200 ps
to settle, 500 ps to find two differential crossings), and band 0 at VL ran at 1.71 GHz, whose
half period plus the wait for the first crossing is longer than 500 ps.

**Cause.** One window for all bands had to suit the slowest band at the slowest corner, and any
longer fixed window cost 16 x 4 x the extra time in CPU.

**Fix.** The window of band b is 200 ps + 620 ps / (1 + 0.06 b): one full period of a ring down
to 1.6 GHz in band 0 and 3.4 GHz in band 15, below the slow-cold map (about 1.9 and 4.2 GHz at
VL). The deck checks that each second crossing lies inside its window and fails the run
otherwise, so a corner slower than that cannot print a wrong figure.
