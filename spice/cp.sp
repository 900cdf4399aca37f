* cp: current-steering charge pump with a 6-bit binary DAC, a replica leg that sets the source gate
* line, a replica (unity-gain) dump amplifier and a vctrl clamp.
*
* Ports: up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd vss
*   up/upb   up high: the source current goes to vctrl, else to the dump node.
*   dn/dnb   dn high: the sink current comes from vctrl, else from the dump node.
*   code5..0 static binary code: Icp = code x Iunit (codes 20..63 used; 40 gives ~20 uA).
*   iunit    a CURRENT input: bias sources Iiu = 10 x Iunit (5 uA at tt) into the diode Mref
*            (nfin 10, l 80n) here; every unit fin (l 80n) of the DAC then carries Iunit = 0.5 uA.
*            With no current on iunit (bias en low) every current here is off.
*   vctrl    the loop filter node.
* The source and the sink never switch off: each is steered between vctrl and the dump node, and the
* dump node is held at v(vctrl) by a two-stage amplifier (complementary input pairs, so it follows
* over 0.25..0.75 VDD, design review DR-10) so the DAC drains see the same voltage either way.
* Up = dn (design review R-4): the sink DAC's gate line is iunit's diode; the source DAC's gate line
* vbs is set by a replica leg (a source and a sink of 8 unit fins each in series through switches held
* on) whose amplifier holds the replica's midpoint at vctrl, so a source fin carries a sink fin's
* current at the drain voltages of the present vctrl. Matching voltages alone (the dump follower)
* left 5.6..6.7 % of up/dn mismatch over VL..VH (the devices' output resistance at 0.7 V).
* The code selects the DAC bits in their gate lines (no switch in series with the current), which
* keeps the drain headroom for the window: at VL the sink has 0.3 VDD, at VH the source has 0.3 VDD.
* Clamp (DR-9): two comparators against ladder taps 0.25 and 0.75 VDD turn on a pull-up or a pull-down
* on vctrl, each a switch in series with a current source of 128 Iunit (twice the code-63 pump), so
* vctrl stays inside 0.25..0.75 VDD when the reference stops with one of up, dn held, and with no
* current on iunit (bias en low) the clamps, like every other current here, are off even though the
* unbiased comparators' outputs are undefined.

.subckt cp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd vss

* ================= reference and bias lines =================
Mref iunit iunit vss vss nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}  $ diode for Iiu = 10 Iunit: 0.5 uA/fin, 4 Lmin for mirror accuracy
Cbn iunit vss {0.5p*cs}                          $ holds the NMOS gate line against steering kick-back
Mnpb pbd iunit vss vss nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}   $ copies Iiu into the PMOS diode: the line of the tails and loads (the source DAC has its own, vbs)
Mpbd pbd pbd vdd vdd pmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}      $ PMOS diode: vbp = pbd, 0.5 uA/fin as the source fins
Cbp pbd vdd {0.5p*cs}                            $ holds the PMOS bias line

* ================= replica leg: the source gate line vbs (design review R-4) =================
* A source and a sink of 8 unit fins each (4 uA) in series through switches held on, as the DAC steers
* into vctrl. Their own channel noise moves rm, and the loop puts it on vbs: the source DAC carries it
* x code / 8 (noise, below). With one fin each (x code / 1) the two were 83 % of the pump's noise
* current at code 40 (tt, 1 MHz).
* Two transconductors (an NMOS pair for the top of the window, a PMOS pair for the bottom, both on at
* VM; each mirror-loaded, so no current at balance) compare the midpoint rm with vctrl and feed vbs,
* the node of the PMOS diode Mpbs that sets the source DAC's gate line: rm above vctrl (source unit
* stronger than sink unit) puts current into vbs, so less flows in the diode, vbs rises and the source
* weakens. At balance the source unit carries the sink unit's current with its drain at vctrl, so
* up = dn at the present vctrl whatever the devices' output resistance.
* Loop: DC gain (gm_ota / gm_diode) x (gm_rep x r_rm) ~ (14 uS / 55 uS) x (8 x 14 uS x 0.5 Mohm) ~ 14 at
* tt; 1 mV of rm error is 0.045 % of mismatch, so the loop needs little gain. Dominant pole at rm (r_rm ~
* 0.5 Mohm with Crm), unity gain (gm_ota / gm_diode) gm_rep / (2 pi Crm) ~ 11 MHz, second pole at vbs
* (gm_diode / Cbs ~ 44 MHz); rm slews at 4 uA / Crm = 10 mV/ns after a preset step. (The 8-fin
* replica and Crm are the 1-fin ones scaled by 8: same density, gain, poles and slew.)
* The PMOS pair reaches vbs through NMOS diodes and a second mirror (qd -> qe -> vbs): hot, vbs sits
* near 0.45 V, and a PMOS pair drain on it had no headroom at VL (rm 55 mV above vctrl, tt 105 C).
Mnps vbs iunit vss vss nmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ pulls 4 Iunit (2 uA) through the vbs diode
Mpbs vbs vbs vdd vdd pmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ diode of the source gate line, 0.5 uA/fin as the source fins; its gm sets the loop gain
Cbs vbs vdd {0.2p*cs}                            $ holds vbs against steering kick-back (0.3 mV for 50 mV on the DAC drains); second pole of the loop, gm_diode / Cbs ~ 44 MHz
Mrs rs vbs vdd vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ replica source: 8 unit fins at the DAC's 0.5 uA/fin; its noise reaches the source DAC x code/8 (1 fin: x code, 40 % of the pump's noise at code 40)
Mrsw rm vss rs vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ replica up switch, held on; 8 fins for 8 unit fins (0.5 uA/fin, the drop of the 1-fin original)
Mrnw rm vdd rn vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ replica dn switch, held on; 8 fins for 8 unit fins, as Mrsw
Mrn rn iunit vss vss nmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ replica sink: 8 unit fins as the sink DAC's; its noise reaches the source DAC x code/8 (1 fin: 44 % of the pump's noise at code 40)
Crm rm vss {400f*cs}                             $ dominant pole of the loop: 8 x the 1-fin replica's 50 fF with its 8 x gm: unity gain (gm_ota / gm_diode) gm_rep / (2 pi Crm) ~ 11 MHz; slew 4 uA / 400 fF = 10 mV/ns
Mqtn qtn iunit vss vss nmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ NMOS pair tail: 1 uA
Mqna qa rm qtn vss nmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ NMOS pair, rm side; 4 Lmin, weak inversion for gm
Mqnb vbs vctrl qtn vss nmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ NMOS pair, vctrl side: sinks from vbs
Mqla qa qa vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ PMOS mirror diode of the rm-side current (at the Vsg of Mpbs: equal drains)
Mqlb vbs qa vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ sources its copy into vbs
Mqtp qtp pbd vdd vdd pmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ PMOS pair tail: 1 uA
Mqpa qc rm qtp vdd pmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ PMOS pair, rm side
Mqpb qd vctrl qtp vdd pmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ PMOS pair, vctrl side
Mqlc qc qc vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ NMOS diode of the rm-side current
Mqld vbs qc vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ sinks its copy from vbs
Mqle qd qd vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ NMOS diode of the vctrl-side current (equal to Mqlc: equal drains)
Mqlf qe qd vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ copies it up to the PMOS diode qe
Mqlg qe qe vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ PMOS diode at the Vsg of Mpbs
Mqlh vbs qe vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ sources the vctrl-side copy into vbs: the pair never needs headroom above vbs

* ================= code inverters =================
Mci5p cb5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ static logic: minimum
Mci5n cb5 code5 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci4p cb4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci4n cb4 code4 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci3p cb3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci3n cb3 code3 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci2p cb2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci2n cb2 code2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci1p cb1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci1n cb1 code1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci0p cb0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum
Mci0n cb0 code0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ code inverter, static: minimum

* ================= sink DAC (into node ns) =================
* bit k: 2^k unit fins, gate line gnk tied to iunit when code_k is high, to vss when low
Msn0 ns gn0 vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ 1 unit: Iunit
Msn1 ns gn1 vss vss nmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ 2 units
Msn2 ns gn2 vss vss nmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}        $ 4 units
Msn3 ns gn3 vss vss nmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}        $ 8 units
Msn4 ns gn4 vss vss nmos_lvt l=80n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}       $ 16 units
Msn5 ns gn5 vss vss nmos_lvt l=80n nfin=32 asej={32*sdj_a} adej={32*sdj_a} psej={32*sdj_p} pdej={32*sdj_p}       $ 32 units
Mgn0a gn0 code0 iunit vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}  $ gate-line switch: carries no DC current, minimum
Mgn0b gn0 cb0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ gate-line pull-down: bit off
Mgn1a gn1 code1 iunit vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch of this bit, as bit 0
Mgn1b gn1 cb1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down of this bit, as bit 0
Mgn2a gn2 code2 iunit vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch of this bit, as bit 0
Mgn2b gn2 cb2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down of this bit, as bit 0
Mgn3a gn3 code3 iunit vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ gate-line switch, no DC current; 2 fins: its channel's thermal noise on the gate line reaches the 8-fin bit as gm^2, so its Ron scales down with the bit (bit 5's two 1-fin switches: 13 % of the pump's noise at code 40, tt, 1 MHz)
Mgn3b gn3 cb3 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down of this bit, as bit 0
Mgn4a gn4 code4 iunit vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ gate-line switch, no DC current; 4 fins: its channel's thermal noise on the gate line reaches the 16-fin bit as gm^2, so its Ron scales down with the bit (bit 5's two 1-fin switches: 13 % of the pump's noise at code 40, tt, 1 MHz)
Mgn4b gn4 cb4 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down of this bit, as bit 0
Mgn5a gn5 code5 iunit vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ gate-line switch, no DC current; 8 fins: its channel's thermal noise on the gate line reaches the 32-fin bit as gm^2, so its Ron scales down with the bit (bit 5's two 1-fin switches: 13 % of the pump's noise at code 40, tt, 1 MHz)
Mgn5b gn5 cb5 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down of this bit, as bit 0

* ================= source DAC (out of node ps) =================
Msp0 ps gp0 vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ 1 unit, same density as the PMOS diode
Msp1 ps gp1 vdd vdd pmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}        $ 2 units
Msp2 ps gp2 vdd vdd pmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}        $ 4 units
Msp3 ps gp3 vdd vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}        $ 8 units
Msp4 ps gp4 vdd vdd pmos_lvt l=80n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}       $ 16 units
Msp5 ps gp5 vdd vdd pmos_lvt l=80n nfin=32 asej={32*sdj_a} adej={32*sdj_a} psej={32*sdj_p} pdej={32*sdj_p}       $ 32 units
Mgp0a gp0 cb0 vbs vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch to vbs: no DC current, minimum
Mgp0b gp0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ gate-line pull-up: bit off
Mgp1a gp1 cb1 vbs vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch of this bit, as bit 0
Mgp1b gp1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up of this bit, as bit 0
Mgp2a gp2 cb2 vbs vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch of this bit, as bit 0
Mgp2b gp2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up of this bit, as bit 0
Mgp3a gp3 cb3 vbs vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ gate-line switch, no DC current; 2 fins: its channel's thermal noise on the gate line reaches the 8-fin bit as gm^2, so its Ron scales down with the bit (bit 5's two 1-fin switches: 13 % of the pump's noise at code 40, tt, 1 MHz)
Mgp3b gp3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up of this bit, as bit 0
Mgp4a gp4 cb4 vbs vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ gate-line switch, no DC current; 4 fins: its channel's thermal noise on the gate line reaches the 16-fin bit as gm^2, so its Ron scales down with the bit (bit 5's two 1-fin switches: 13 % of the pump's noise at code 40, tt, 1 MHz)
Mgp4b gp4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up of this bit, as bit 0
Mgp5a gp5 cb5 vbs vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ gate-line switch, no DC current; 8 fins: its channel's thermal noise on the gate line reaches the 32-fin bit as gm^2, so its Ron scales down with the bit (bit 5's two 1-fin switches: 13 % of the pump's noise at code 40, tt, 1 MHz)
Mgp5b gp5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up of this bit, as bit 0

* ================= steering switches =================
Mswdn ns dn vctrl vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ dn: sink from vctrl; 8 fins: 30 mV at code 63 at VL (ss 105 C), where the sink's 0.3 VDD of headroom counts (4 fins: 57 mV); at VH it drops ~0.13 V, harmless there
Mswdd ns dnb dump vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ !dn: sink from the dump node (same size: same drain voltage)
Mswup ps upb vctrl vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}   $ up: source into vctrl; 12 fins: the PMOS is the weaker switch, and at VH its drop eats the source's 0.3 VDD (4 fins: 87 mV at code 63, ss 105 C, -7.6 % mismatch; 12: ~33 mV, -0.5 %)
Mswud ps up dump vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}   $ !up: source into the dump node (same size)
Cdump dump vss {4p*cs}                           $ dump reservoir: a 50 ps, 31.5 uA single-sided pulse moves it 0.4 mV (it adds to vctrl's own step)

* ================= dump amplifier: dump follows vctrl =================
* First stage: a PMOS pair (works up to ~0.4 V) into an NMOS mirror (db diode, ax output) and an
* NMOS pair (works from ~0.3 V) whose two drain currents are mirrored by PMOS into the same nodes
* (the dump-side current into ax, the vctrl-side current into db), so both pairs sum on one NMOS
* mirror. Its output ax drives the NMOS common-source second stage Mo, sized so that v(ax) = v(db) at
* balance whichever pair is on (its drain sits at vctrl, under the diode's: hence 28 fins, not the 32
* of equal current density): no systematic offset from the mirrors. Both PMOS mirrors see the same
* drain mismatch, which cancels.
Mtn tn iunit vss vss nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}      $ NMOS pair tail: Iiu = 5 uA
Mna da dump tn vss nmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}         $ NMOS pair, dump side; 4 Lmin for gain, weak inversion for gm
Mnb da2 vctrl tn vss nmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}       $ NMOS pair, vctrl side
Mla da da vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}          $ PMOS diode of the dump-side current, 2.5 uA/fin
Mlb ax da vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}          $ copies it into ax (raises ax as dump rises)
Mla2 da2 da2 vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ PMOS diode of the vctrl-side current
Mlb2 db da2 vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}        $ copies it into db, the mirror's input
Mtp tp pbd vdd vdd pmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}        $ PMOS pair tail: 5 uA
Mpa db dump tp vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}         $ PMOS pair, dump side, into the mirror diode
Mpb ax vctrl tp vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}        $ PMOS pair, vctrl side, into ax
Mlc db db vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}          $ NMOS mirror diode: 2.5 uA/fin as Mo where one pair is on (VL, VH)
Mld ax db vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}          $ NMOS mirror output on ax
Mo dump ax vss vss nmos_lvt l=80n nfin=28 asej={28*sdj_a} adej={28*sdj_a} psej={28*sdj_p} pdej={28*sdj_p}        $ second stage, ~2.9 uA/fin at rest (80 uA): with its drain at vctrl (0.2..0.5 V) against the diode's ~0.37 V, 28 fins put v(ax) at v(db) best: idle offset <= 1.7 mV at every corner (32: -3.2 mV at VL, ff 105 C)
Mol dump pbd vdd vdd pmos_lvt l=80n nfin=160 asej={160*sdj_a} adej={160*sdj_a} psej={160*sdj_p} pdej={160*sdj_p}     $ second stage load: 80 uA, 2.5 x the code-63 sink it must supply when up steers alone
Cc dump cz {0.6p*cs}                             $ Miller compensation: GBW ~ gm1/Cc ~ 35 MHz, below gm2/Cdump ~ 90 MHz
Rz cz ax {2k*rs}                                 $ nulling resistor ~ 2/gm2: moves the RHP zero out

* ================= vctrl clamp =================
Rk1 vdd kh {50k*rs}                              $ ladder: kh = 0.75 VDD, 3.5 uA
Rk2 kh km {50k*rs}                               $ ladder
Rk3 km kl {50k*rs}                               $ ladder
Rk4 kl vss {50k*rs}                              $ ladder: kl = 0.25 VDD
* high clamp: NMOS-input comparator (kh ~ 0.5 V), output through two inverters to a pull-down
Mhct hct iunit vss vss nmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ tail 1 uA
Mhca hda vctrl hct vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ diode side gets vctrl: hout rises as vctrl passes kh
Mhcb hout kh hct vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ reference side
Mhla hda hda vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ mirror load
Mhlb hout hda vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ mirror load
Mhi1p hi1 hout vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ inverter: full-swing gate for the clamp, minimum
Mhi1n hi1 hout vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter pair of the device above, minimum
Mhi2p hi2 hi1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ inverter
Mhi2n hi2 hi1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter pair of the device above, minimum
Mchi vctrl hi2 chs vss nmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ pull-down switch, 0 V gate when off
Mchs chs iunit vss vss nmos_lvt l=80n nfin=128 asej={128*sdj_a} adej={128*sdj_a} psej={128*sdj_p} pdej={128*sdj_p}   $ limits the pull-down to 128 Iunit = 2 x the code-63 pump; none without bias
* low clamp: PMOS-input comparator (kl ~ 0.17 V), output through two inverters to a pull-up
Mlct lct pbd vdd vdd pmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ tail 1 uA
Mlca lda vctrl lct vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ diode side gets vctrl: lout falls as vctrl passes kl
Mlcb lout kl lct vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ reference side
Mlla lda lda vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ mirror load
Mllb lout lda vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ mirror load
Mli1p li1 lout vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ inverter, minimum
Mli1n li1 lout vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter pair of the device above, minimum
Mli2p li2 li1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ inverter
Mli2n li2 li1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter pair of the device above, minimum
Mclo vctrl li2 cls vdd pmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ pull-up switch, vdd on its gate when off
Mcls cls pbd vdd vdd pmos_lvt l=80n nfin=128 asej={128*sdj_a} adej={128*sdj_a} psej={128*sdj_p} pdej={128*sdj_p}     $ limits the pull-up to 128 Iunit; none without bias

* ================= wire load on every internal net =================
Cw1 pbd vss {cw}
Cw2 cb5 vss {cw}
Cw3 cb4 vss {cw}
Cw4 cb3 vss {cw}
Cw5 cb2 vss {cw}
Cw6 cb1 vss {cw}
Cw7 cb0 vss {cw}
Cw8 ns vss {cw}
Cw9 ps vss {cw}
Cw10 gn0 vss {cw}
Cw11 gn1 vss {cw}
Cw12 gn2 vss {cw}
Cw13 gn3 vss {cw}
Cw14 gn4 vss {cw}
Cw15 gn5 vss {cw}
Cw16 gp0 vss {cw}
Cw17 gp1 vss {cw}
Cw18 gp2 vss {cw}
Cw19 gp3 vss {cw}
Cw20 gp4 vss {cw}
Cw21 gp5 vss {cw}
Cw22 dump vss {cw}
Cw23 tn vss {cw}
Cw24 da vss {cw}
Cw42 da2 vss {cw}
Cw25 ax vss {cw}
Cw26 tp vss {cw}
Cw27 db vss {cw}
Cw28 cz vss {cw}
Cw29 kh vss {cw}
Cw30 km vss {cw}
Cw31 kl vss {cw}
Cw32 hct vss {cw}
Cw33 hda vss {cw}
Cw34 hout vss {cw}
Cw35 hi1 vss {cw}
Cw36 hi2 vss {cw}
Cw37 lct vss {cw}
Cw38 lda vss {cw}
Cw39 lout vss {cw}
Cw40 li1 vss {cw}
Cw41 li2 vss {cw}
Cw43 chs vss {cw}
Cw44 cls vss {cw}
Cw45 vbs vss {cw}
Cw46 rs vss {cw}
Cw47 rm vss {cw}
Cw48 rn vss {cw}
Cw49 qtn vss {cw}
Cw50 qa vss {cw}
Cw51 qtp vss {cw}
Cw52 qc vss {cw}
Cw53 qd vss {cw}
Cw54 qe vss {cw}
.ends cp
