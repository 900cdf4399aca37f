* lpf: passive second-order loop filter with preset switches.
*
* Ports: vctrl pre1 pre0 vdd vss
*   vctrl   loop-filter node: C2 shunt, and R in series with C1 (the R-C1 node rc is internal).
*   pre1:0  00 released (every switch off, the ladder held at VDD/2); 01 VL = 0.30 VDD; 10 VM = 0.50 VDD;
*           11 VH = 0.70 VDD. A preset drives vctrl AND rc from the same ladder tap through
*           transmission gates (design review DR-5), so C1 is charged through its own switch, not
*           through R, and vctrl is within 2 mV of the tap's settled value 10 ns after a step.
* Filter: R = 7.8 kohm, C1 = 7 pF, C2 = 0.32 pF = C1/22 (x rs, cs); zero at 1/(2 pi R C1) = 2.9 MHz,
*   pole at 23x the zero; with the pump trim K0 = 504 the loop crosses at 8..10 MHz (model). C2 is
*   the floor that the pump's tracking row sets: one 50 ps single-sided pulse at code 63 steps vctrl
*   by Q/C2, which the dump follower can't follow (C1/40 = 0.175 pF: 14.4 mV at ff against 10 mV;
*   design note "cp_track at ff: C2 too small"); C1/22 costs 2.7 deg of phase margin at ff (model). The
*   architecture's Loop budget had R 12 kohm and C1/C2 = 20 with K0 240 (fc 5.8..7.2 MHz by the model):
*   a lower R and a larger Icp cut the filter R's and the pump's jitter shares, a wider loop the ring's
*   (design note "jitter: the third attempt"). C2 is the nominal capacitor only: the vco's V-to-I gate
*   and the pump's output add to it on vctrl.
* Ladder: 120 + 80 + 80 + 120 ohm counting a PMOS and an NMOS end switch of about 38 ohm each
*   (ideal R x rs): 1.75 mA (1.2 mW) only while a preset is on; 7 uA (5 uW) always, see Released. Settling
*   of C1 to 1 mV in 10 ns at ss needs the tap's source resistance (~100 ohm) plus its gate to rc
*   (~90 ohm at VM, tt) near 250 ohm or less: (R_tap + R_gate) C1 ~ 2 ns. The end switches' share is taken out of the
*   end resistors; their spread over corners (not x rs) leaves ~1 % of VDD on VL and VH. The switches are at Lmin: speed.
* Released (design review R-5): the off preset gates are the filter's only leakage path. A floating
*   ladder drifted up to ~0.6 V on its PMOS end switch's leakage, where the off PMOS gates (gate at
*   VDD) are only 65 mV beyond off: 115..119 nA into vctrl at 105 C. Two 50 kohm resistors from the
*   ladder's ends to the rails (7 uA, always on) hold the released ladder at VDD/2, so every off gate
*   is at least 0.2 V beyond off whatever vctrl is in VL..VH: <= 2.5 nA at 105 C (DC run at ss, tt
*   and ff). With the preset on they sit across the end switches (38 ohm against 50 kohm): no tap error.
*
* ASAP7 at 0.7 V: a gate passing mid-rail has ~0.35 V of drive on either device, about 8.5 kohm a
* fin pair there; hence the wide transmission gates.

.subckt lpf vctrl pre1 pre0 vdd vss

* ================= filter =================
R1 vctrl rc {7.8k*rs}                           $ R = 7.8 kohm: 0.65x the budget's 12 k, its 4kTR share and the pump's fall with it at fixed fc
C1 rc vss {7p*cs}                               $ C1 = 7 pF: unchanged, the presets' settling (DR-5) is set by it
C2 vctrl vss {0.32p*cs}                         $ C2 = C1/22: vctrl's step from a 50 ps code-63 pulse within cp_track (~8 mV at ff), phase margin 53.6 deg at ff (model)

* ================= decoder =================
* selL = pre0 & !pre1 = NOR(pre1, p0b); selM = pre1 & !pre0 = NOR(p1b, pre0); selH = NOR(p1b, p0b);
* onb = NOR(pre1, pre0) turns the ladder off while released
Mip1_p p1b pre1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ static logic: minimum
Mip1_n p1b pre1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mip0_p p0b pre0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ static logic: minimum
Mip0_n p0b pre0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mnl_pa nl_m pre1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ NOR, PMOS stack doubled; static, minimum
Mnl_pb nsl p0b nl_m vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ pair of the device above, same reason
Mnl_na nsl pre1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mnl_nb nsl p0b vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mnm_pa nm_m p1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ NOR
Mnm_pb nsm pre0 nm_m vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ pair of the device above, same reason
Mnm_na nsm p1b vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mnm_nb nsm pre0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mnh_pa nh_m p1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ NOR
Mnh_pb nsh p0b nh_m vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ pair of the device above, same reason
Mnh_na nsh p1b vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mnh_nb nsh p0b vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mno_pa no_m pre1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ NOR: no preset
Mno_pb onb0 pre0 no_m vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ pair of the device above, same reason
Mno_na onb0 pre1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mno_nb onb0 pre0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
* select buffers: sXb drives the PMOS gates, sX the NMOS gates of one tap's two gates (112 fins);
* edges of ~150 ps: sharper edges into these gates made ngspice's time step collapse at 0 C
Mbl1_p slb nsl vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ slow on purpose: ~150 ps select edges (see below)
Mbl1_n slb nsl vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mbl2_p sl slb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ drives 112 NMOS fins in ~150 ps: fast enough for 10 ns
Mbl2_n sl slb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ pair of the device above, same reason
Mbm1_p smb nsm vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ slow on purpose: ~150 ps select edges (see below)
Mbm1_n smb nsm vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mbm2_p sm smb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ drives 112 NMOS fins in ~150 ps: fast enough for 10 ns
Mbm2_n sm smb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ pair of the device above, same reason
Mbh1_p shb nsh vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ slow on purpose: ~150 ps select edges (see below)
Mbh1_n shb nsh vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mbh2_p sh shb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ drives 112 NMOS fins in ~150 ps: fast enough for 10 ns
Mbh2_n sh shb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ pair of the device above, same reason
Mbo1_p on onb0 vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ drives the ladder's NMOS switch (128 fins)
Mbo1_n on onb0 vss vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ pair of the device above, same reason
Mbo2_p onb on vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ drives the ladder's PMOS switch (160 fins)
Mbo2_n onb on vss vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ pair of the device above, same reason

* ================= ladder =================
Mlt lt onb vdd vdd pmos_lvt l=20n nfin=160 asej={160*sdj_a} adej={160*sdj_a} psej={160*sdj_p} pdej={160*sdj_p}      $ top switch ~38 ohm at 0.7 V drive
Rl4 lt th {82*rs}                               $ 120 ohm less the top switch (~38 ohm): VH tap = 0.70 VDD
Rl3 th tm {80*rs}                              $ VM tap = 0.50 VDD
Rl2 tm tl {80*rs}                              $ VL tap = 0.30 VDD
Rl1 tl lbt {82*rs}                              $ 120 ohm less the bottom switch (~38 ohm)
Mlb lbt on vss vss nmos_lvt l=20n nfin=128 asej={128*sdj_a} adej={128*sdj_a} psej={128*sdj_p} pdej={128*sdj_p}      $ bottom switch ~38 ohm, matched to the top one
Rwt vdd lt {50k*rs}                             $ holds the released ladder at VDD/2 (R-5), 7 uA; against the end-switch leakage (~0.3 uA hot) a 25 kohm source: within 10 mV
Rwb lbt vss {50k*rs}                            $ the other half of that divider

* ================= preset gates: tap -> vctrl and tap -> rc =================
Mvln vctrl sl tl vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ to vctrl: C2 and R's current only, 16 fins
Mvlp vctrl slb tl vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}    $ to vctrl (PMOS half of the gate)
Mrln rc sl tl vss nmos_lvt l=20n nfin=96 asej={96*sdj_a} adej={96*sdj_a} psej={96*sdj_p} pdej={96*sdj_p}        $ to rc: charges C1 (7 pF), ~90 ohm at VM (tt)
Mrlp rc slb tl vdd pmos_lvt l=20n nfin=96 asej={96*sdj_a} adej={96*sdj_a} psej={96*sdj_p} pdej={96*sdj_p}       $ to rc (PMOS half)
Mvmn vctrl sm tm vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ to vctrl: C2 and R's current only, 16 fins
Mvmp vctrl smb tm vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}    $ to vctrl (PMOS half of the gate)
Mrmn rc sm tm vss nmos_lvt l=20n nfin=96 asej={96*sdj_a} adej={96*sdj_a} psej={96*sdj_p} pdej={96*sdj_p}        $ to rc: charges C1 (7 pF), ~90 ohm at VM (tt)
Mrmp rc smb tm vdd pmos_lvt l=20n nfin=96 asej={96*sdj_a} adej={96*sdj_a} psej={96*sdj_p} pdej={96*sdj_p}       $ to rc (PMOS half)
Mvhn vctrl sh th vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ to vctrl: C2 and R's current only, 16 fins
Mvhp vctrl shb th vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}    $ to vctrl (PMOS half of the gate)
Mrhn rc sh th vss nmos_lvt l=20n nfin=96 asej={96*sdj_a} adej={96*sdj_a} psej={96*sdj_p} pdej={96*sdj_p}        $ to rc: charges C1 (7 pF), ~90 ohm at VM (tt)
Mrhp rc shb th vdd pmos_lvt l=20n nfin=96 asej={96*sdj_a} adej={96*sdj_a} psej={96*sdj_p} pdej={96*sdj_p}       $ to rc (PMOS half)

* ================= wire load on every internal net =================
Cw1 p1b vss {cw}
Cw2 p0b vss {cw}
Cw3 nl_m vss {cw}
Cw4 nsl vss {cw}
Cw5 nm_m vss {cw}
Cw6 nsm vss {cw}
Cw7 nh_m vss {cw}
Cw8 nsh vss {cw}
Cw9 no_m vss {cw}
Cw10 onb0 vss {cw}
Cw11 slb vss {cw}
Cw12 sl vss {cw}
Cw13 smb vss {cw}
Cw14 sm vss {cw}
Cw15 shb vss {cw}
Cw16 sh vss {cw}
Cw17 on vss {cw}
Cw18 onb vss {cw}
Cw19 lt vss {cw}
Cw20 th vss {cw}
Cw21 tm vss {cw}
Cw22 tl vss {cw}
Cw23 lbt vss {cw}
Cw24 rc vss {cw}
.ends lpf
