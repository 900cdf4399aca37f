* lpf: passive second-order loop filter with preset switches.
*
* Ports: vctrl pre1 pre0 vdd vss
*   vctrl   loop-filter node: C2 shunt, and R in series with C1 (the R-C1 node rc is internal).
*   pre1:0  00 released (every switch off, the ladder held at VDD/2); 01 VL = 0.30 VDD; 10 VM = 0.50 VDD;
*           11 VH = 0.70 VDD. A preset drives vctrl AND rc from the same ladder tap through
*           transmission gates (design review DR-5), so C1 is charged through its own switch, not
*           through R, and vctrl is within 2 mV of the tap's settled value 10 ns after a step.
* Filter: R = 4.6 kohm, C1 = 12 pF, C2 = 0.6 pF = C1/20 (x rs, cs); zero at 1/(2 pi R C1) = 2.9 MHz,
*   pole at 21x the zero; with the pump at 2 Iunit a code and the trim K0 = 428 the loop crosses at
*   8..10 MHz (model). Against the earlier 7.8 kohm, 7 pF, C1/22 with 1 Iunit a code and K0 504: the
*   pump's current twice, Kvco 0.85x (the vco's quieter V-to-I), so R falls by 1/(2 x 0.85) and C1
*   and C2 rise by as much, for the same L(s); the filter R's 4kTR and the pump's noise fall as 1/R
*   and 1/Icp (design note "jitter: the quieter vctrl path, pump and ring"). C2 is the floor that the
*   pump's tracking row sets: one 50 ps single-sided pulse at code 63 steps vctrl by Q/C2, which the
*   dump follower can't follow (design note "cp_track at ff: C2 too small"); with twice the pump's
*   current C2 rises with it, to C1/20 (C1/22 before). C2 is the nominal capacitor only: the vco's
*   V-to-I gate and the pump's output add to it on vctrl.
* Ladder: 60 + 40 + 40 + 60 ohm counting a PMOS and an NMOS end switch of about 19 ohm each
*   (ideal R x rs): 3.5 mA (2.5 mW) only while a preset is on; 7 uA (5 uW) always, see Released.
*   Settling of C1 (12 pF) to 1 mV in 10 ns at ss needs the tap's source resistance (~50 ohm) plus
*   its gate to rc (~45 ohm at VM, tt) near 125 ohm or less: (R_tap + R_gate) C1 ~ 1.5 ns; the
*   ladder and gates of the 7 pF filter (120 + 80 + 80 + 120 ohm, 96-fin gates) left 10.0 mV at
*   ss with 12 pF. The end switches' share is taken out of the end resistors; their spread over
*   corners (not x rs) leaves ~1 % of VDD on VL and VH. The switches are at Lmin: speed.
* Released (design review R-5): the off preset gates are the filter's only leakage path. A floating
*   ladder drifted up to ~0.6 V on its PMOS end switch's leakage, where the off PMOS gates (gate at
*   VDD) are only 65 mV beyond off: 115..119 nA into vctrl at 105 C. Two 50 kohm resistors from the
*   ladder's ends to the rails (7 uA, always on) hold the released ladder at VDD/2, so every off gate
*   is at least 0.2 V beyond off whatever vctrl is in VL..VH: <= 4.5 nA at 105 C with the 192-fin rc
*   gates (lpf bench at ss, tt and ff, 2026-12-23; 2.5 nA with the 96-fin gates). With the preset on
*   they sit across the end switches (19 ohm against 50 kohm): no tap error.
*
* ASAP7 at 0.7 V: a gate passing mid-rail has ~0.35 V of drive on either device, about 8.5 kohm a
* fin pair there; hence the wide transmission gates.

.subckt lpf vctrl pre1 pre0 vdd vss

* ================= filter =================
R1 vctrl rc {4.6k*rs}                           $ R = 4.6 kohm: 1/(2 x 0.85) of 7.8 k for twice the pump current and 0.85x Kvco at the same fc; its 4kTR share falls with it
C1 rc vss {12p*cs}                              $ C1 = 12 pF: the zero held at 2.9 MHz with the lower R; the presets' settling (DR-5) is set by it
C2 vctrl vss {0.6p*cs}                          $ C2 = C1/20: vctrl's step from a 50 ps code-63 pulse at twice the pump current within cp_track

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
* select buffers: sXb drives the PMOS gates, sX the NMOS gates of one tap's two gates (208 fins);
* edges of ~150 ps: sharper edges into these gates made ngspice's time step collapse at 0 C
Mbl1_p slb nsl vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ slow on purpose: ~150 ps select edges (see below)
Mbl1_n slb nsl vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mbl2_p sl slb vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ drives 208 NMOS fins in ~150 ps: fast enough for 10 ns
Mbl2_n sl slb vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ pair of the device above, same reason
Mbm1_p smb nsm vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ slow on purpose: ~150 ps select edges (see below)
Mbm1_n smb nsm vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mbm2_p sm smb vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ drives 208 NMOS fins in ~150 ps: fast enough for 10 ns
Mbm2_n sm smb vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ pair of the device above, same reason
Mbh1_p shb nsh vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ slow on purpose: ~150 ps select edges (see below)
Mbh1_n shb nsh vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ pair of the device above, same reason
Mbh2_p sh shb vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ drives 208 NMOS fins in ~150 ps: fast enough for 10 ns
Mbh2_n sh shb vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ pair of the device above, same reason
Mbo1_p on onb0 vdd vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ drives the ladder's NMOS switch (256 fins)
Mbo1_n on onb0 vss vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ pair of the device above, same reason
Mbo2_p onb on vdd vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ drives the ladder's PMOS switch (320 fins)
Mbo2_n onb on vss vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ pair of the device above, same reason

* ================= ladder =================
Mlt lt onb vdd vdd pmos_lvt l=20n nfin=320 asej={320*sdj_a} adej={320*sdj_a} psej={320*sdj_p} pdej={320*sdj_p}      $ top switch ~19 ohm at 0.7 V drive
Rl4 lt th {41*rs}                               $ 60 ohm less the top switch (~19 ohm): VH tap = 0.70 VDD
Rl3 th tm {40*rs}                              $ VM tap = 0.50 VDD
Rl2 tm tl {40*rs}                              $ VL tap = 0.30 VDD
Rl1 tl lbt {41*rs}                              $ 60 ohm less the bottom switch (~19 ohm)
Mlb lbt on vss vss nmos_lvt l=20n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p}      $ bottom switch ~19 ohm, matched to the top one
Rwt vdd lt {50k*rs}                             $ holds the released ladder at VDD/2 (R-5), 7 uA; against the end-switch leakage (~0.3 uA hot) a 25 kohm source: within 10 mV
Rwb lbt vss {50k*rs}                            $ the other half of that divider

* ================= preset gates: tap -> vctrl and tap -> rc =================
Mvln vctrl sl tl vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ to vctrl: C2 and R's current only, 16 fins
Mvlp vctrl slb tl vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}    $ to vctrl (PMOS half of the gate)
Mrln rc sl tl vss nmos_lvt l=20n nfin=192 asej={192*sdj_a} adej={192*sdj_a} psej={192*sdj_p} pdej={192*sdj_p}        $ to rc: charges C1 (12 pF), ~45 ohm at VM (tt)
Mrlp rc slb tl vdd pmos_lvt l=20n nfin=192 asej={192*sdj_a} adej={192*sdj_a} psej={192*sdj_p} pdej={192*sdj_p}       $ to rc (PMOS half)
Mvmn vctrl sm tm vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ to vctrl: C2 and R's current only, 16 fins
Mvmp vctrl smb tm vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}    $ to vctrl (PMOS half of the gate)
Mrmn rc sm tm vss nmos_lvt l=20n nfin=192 asej={192*sdj_a} adej={192*sdj_a} psej={192*sdj_p} pdej={192*sdj_p}        $ to rc: charges C1 (12 pF), ~45 ohm at VM (tt)
Mrmp rc smb tm vdd pmos_lvt l=20n nfin=192 asej={192*sdj_a} adej={192*sdj_a} psej={192*sdj_p} pdej={192*sdj_p}       $ to rc (PMOS half)
Mvhn vctrl sh th vss nmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ to vctrl: C2 and R's current only, 16 fins
Mvhp vctrl shb th vdd pmos_lvt l=20n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}    $ to vctrl (PMOS half of the gate)
Mrhn rc sh th vss nmos_lvt l=20n nfin=192 asej={192*sdj_a} adej={192*sdj_a} psej={192*sdj_p} pdej={192*sdj_p}        $ to rc: charges C1 (12 pF), ~45 ohm at VM (tt)
Mrhp rc shb th vdd pmos_lvt l=20n nfin=192 asej={192*sdj_a} adej={192*sdj_a} psej={192*sdj_p} pdej={192*sdj_p}       $ to rc (PMOS half)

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
