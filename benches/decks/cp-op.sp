* cp currents at one state, with no mismatch and with each of the 20 seeds: operating points
*
* The third deck of the cp bench (benches/cp.sh), run once for each of the 18 states of
* benches/decks/cp-dc.sp (vctrl at VL, VM, VH; codes 20, 40, 63; up alone, dn alone), each in a
* folder of its own. values.inc holds the state as parameters (lvf: vctrl over vdd; b5..b0: the code
* bits; sup, sdn: 1 where up, dn steers) and the state's node voltages from cp-dc.sp's transient as
* .nodeset lines, so each operating point converges in a few Newton iterations (from scratch it
* takes gmin and source stepping, about 6 s at ss 0 C). run.inc is the control block that the
* bench writes: for seed 0 (every delvtrand 0) and seeds 1..20 (the seed's draws as alter lines),
* an operating point and the line "seed S i I" (I = i(vct), the current from vctrl into the
* pump's side, signed), and for seed 0 "seed 0 iunit I" (I = i(viu), the current that bias
* delivers into the pump's iunit pin, which the clamps' copy of cp-clamp.sp is fed); in the runs of states 0 (VL, code 20, up alone) and 17 (VH, code 63, dn
* alone) also a .dc sweep of vctrl from that operating point over the clamp's trip and the line
* "seed S trip V" (vctrl in volts where the clamp's switch drive crosses VDD/2: the low clamp's
* xcp.lonb falling as vctrl falls from 0.32 to 0.25 VDD, the high clamp's xcp.hon rising as vctrl
* rises from 0.68 to 0.75 VDD; 0.5 mV steps, the crossing interpolated; a clamp on at the start of
* its interval or not tripped at its end is an error).
* By hand, in a folder of its own: header.inc (as for cp-dc.sp), values.inc and run.inc as the bench
* writes them; then `ngspice -b benches/decks/cp-op.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb en ibias iub bias_ok vdd 0 bias
Viu iub iunit 0
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Xvi lv ibias vdd 0 vco_in
Vct lv vctrl 0
Vlv lv 0 {lvf*vdd}
Vc5 code5 0 {b5*vdd}
Vc4 code4 0 {b4*vdd}
Vc3 code3 0 {b3*vdd}
Vc2 code2 0 {b2*vdd}
Vc1 code1 0 {b1*vdd}
Vc0 code0 0 {b0*vdd}
* the drivers' sources are inverted, as in cp-dc.sp: ups low while up steers
Vups ups 0 {(1 - sup)*vdd}
Vupbs upbs 0 {sup*vdd}
Vdns dns 0 {(1 - sdn)*vdd}
Vdnbs dnbs 0 {sdn*vdd}
* drivers: one inverter each (nfin 4, as the pfd's output stage), from the sources *s
Nupp up ups vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupn up ups 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbp upb upbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbn upb upbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnp dn dns vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnn dn dns 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbp dnb dnbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbn dnb dnbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}

.include run.inc
.end
