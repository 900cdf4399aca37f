# phbuf: the buffer's tail current followed the ring's common level (design review R-7)

**What failed.** The tail's gate was the ring's common level, sensed from inp and inn through two
60 kohm resistors, and the tail (nfin 6, l = 40 nm) sat in triode (drain 0.197 V against
Vgs - Vth = 0.22 V at tt). Its current was 85 uA at tt, 25 C and 52 uA at ss (0 and 105 C), and it
moved with the ring's swing through its gate and its drain: (gm + gds)/I = 8.3 /V at ss, 0 C
(DC runs of the cell with the inputs at vdd - 0.185 V, schematic). A ring redesign that moved
the swing would have moved every buffer's delay and duty.

**Cause.** A bias taken from the signal it buffers: no reference of its own.

**Fix.** A resistor-fed diode from vdd inside the cell (Rr 8.2 k x rs, Mr nfin 4 at 4 Lmin),
mirrored into a 16-fin tail: 99 uA at tt, 68 uA at ss, 145 uA at ff at 0 C, 2 to 5 % less at 105 C;
only the tail's drain still follows the common level (gds/I = 3.2 /V at ss, 0 C: the tail is at the
edge of saturation there, drain 0.138 V against Vgs - Vth = 0.152 V). The slow corner still has
less current (it follows rs and vdd, not the ring): the rising delay is 55 to 63 ps at ss against
45 to 53 ps at tt (4.75 GHz, ideal CML drive), and the delay sigma stays under 0.4 ps (0.365 ps at
ss, 0 C, 30 seeds). Power with four sampler loads, bench ring (signoff sim, schematic, tt): 107.7
and 114.8 uW at 0 and 105 C (row phbuf_power, at most 130). The ss and ff ring runs were made with
the previous sizing (Rr 9 k, mirror at 6 Lmin): 74.0 to 78.0 uW at ss, 153.0 to 162.4 uW at ff.
