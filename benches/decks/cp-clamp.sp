* cp clamps' trip levels, with no mismatch and with each of the 20 seeds: the clamps alone
*
* The fourth deck of the cp bench (benches/cp.sh). header.inc holds, after the corner's header,
* cells and vco_in, the subcircuit cp_clamp (iunit vctrl vdd vss) that the bench copies from the cp
* cell of the netlist with the devices' own names: the pin's diode Mref and the PMOS bias line (Mnpb,
* Mpbd) that the clamps hang on, the ladder Rk1..Rk4, the two comparators and their switches and
* current sources. Its instance is named Xcp as the pump's in the other decks, so the seeds' alter
* lines are the pump's own (those of the copied devices). iunit is fed the current that bias delivers
* into the pump at the corner (iiu, from cp-op.sp's nominal operating point: bias has no mismatch
* draws, and with bias itself in this deck every sweep's first point took seconds of gmin stepping);
* values.inc holds iiu and the copied nets' node voltages at VL (the state's .nodeset lines); vctrl
* is the level source Vlv.
* run.inc is the control block that the bench writes: for seed 0 (every delvtrand 0) and seeds 1..20,
* the seed's draws as alter lines, then two .dc sweeps of Vlv, 0.5 mV a step: from VL down to
* 0.25 VDD, "seed S low V" with V the vctrl where xcp.lonb (the pull-up's gate) falls through VDD/2,
* and from VH up to 0.75 VDD, "seed S high V" where xcp.hon (the pull-down's gate) rises through it;
* a clamp on at VL or VH, or not tripped at 0.25 or 0.75 VDD, ends the run with an error.
* The same sweeps on the whole pump (cp-op.sp, nominal) are the bench's check of this copy: without
* the rest of the pump every sweep's first point converges directly, where on the whole pump it took
* gmin and source stepping.
* By hand, in a folder of its own: header.inc, values.inc and run.inc as the bench
* writes them; then `ngspice -b benches/decks/cp-clamp.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Iiu vdd iunit {iiu}
Xcp iunit lv vdd 0 cp_clamp
Vlv lv 0 {0.3*vdd}

.include run.inc
.end
