* Source/drain junction geometry of one fin (design review R-2), for the BSIM-CMG instance parameters
* asej, adej (junction areas, m2) and psej, pdej (junction perimeters, m), which default to 0 and then give a
* device no junction capacitance at all. Every device line in spice/ and benches/ carries the four, each the
* device's nfin times the per-fin value below (BSIM-CMG takes them for the whole device, not per fin: a run of
* one fin against four with equal asej adds the same junction capacitance).
* Geometry from the kit's layout rules ("ASAP7: A 7-nm finFET predictive process design kit", Clark et al.,
* Microelectronics Journal, 2016): fin pitch 27 nm, contacted gate pitch 54 nm, gate length 20 nm. One fin's
* source or drain is the merged epitaxial region between two gates: 27 nm across (a fin pitch) by
* 54 - 20 = 34 nm along the fin, 918e-18 m2; its perimeter is the two 34 nm sides (the edge under the gate is
* not a junction sidewall, and the far edge is the next gate's), 68 nm. Longer gates keep the same pitch of
* source and drain, so the geometry does not change with l. An estimate until a layout exists.
* Read by signoff into every deck's header ([spice] include of the configuration).
.param sdj_a = 918e-18
.param sdj_p = 68e-9
