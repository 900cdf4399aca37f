* pfd: tri-state phase-frequency detector with reset delay, enable and latched wide flag (two windows)
.subckt pfd ref fb en frac_en up upb dn dnb wide vdd vss

* up flop (clock ref)
Myu1p yu1 ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ precharge y while ref is low: one fin, not timing-critical
Myu2p yu2 dl yu1 vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ ... and no reset (no fight with the discharge)
Myu3p yu enb yu2 vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ ... and en high
Myun yu dl vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ reset discharges y fast: ref held high cannot set again
Myen yu enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ en low holds y discharged
Mxu1 xu ref mu vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ set stack, 2 fins: x falls within ~5 ps of ref
Mxu2 mu yu vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ set stack, enabled by the precharged y
Mxup xu rstb vdd vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}     $ reset recharges x: 12 fins, so x's wire load adds little to the pulse
Mkup xu i1u vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ weak keeper (2 Lmin, 1 fin): loses to the set stack
Mkun xu i1u vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ weak keeper: loses to the reset pull-up
Mi1up i1u xu vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}          $ first inverter (reset loop): 4 fins against the wire load
Mi1un i1u xu vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ first inverter; its fall ends the pulse
* up = inv(inv(i1u)); upb = inv(TG(i1u))
Mi2up i2u i1u vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ second inverter of the up path
Mi2un i2u i1u vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ second inverter of the up path
Mo_up up i2u vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ output: drives the cp's up switch gate (12 PMOS fins; dn's: 8 NMOS fins)
Mo_un up i2u vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ output
Mtgun tgu vdd i1u vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ always-on transmission gate: delay equal to an inverter
Mtgup tgu vss i1u vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ always-on transmission gate
Mob_up upb tgu vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ upb into the cp's vctrl-side PMOS switches: weak pull-up, strong pull-down (static offset)
Mob_un upb tgu vss vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}        $ upb: the strong pull-down

* dn flop (clock fb)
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
Mob_dp dnb tgd vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}        $ dnb into the cp's dump-side NMOS switches: strong pull-up, weak pull-down (static offset)
Mob_dn dnb tgd vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ dnb: the weak pull-down

* reset: rstb = AOI21(i1u, i1d, enb) into a gate capacitor
Mrse rs1 enb vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}          $ enable PMOS, static on: 8 fins so the stack adds little
Mrsu rstb i1u rs1 vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ AOI pull-up (parallel pair), returns rstb high after x has risen
Mrsd rstb i1d rs1 vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ AOI pull-up
Mrnu rstb i1u na1 vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}         $ AOI stack: its fall into Mcrs starts the reset; 4 fins against the wire load
Mrnd na1 i1d vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ AOI stack
Mrne rstb enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ en low holds rstb low (en is static): minimum
Mcrs vss rstb vss vss nmos_lvt l=80n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p}    $ the reset delay: a gate load tracks the drive over corners; 20 fins at 4 Lmin
* dl = !rstb: both flops set (or en low); discharges y so that a clock held high cannot set again
Mdlp dl rstb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ inverter, 2 fins: y's switches are small
Mdln dl rstb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ inverter
Menp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ enb = !en, static: minimum
Menn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ enb

* integer window: su = NAND3(i1u, cu2, nd), sd = NAND3(i1d, cd2, nu)
* cu2 is i1u two gate delays late. The reset's gate capacitor is not copied into it: with
* it the window would pass 40 ps at ss 105 C with twice the wire.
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
Mtm_n fm rb wide_sel vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ master gate (on while ref high), minimum
Mtm_p fm ra wide_sel vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ master gate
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

* fractional window (frac_en high)
Mfracb_p frac_enb frac_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p} $ frac_enb, static: minimum
Mfracb_n frac_enb frac_en vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mupinv_p up_inv i1u vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ own inverter on i1u, one fin: the reset loop sees two fins more
Mupinv_n up_inv i1u vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mupcopy_p up_copy up_inv vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mupcopy_n up_copy up_inv vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Muplate_p up_late up_copy vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Muplate_n up_late up_copy vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mdninv_p dn_inv i1d vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ own inverter on i1d
Mdninv_n dn_inv i1d vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mdncopy_p dn_copy dn_inv vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mdncopy_n dn_copy dn_inv vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mdnlate_p dn_late dn_copy vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mdnlate_n dn_late dn_copy vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
* timer = !(frac_en & (up_copy & dn_late | dn_copy & up_late)), discharged while one side alone is high.
* The late copies are a stage behind the copies, so no branch conducts as the two pulses end together.
Mtimer_up1 timer up_copy timer_up vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ 2 fins at Lmin: a saturated current that tracks the gate capacitor
Mtimer_up2 timer_up dn_late timer_foot vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Mtimer_dn1 timer dn_copy timer_dn vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Mtimer_dn2 timer_dn up_late timer_foot vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Mtimer_foot timer_foot frac_en vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ no discharge in integer mode
Mtimer_p1 timer_pull up_copy vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p} $ recharge, one fin: little junction on timer
Mtimer_p2 timer_pull dn_late vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mtimer_p3 timer dn_copy timer_pull vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mtimer_p4 timer up_late timer_pull vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mtimer_off timer frac_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p} $ frac_en low holds timer high
Mtimer_cap vss timer vss vss nmos_lvt l=80n nfin=40 asej={40*sdj_a} adej={40*sdj_a} psej={40*sdj_p} pdej={40*sdj_p} $ the window: gate capacitor, 40 fins at 4 Lmin
Mdone_p timer_done timer vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ trips above VDD/2, while the stack is still saturated
Mdone_n timer_done timer vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mset_p timer_setb timer_done vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mset_n timer_setb timer_done vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
* fractional latch: frac_latch = NAND2(timer_setb, frac_latchb); frac_latchb = NAND2(frac_latch, clrb)
Mfl1p frac_latch timer_setb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mfl2p frac_latch frac_latchb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mfl1n frac_latch timer_setb frac_l1 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mfl2n frac_l1 frac_latchb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mflb1p frac_latchb frac_latch vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mflb2p frac_latchb clrb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mflb1n frac_latchb frac_latch frac_l2 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mflb2n frac_l2 clrb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
* window select into the output flop: wide_sel = NAND2(NAND2(lq, frac_enb), NAND2(frac_latch, frac_en))
* Gates, not transmission gates: lq must not see wide_sel's load, or its clear pulse is too short.
Mselint1p selint_b lq vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselint2p selint_b frac_enb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselint1n selint_b lq sel_i1 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselint2n sel_i1 frac_enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselfrac1p selfrac_b frac_latch vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselfrac2p selfrac_b frac_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselfrac1n selfrac_b frac_latch sel_f1 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselfrac2n sel_f1 frac_en vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselout1p wide_sel selint_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselout2p wide_sel selfrac_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselout1n wide_sel selint_b sel_o1 vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Mselout2n sel_o1 selfrac_b vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}

* wire load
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
Cw52 frac_enb vss {cw}
Cw53 up_inv vss {cw}
Cw54 dn_inv vss {cw}
Cw55 up_copy vss {cw}
Cw56 up_late vss {cw}
Cw57 dn_copy vss {cw}
Cw58 dn_late vss {cw}
Cw59 timer vss {cw}
Cw60 timer_up vss {cw}
Cw61 timer_dn vss {cw}
Cw62 timer_foot vss {cw}
Cw63 timer_pull vss {cw}
Cw64 timer_done vss {cw}
Cw65 timer_setb vss {cw}
Cw66 frac_latch vss {cw}
Cw67 frac_latchb vss {cw}
Cw68 frac_l1 vss {cw}
Cw69 frac_l2 vss {cw}
Cw70 selint_b vss {cw}
Cw71 sel_i1 vss {cw}
Cw72 selfrac_b vss {cw}
Cw73 sel_f1 vss {cw}
Cw74 wide_sel vss {cw}
Cw75 sel_o1 vss {cw}
.ends pfd
