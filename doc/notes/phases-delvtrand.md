# phases bench: is the threshold draw applied?

**What could fail.** ngspice can ignore an instance parameter that a model does not know, and the
cells are shared subcircuits: a draw written into a cell would give all sixteen phase buffers the
same devices, and a misspelt device name would leave a device nominal with no sign in the figure.

**How the draws are applied.** benches/phases.sh writes each seed's draws as ngspice `alter`
commands on the flattened instances, `alter @n.xb0.nm1[delvtrand] = V` (the OSDI device letter n,
the instance path, the device name as signoff netlists it), one a MOS device of the deck: 640 at
this writing (bias 60 and its iunit diode 1, the vco 99, sixteen phbuf 160, 32 sampler_load
224, eight clk_load 96). The bench reads the devices, their L and nfin from signoff's netlist of the
cells and the instances from the deck, so a device added to a cell is drawn too; it fails on a
cell with a subcircuit instance inside (not drawn) or a device line without l and nfin. The draws
are N(0, 12 mV sqrt(20 nm / (L nfin))) from a Park-Miller generator started from the seed and
Box-Muller, exact in any awk; seed 1's 640 normalised draws have mean -0.03 and rms 0.99.

**Checks (design decks, tt, 25 C, band 12, vctrl 0.35 V, schematic).**
- One draw of +100 mV on one fixed tail of the ring (Mtf0 of Xvco) moves the ring from 4.723 to
  5.013 GHz (+6.1 %): the BSIM-CMG model takes delvtrand as an instance parameter, and `show`
  prints it back on the device. A positive delvtrand makes the device stronger (an inverter's
  output falls with +50 mV on its NMOS).
- An `alter` on a device that does not exist prints "Error: no such device or model name" in the
  log, which ends the bench (benches/lib.sh reads every log for errors).
- Seed 1 moves f at the nominal vctrl by +1.6 % (4.805 against 4.731 GHz), mostly through bias's
  current; the one Newton correction with the nominal slope lands within 0.05 % of 4.75 GHz.
