* pfd: tri-state phase-frequency detector with reset delay, enable and a latched wide-error flag.
*
* Ports: ref fb en up upb dn dnb wide vdd vss
*   up/upb   up high (upb low) from a rising ref edge until the reset; dn/dnb the same for fb.
*   en       low: the reset is held on, so both flops stay reset and up, dn stay low (the pump
*            steers both currents to its dump node); no preset ever meets a live pump.
*   wide     high for the reference cycle after one in which up & !dn or dn & !up was still high
*            two gate delays after it began (an inverter and a copy of the reset path's inverter
*            dl, design review DR-3); updated at each falling ref edge, so it is stable across the
*            rising edge at which the logic samples it.
*
* Flop (one a side; clock ref for up, fb for dn): a dynamic edge-set, level-reset stage.
*   y is precharged while the clock is low (and no reset, en high), x is pulled low by clock & y (the set),
*   the reset discharges y and recharges x; so x falls once a rising edge, and a clock held high
*   through the reset cannot set it again. A weak inverter keeps x (the reference can stop).
* Reset: rstb = AOI21(i1u, i1d, !en) = !(i1u & i1d | !en) recharges x; dl = !rstb (or !en)
*   discharges y. The reset pulse at zero error is three stages (the AOI, the x pull-up, the first
*   inverter) and the fall of rstb into a gate capacitor: 35 ps (ff 0 C) to 50 ps (ss 105 C) at the
*   wire estimate, 37 to 54 ps at twice it; longer than the pump's steering switches take to turn
*   on (~10 ps), so there is no dead zone. The delay sits in the gate capacitor, not in a chain of
*   gates: a gate load follows the corner's oxide as the drive does, so its delay varies 1.1x from
*   ff 0 C to ss 105 C where a wire-loaded gate varies 2x and a gate chain 1.65x
*   (doc/notes/pfd-reset-wire2.md).
* Outputs: up = three inverters from x, upb = inverter, transmission gate, inverter: the two
*   paths are matched in delay. The complements upb and dnb that steer the pump's currents into
*   vctrl (upb, the PMOS pair's vctrl side) and out of the dump (dnb, the NMOS pair's dump side) have
*   skewed drivers (design review R-30, design note "pfd: the static phase offset from the pump's
*   steering"): with matched drivers the pump delivered -0.335 fC a reset at zero error at code 48
*   (tt; -0.35..-0.38 fC at ss, ff and hot), the sink's effective window about 7.5 ps longer than
*   the source's, because each pair's switches turn off and on at different points of the crossing
*   edges (NMOS switches with their sources near vctrl turn on high, PMOS low). upb with a weak
*   pull-up and a strong pull-down, dnb the other way round, shift the crossings so that the source's
*   window opens earlier and closes later and the sink's the reverse: -0.047..+0.040 fC at tt, ss and
*   ff, 0 and 105 C (pfd-cp-zero, code 48, VM), within 1.3 ps of offset. up and dn themselves, whose
*   widths are the reset rows, keep their matched drivers.

.subckt pfd ref fb en up upb dn dnb wide vdd vss

* ================= up flop (clock ref) =================
Myu1p yu1 ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ precharge y while ref is low: one fin, not timing-critical
Myu2p yu2 dl yu1 vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ ... and no reset (no fight with the discharge)
Myu3p yu enb yu2 vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ ... and en high
Myun yu dl vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ reset discharges y fast: ref held high cannot set again
Myen yu enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ en low holds y discharged
Mxu1 xu ref mu vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ set stack, 2 fins: x falls within ~5 ps of ref
Mxu2 mu yu vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ set stack, enabled by the precharged y
Mxup xu rstb vdd vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}    $ reset recharges x (part of the reset pulse): 12 fins, so x's wire load adds little delay (6 fins with the gate-chain reset: 67.9 ps at ss 105 C at twice the wire)
Mkup xu i1u vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ weak keeper (2 Lmin, 1 fin): loses to the set stack
Mkun xu i1u vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ weak keeper: loses to the reset pull-up
Mi1up i1u xu vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ first inverter (in the reset loop): drives the reset AOI, wide logic, outputs; 4 fins against the wire load
Mi1un i1u xu vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ first inverter; its fall ends the pulse
* up = inv(inv(i1u)); upb = inv(TG(i1u))
Mi2up i2u i1u vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ second inverter of the up path
Mi2un i2u i1u vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ second inverter of the up path
Mo_up up i2u vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ output: drives the cp's up switch gate (12 PMOS fins; dn's: 8 NMOS fins)
Mo_un up i2u vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ output
Mtgun tgu vdd i1u vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ always-on transmission gate: delay equal to an inverter
Mtgup tgu vss i1u vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ always-on transmission gate
Mob_up upb tgu vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ output upb, into the cp's vctrl-side PMOS switch gates: a weak pull-up (2 fins) and a strong pull-down (8 fins), so that the source is steered into vctrl early and out of it late (the static offset, design review R-30)
Mob_un upb tgu vss vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}    $ output upb: the strong pull-down (see above)

* ================= dn flop (clock fb) =================
Myd1p yd1 fb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ as the up flop
Myd2p yd2 dl yd1 vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ as the up flop
Myd3p yd enb yd2 vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ as the up flop
Mydn yd dl vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ as the up flop
Mydne yd enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ as the up flop
Mxd1 xd fb md vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}         $ as the up flop
Mxd2 md yd vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ as the up flop
Mxdp xd rstb vdd vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}    $ as the up flop
Mkdp xd i1d vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ as the up flop
Mkdn xd i1d vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ as the up flop
Mi1dp i1d xd vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ as the up flop
Mi1dn i1d xd vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ as the up flop
Mi2dp i2d i1d vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ as the up flop
Mi2dn i2d i1d vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ as the up flop
Mo_dp dn i2d vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ as the up flop
Mo_dn dn i2d vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ as the up flop
Mtgdn tgd vdd i1d vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ as the up flop
Mtgdp tgd vss i1d vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ as the up flop
Mob_dp dnb tgd vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}    $ output dnb, into the cp's dump-side NMOS switch gates: a strong pull-up (8 fins) and a weak pull-down (2 fins), so that the sink is steered from vctrl late and back to the dump early (R-30)
Mob_dn dnb tgd vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ output dnb: the weak pull-down (see above)

* ================= reset: AOI21 with enable, gate-capacitor delay, y discharge =================
Mrse rs1 enb vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}      $ rstb = AOI21(i1u, i1d, enb): the enable PMOS, static on; 8 fins so the series stack adds little
Mrsu rstb i1u rs1 vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ AOI pull-up (parallel pair), returns rstb high after x has risen
Mrsd rstb i1d rs1 vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ AOI pull-up
Mrnu rstb i1u na1 vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ AOI stack: its fall of rstb into Mcrs starts the reset; 4 fins against the wire load
Mrnd na1 i1d vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ AOI stack
Mrne rstb enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ en low holds rstb low (en is static): minimum
Mcrs vss rstb vss vss nmos_lvt l=80n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p}    $ the delay: gate capacitor on rstb, 20 fins at 4 Lmin; sets the pulse at 35 ps (ff 0 C) to 54 ps (ss 105 C, twice the wire), 16 fins gave 32.1 ps at ff 0 C
* dl = !rstb: both flops set (or en low); discharges y so that a clock held high cannot set again
Mdlp dl rstb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ inverter, 2 fins: y's switches are small
Mdln dl rstb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ inverter
Menp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ enb = !en, static: minimum
Menn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ enb

* ================= wide detector =================
* su = i1u & delay(i1u) & !i1d, sd = i1d & delay(i1d) & !i1u (active-low NAND3 outputs)
* cu2 = i1u delayed by the nu inverter (as the AOI) and a copy of the inverter dl: a threshold of two
* gate delays. It lies between 30 and 40 ps of error at ss 105 C at twice the wire estimate, so the
* reset's gate capacitor (about 17 ps there) is not copied into it.
Mcu2p cu2 nu vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ copy of the inverter dl (up side)
Mcu2n cu2 nu vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ copy of the inverter dl
Mcd2p cd2 nd vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ copy of the inverter dl (dn side)
Mcd2n cd2 nd vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ copy of the inverter dl
Mnup nu i1u vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ !i1u for the dn-side gate and the delay copy, minimum
Mnun nu i1u vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ !i1u
Mndp nd i1d vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ !i1d for the up-side gate and the delay copy, minimum
Mndn nd i1d vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ !i1d
Msu1p sub i1u vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND3(i1u, cu2, nd): low while up alone is late-high
Msu2p sub cu2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND3
Msu3p sub nd vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ NAND3
Msu1n sub i1u su1 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ NAND3 stack, 2 fins: passes a ~10 ps pulse
Msu2n su1 cu2 su2 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ NAND3 stack
Msu3n su2 nd vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ NAND3 stack
Msd1p sdb i1d vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND3(i1d, cd2, nu): low while dn alone is late-high
Msd2p sdb cd2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND3
Msd3p sdb nu vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ NAND3
Msd1n sdb i1d sd1 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ NAND3 stack
Msd2n sd1 cd2 sd2 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ NAND3 stack
Msd3n sd2 nu vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ NAND3 stack
* sticky latch: lq = NAND3(sub, sdb, lqb); lqb = NAND2(lq, clrb)
Ml1p lq sub vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ set by a low on sub: 2 fins, a short pulse flips it
Ml2p lq sdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ set by a low on sdb
Ml3p lq lqb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ latch feedback
Ml1n lq sub l1 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ NAND3 stack (holds lq low when not set)
Ml2n l1 sdb l2 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ NAND3 stack
Ml3n l2 lqb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ NAND3 stack
Mm1p lqb lq vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ NAND2(lq, clrb): minimum
Mm2p lqb clrb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND2
Mm1n lqb lq m1 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ NAND2 stack
Mm2n m1 clrb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ NAND2 stack
* ref falling edge: a = ra = !ref clocks the output flop; clrb = NAND(r4, r7): low from four to seven
* stages after ref falls, so the latch clears only once the output flop's master has closed
Mra_p ra ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ a = !ref (one fin: ref's load stays small)
Mra_n ra ref vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ a
Mrb_p rb ra vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ ab = ref, buffered, for the flop's gates
Mrb_n rb ra vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ ab
Mr2_p r2 rb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain: r2 = a delayed two stages
Mr2_n r2 rb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mr3_p r3 r2 vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain, 2 Lmin: slower stages, fewer devices
Mr3_n r3 r2 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mr4_p r4 r3 vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain: r4 = a delayed four stages
Mr4_n r4 r3 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mr5_p r5 r4 vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mr5_n r5 r4 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mr6_p r6 r5 vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mr6_n r6 r5 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mr7_p r7 r6 vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain: r7 = !a delayed seven stages
Mr7_n r7 r6 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ chain
Mc1p clrb r4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ clrb = NAND(r4, r7): a ~25 ps low pulse after ref falls
Mc2p clrb r7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ NAND
Mc1n clrb r4 c1 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ NAND stack
Mc2n c1 r7 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ NAND stack
* output flop: transmission-gate master-slave; master open while ref is high, closes as ref falls
Mtm_n fm rb lq vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ master gate (on while ref high), minimum
Mtm_p fm ra lq vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ master gate
Mfm_p fmb fm vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ master inverter
Mfm_n fmb fm vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ master inverter
Mff_p fmf fmb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ master feedback inverter
Mff_n fmf fmb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ master feedback inverter
Mtmf_n fm ra fmf vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ master feedback gate (on while ref low)
Mtmf_p fm rb fmf vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ master feedback gate
Mts_n fs ra fmb vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ slave gate (on while ref low)
Mts_p fs rb fmb vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ slave gate
Mw_p wide fs vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ output inverter: wide = lq as captured, drives the logic
Mw_n wide fs vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ output inverter
Msf_p fsf wide vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ slave feedback inverter
Msf_n fsf wide vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ slave feedback inverter
Mtsf_n fs rb fsf vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ slave feedback gate (on while ref high)
Mtsf_p fs ra fsf vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ slave feedback gate

* ================= wire load on every internal net =================
Cw1 yu1 vss {cw}
Cw2 yu2 vss {cw}
Cw3 yu vss {cw}
Cw4 mu vss {cw}
Cw5 xu vss {cw}
Cw6 i1u vss {cw}
Cw7 i2u vss {cw}
Cw8 tgu vss {cw}
Cw9 yd1 vss {cw}
Cw10 yd2 vss {cw}
Cw11 yd vss {cw}
Cw12 md vss {cw}
Cw13 xd vss {cw}
Cw14 i1d vss {cw}
Cw15 i2d vss {cw}
Cw16 tgd vss {cw}
Cw17 na1 vss {cw}
Cw18 dl vss {cw}
Cw19 rs1 vss {cw}
Cw20 rstb vss {cw}
Cw21 enb vss {cw}
Cw22 cu2 vss {cw}
Cw23 cd2 vss {cw}
Cw24 nu vss {cw}
Cw25 nd vss {cw}
Cw26 sub vss {cw}
Cw27 su1 vss {cw}
Cw28 su2 vss {cw}
Cw29 sdb vss {cw}
Cw30 sd1 vss {cw}
Cw31 sd2 vss {cw}
Cw32 lq vss {cw}
Cw33 lqb vss {cw}
Cw34 l1 vss {cw}
Cw35 l2 vss {cw}
Cw36 m1 vss {cw}
Cw37 ra vss {cw}
Cw38 rb vss {cw}
Cw39 r2 vss {cw}
Cw40 r3 vss {cw}
Cw41 r4 vss {cw}
Cw42 r5 vss {cw}
Cw43 r6 vss {cw}
Cw44 r7 vss {cw}
Cw45 clrb vss {cw}
Cw46 c1 vss {cw}
Cw47 fm vss {cw}
Cw48 fmb vss {cw}
Cw49 fmf vss {cw}
Cw50 fs vss {cw}
Cw51 fsf vss {cw}
.ends pfd
