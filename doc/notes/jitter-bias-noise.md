# jitter: the ring is over its budget, mostly through the bias current's noise (estimate)

**What failed.** In the first jitter estimate (the jitter budget; schematic ISF and .noise, tt,
25 C, 4.75 GHz, band 13), the ring gives 2.4 ps rms if its slow noise is taken as independent from
node to node, and 3.9 ps if it is taken as common to all nodes. The ring's budget is 1.4 ps. The
RSS of all sources is 2.9 to 4.2 ps, against the 3 ps row and the 1.8 ps plan.

**Cause.** The vco mirrors bias's 20 uA into its four tails at 50x. The noise current of bias's
output device and of the vco's input diode Mdb therefore reaches the tails multiplied by 2500 in
power. It is common to all stages, so it acts as frequency modulation. At one bias point, the
noise current into ph0 at 10 MHz was 4.4e-20 A^2/Hz with bias as designed. With bias's output
replaced by a noiseless 20 uA (a diagnostic .noise outside any bench) it was 1.7e-21 A^2/Hz. With
that quiet current the ring estimate falls to 1.7..1.9 ps at 3.4 mW.

**Fix (open).** Either bias's ibias output becomes a low-noise source (a device with a low gm per
amp: strong inversion, or source degeneration where there is headroom), or the vco's tail gate
line gets a filter. A capacitor alone gives a pole at gm(Mdb)/(2 pi C), about 24 MHz per pF. Tens
of pF would be needed to help below 10 MHz, and they would delay the start-up (DR-11). The
pump + filter-resistor share (1.56 ps against 1.0 ps) is a separate miss, set mostly by R = 12 kohm.
