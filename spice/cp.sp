* cp: current-steering charge pump with a 6-bit binary DAC, a replica DAC whose loop sets the source
* gate line, a replica (unity-gain) dump amplifier and a vctrl clamp.
*
* Ports: up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd vss
*   up/upb   up high: the source current goes to vctrl, else to the dump node.
*   dn/dnb   dn high: the sink current comes from vctrl, else from the dump node.
*   code5..0 static binary code: Icp = code x 2 Iunit (codes 20..63 used; 40 gives ~38 uA at tt).
*   iunit    a CURRENT input: bias sources Iiu = 10 x Iunit (4.8 uA at tt) into the diode Mref
*            (nfin 10, l 80n, as before: the bias's copy Mpiu and the benches' copies of this diode
*            see the same load). With no current on iunit (bias en low) every current here is off.
*   vctrl    the loop filter node.
* The source and the sink never switch off: each is steered between vctrl and the dump node, and the
* dump node is held at v(vctrl) by a two-stage amplifier (complementary input pairs, so it follows
* over 0.25..0.75 VDD, design review DR-10) so the DAC drains see the same voltage either way.
*
* Units in strong inversion (design review R-20): one LSB is 2 Iunit (0.94 uA at tt) in an NMOS of
* nfin 1, l 800n (gm/Id 8.7 /V at tt 25 C, 7.6 at 105 C) or a PMOS of nfin 2, l 800n (8.3, 6.8).
* The mismatch rule (12 mV at nfin 1, l 20n, over sqrt(nfin l / 20n)) gives 1.9 mV (NMOS) and
* 1.34 mV (PMOS) a LSB: 1.65 % and 1.1 % of its current. The l 80n units at 0.5 uA a fin (gm/Id
* 17..22) had 4.5 % for one device at 1 sigma, and 20 seeds gave 5.2 % rms.
* Sink gate line vbn: a diode of 5 LSB (Mng) fed 10 Iunit through a copy of Mref (Mnc) and a PMOS
* mirror (Mpg, Mpgc): the pin's diode stays as bias expects it, and the reference's noise and error
* move the sink and, through the replica loop, the source alike, so they cancel in Iup - Idn.
* Up = dn (design review R-4): a replica DAC, a copy of both DACs bit for bit on the same gate lines,
* with a source and a sink in series through switches held on (copies of the steering switches),
* so at every code its drains sit where the DACs' drains sit. Its loop holds the replica's midpoint
* rm at vctrl by moving vbs, the source gate line: then the source carries the sink's current at the
* present vctrl and code, whatever the devices' output resistance and the switches' drop. (A fixed
* replica of 8 units matched one code only: the steering switch's drop grows with the code, and
* strong-inversion units at 0.2 V of drain headroom move about 0.1 % a millivolt.)
* With the replica as large as the DAC, its noise reaches vctrl x 1 (the 8-fin replica: x code/8).
* Mismatch at code 20 (the fewest units): sqrt(2 x (1.65^2 + 1.1^2) / 20) = 0.63 % sigma from the
* units, plus the replica amplifier's offset (about 0.1 % a millivolt at VM, more at VL and VH).
* The code selects the DAC bits in their gate lines (no switch in series with the current), which
* keeps the drain headroom for the window: at VL the sink has 0.3 VDD, at VH the source has 0.3 VDD;
* strong inversion costs Icp at the window's ends (code 63 at tt 105 C: VL 15 % under VM, the sink
* near the edge of saturation), not up = dn.
* Clamp (DR-9, design review R-22): two comparators against ladder taps 0.275 and 0.725 VDD turn on a
* pull-up or a pull-down on vctrl, each a switch in series with a current source of 256 Iunit (twice
* the code-63 pump), so vctrl stays inside 0.25..0.75 VDD when the reference stops with one of up, dn
* held. The taps sit midway between the limits 0.25 / 0.75 VDD and VL / VH (17.5 mV either side at
* tt); the comparators' inputs and loads are large (offset sigma about 2.6 mV by the mismatch rule),
* so the trip clears both by 4 sigma (10.4 mV). With no current on iunit (bias en low) the clamps, like every
* other current here, are off even though the unbiased comparators' outputs are undefined.

.subckt cp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd vss

* ================= reference and bias lines =================
Mref iunit iunit vss vss nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}  $ the pin's diode for Iiu = 10 Iunit, unchanged: bias's copy sets its drop (Rsd) for this diode's 0.28 V
Cbn iunit vss {0.5p*cs}                          $ holds the NMOS gate line against kick-back
Mnpb pbd iunit vss vss nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}   $ copies Iiu into the PMOS diode: the line of the tails and loads
Mpbd pbd pbd vdd vdd pmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}      $ PMOS diode: vbp = pbd, 0.5 uA/fin
Cbp pbd vdd {0.5p*cs}                            $ holds the PMOS bias line
Mnc vpg iunit vss vss nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}    $ copy of Mref (same size): Iiu for the sink gate line alone (the tails' line pbd carries the dump amplifier's kick-back)
Mpg vpg vpg vdd vdd pmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}      $ PMOS diode of that copy, as Mpbd
Mpgc vbn vpg vdd vdd pmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}     $ sources Iiu into the sink line's diode; its drain at ~0.45 V against the diode's 0.4 V
Mng vbn vbn vss vss nmos_lvt l=800n nfin=5 asej={5*sdj_a} adej={5*sdj_a} psej={5*sdj_p} pdej={5*sdj_p}          $ diode of the sink gate line: 5 LSB for 10 Iunit, the unit's size and density
Cbn2 vbn vss {1p*cs}                             $ holds vbn when a bit's gate (up to 0.3 pF with its replica) joins the line; pole gm/C ~ 6 MHz

* ================= replica loop: the source gate line vbs (design review R-4, R-20) =================
* The replica sink (rn) and source (rs) are the DACs' copies below; their switches Mrnw, Mrsw are held
* on and sized as the steering switches, so rn and rs sit where ns and ps sit with vctrl at rm.
* Two transconductors (an NMOS pair for the top of the window, a PMOS pair for the bottom, both on at
* VM) compare rm with vctrl; every output reaches vbs through a mirror (vbs, a strong-inversion PMOS
* diode, sits at 0.15..0.25 V: no pair's drain can sit on it): rm above vctrl (source replica
* stronger than sink replica) puts current into vbs, so less flows in the diode Mpbs, vbs rises and the
* source weakens. Loop: DC gain (gm_ota / gm_diode) x gm_rep x r_rm ~ (12 uS / 16 uS) x ~20, code-
* independent (gm_rep and 1/r_rm both scale with the code); dominant pole at vbs (Cbs with the source
* gates, 0.7..1.6 pF: gm_diode / C ~ 2 MHz), unity gain ~ 15 MHz; rm carries only its wiring and the
* switches' drains (tens of fF against r_rm ~ 50..150 kohm: > 100 MHz). Measured (dc run, ss 105 C,
* doc/notes/cp-dc-unsettled.md): a code step settles with a time constant of ~35 ns at VM and ~110 ns
* at VH, where the source replica near the edge of saturation gives little gain at rm; 4x the pairs'
* tails cut the VH figure to ~45 ns, and 8x with 32-fin pairs and mirrors oscillated at VM at ff 0 C.
Cbs vbs vdd {1.5p*cs}                            $ the loop's dominant pole with the source gates (0.2..0.6 pF): unity gain gm_ota x gm_rep r_rm / (2 pi C) ~ 15 MHz; holds vbs against steering kick-back
* vbs has no diode: a diode's gm loads the amplifiers' output, and where the window's ends need vbs away
* from the diode's own level the amplifiers must carry the difference: with a 2-LSB diode (16 uS) rm sat
* 17 mV under vctrl at VH (1.3 % of up/dn), with a half-LSB one 6 mV. With no bias (vbn at 0) Mvoff
* holds vbs at vdd, so the source DAC is off as every other current.
Rok vdd bok {2meg*rs}                            $ bias sense: 0.35 uA into Mdet while the sink line is up
Mdet bok vbn vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ vbn (0.4..0.5 V when biased, 0 without) pulls bok low: it can sink many times Rok's current
Mokp bokb bok vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter, static: minimum
Mokn bokb bok vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter pair of the device above, minimum
Mvoff vbs bokb vdd vdd pmos_lvt l=800n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ no bias: vbs to vdd (source DAC off); biased: gate at vdd, off; 40 Lmin: at l 20n its leakage into vbs (~40 nA at 105 C) held rm 4 mV under vctrl
Mrsw rm vss rs vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}   $ replica up switch, held on: the steering switch Mswup's size, so rs sits where ps does
Mrnw rm vdd rn vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ replica dn switch, held on: Mswdn's size, so rn sits where ns does
* NMOS pair: works from VM to VH
Mqtn qtn iunit vss vss nmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ NMOS pair tail: 1 uA
Mqna qa rm qtn vss nmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ NMOS pair, rm side: 16 fins at 8 Lmin, sigma(Vt) 1.06 mV; weak inversion for gm
Mqnb qb vctrl qtn vss nmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ NMOS pair, vctrl side
Mqla qa qa vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ PMOS diode of the rm-side current: 4 fins at 0.125 uA/fin keep qa near 0.4 V, so the pair has its drain headroom at VH
Mqlb vbs qa vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ sources its copy into vbs
Mqlc qb qb vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ PMOS diode of the vctrl-side current (as Mqla: equal drains)
Mqld qf qb vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ copies it down to the NMOS diode qf
Mqle qf qf vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ NMOS diode
Mqlf vbs qf vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ sinks the vctrl-side copy from vbs
* PMOS pair: works from VL to VM
Mqtp qtp pbd vdd vdd pmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ PMOS pair tail: 1 uA
Mqpa qc rm qtp vdd pmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ PMOS pair, rm side: 16 fins at 8 Lmin, as the NMOS pair
Mqpb qd vctrl qtp vdd pmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ PMOS pair, vctrl side
Mqlg qc qc vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ NMOS diode of the rm-side current
Mqlh qg qc vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ copies it up to the PMOS diode qg: the rm side passes the same mirrors at the same drain voltages as the vctrl side (a direct sink from vbs left 3.5 mV of offset at 105 C: the vctrl side's two mirrors gained 19 %)
Mqlm qg qg vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ PMOS diode
Mqln qh qg vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ copies it down to the NMOS diode qh (drain near vbs, as Mqll's)
Mqlo qh qh vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ NMOS diode
Mqlp vbs qh vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ sinks the rm-side copy from vbs
Mqli qd qd vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ NMOS diode of the vctrl-side current (as Mqlg: equal drains)
Mqlj qe qd vss vss nmos_lvt l=320n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ copies it up to the PMOS diode qe
Mqlk qe qe vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ PMOS diode
Mqll vbs qe vdd vdd pmos_lvt l=320n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ sources the vctrl-side copy into vbs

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


* ================= sink DAC (into ns) and its replica (into rn), on the gate lines gn5..gn0 =================
* bit k: 2^k LSB devices (nfin 1, l 800n each: 2 Iunit, gm/Id ~8.7 /V at tt 25 C); the replica bit on the
* same gate line, so the replica carries the code's current at the code's drain voltage
Msn0 ns gn0 vss vss nmos_lvt l=800n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ 1 LSB: 2 Iunit, strong inversion; sigma(Vt) 12 mV/sqrt(40) = 1.9 mV, 1.65 % of its current
Mrn0 rn gn0 vss vss nmos_lvt l=800n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ replica of Msn0
Msn1 ns gn1 vss vss nmos_lvt l=800n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ 2 LSB
Mrn1 rn gn1 vss vss nmos_lvt l=800n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ replica of Msn1
Msn2 ns gn2 vss vss nmos_lvt l=800n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ 4 LSB
Mrn2 rn gn2 vss vss nmos_lvt l=800n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ replica of Msn2
Msn3 ns gn3 vss vss nmos_lvt l=800n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ 8 LSB
Mrn3 rn gn3 vss vss nmos_lvt l=800n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ replica of Msn3
Msn4 ns gn4 vss vss nmos_lvt l=800n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ 16 LSB
Mrn4 rn gn4 vss vss nmos_lvt l=800n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ replica of Msn4
Msn5 ns gn5 vss vss nmos_lvt l=800n nfin=32 asej={32*sdj_a} adej={32*sdj_a} psej={32*sdj_p} pdej={32*sdj_p}   $ 32 LSB
Mrn5 rn gn5 vss vss nmos_lvt l=800n nfin=32 asej={32*sdj_a} adej={32*sdj_a} psej={32*sdj_p} pdej={32*sdj_p}   $ replica of Msn5
Mgn0a gn0 code0 vbn vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch to vbn: no DC current, minimum
Mgn0b gn0 cb0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down: bit off
Mgn1a gn1 code1 vbn vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch to vbn: no DC current, minimum
Mgn1b gn1 cb1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down: bit off
Mgn2a gn2 code2 vbn vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch to vbn: no DC current, minimum
Mgn2b gn2 cb2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down: bit off
Mgn3a gn3 code3 vbn vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ gate-line switch to vbn: no DC current; 2 fins: its thermal noise on the gate line reaches the bit as gm^2, so its Ron falls with the bit
Mgn3b gn3 cb3 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down: bit off
Mgn4a gn4 code4 vbn vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ gate-line switch to vbn: no DC current; 4 fins: its thermal noise on the gate line reaches the bit as gm^2, so its Ron falls with the bit
Mgn4b gn4 cb4 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down: bit off
Mgn5a gn5 code5 vbn vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ gate-line switch to vbn: no DC current; 8 fins: its thermal noise on the gate line reaches the bit as gm^2, so its Ron falls with the bit
Mgn5b gn5 cb5 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-down: bit off
* ================= source DAC (out of ps) and its replica (out of rs), on the gate lines gp5..gp0 =================
Msp0 ps gp0 vdd vdd pmos_lvt l=800n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ 1 LSB: 2 fins at l 800n carry 2 Iunit, gm/Id ~8.3 /V at tt 25 C; sigma(Vt) 12 mV/sqrt(80) = 1.34 mV, 1.1 % of its current
Mrs0 rs gp0 vdd vdd pmos_lvt l=800n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ replica of Msp0
Msp1 ps gp1 vdd vdd pmos_lvt l=800n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ 2 LSB
Mrs1 rs gp1 vdd vdd pmos_lvt l=800n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ replica of Msp1
Msp2 ps gp2 vdd vdd pmos_lvt l=800n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ 4 LSB
Mrs2 rs gp2 vdd vdd pmos_lvt l=800n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ replica of Msp2
Msp3 ps gp3 vdd vdd pmos_lvt l=800n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ 8 LSB
Mrs3 rs gp3 vdd vdd pmos_lvt l=800n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}   $ replica of Msp3
Msp4 ps gp4 vdd vdd pmos_lvt l=800n nfin=32 asej={32*sdj_a} adej={32*sdj_a} psej={32*sdj_p} pdej={32*sdj_p}   $ 16 LSB
Mrs4 rs gp4 vdd vdd pmos_lvt l=800n nfin=32 asej={32*sdj_a} adej={32*sdj_a} psej={32*sdj_p} pdej={32*sdj_p}   $ replica of Msp4
Msp5 ps gp5 vdd vdd pmos_lvt l=800n nfin=64 asej={64*sdj_a} adej={64*sdj_a} psej={64*sdj_p} pdej={64*sdj_p}   $ 32 LSB
Mrs5 rs gp5 vdd vdd pmos_lvt l=800n nfin=64 asej={64*sdj_a} adej={64*sdj_a} psej={64*sdj_p} pdej={64*sdj_p}   $ replica of Msp5
Mgp0a gp0 cb0 vbs vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch to vbs: no DC current, minimum
Mgp0b gp0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up: bit off
Mgp1a gp1 cb1 vbs vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch to vbs: no DC current, minimum
Mgp1b gp1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up: bit off
Mgp2a gp2 cb2 vbs vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line switch to vbs: no DC current, minimum
Mgp2b gp2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up: bit off
Mgp3a gp3 cb3 vbs vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ gate-line switch to vbs: no DC current; 2 fins, as the sink's
Mgp3b gp3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up: bit off
Mgp4a gp4 cb4 vbs vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ gate-line switch to vbs: no DC current; 4 fins, as the sink's
Mgp4b gp4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up: bit off
Mgp5a gp5 cb5 vbs vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ gate-line switch to vbs: no DC current; 8 fins, as the sink's
Mgp5b gp5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ gate-line pull-up: bit off

* ================= steering switches =================
Mswdn ns dn vctrl vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ dn: sink from vctrl; 8 fins (the pfd bench loads dn and dnb with this size): ~60 mV at code 63 at VL (ss 105 C), which the replica copies (Mrnw)
Mswdd ns dnb dump vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}   $ !dn: sink from the dump node (same size: same drain voltage)
Mswup ps upb vctrl vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}   $ up: source into vctrl; 12 fins (the pfd bench's load on up and upb), copied by Mrsw
Mswud ps up dump vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}   $ !up: source into the dump node (same size)
Cdump dump vss {4p*cs}                           $ dump reservoir: a 50 ps, 60 uA single-sided pulse moves it 0.75 mV (it adds to vctrl's own step)

* ================= dump amplifier: dump follows vctrl =================
* First stage: a PMOS pair (works up to ~0.4 V) into an NMOS mirror (db diode, ax output) and an
* NMOS pair (works from ~0.3 V) whose two drain currents are mirrored by PMOS into the same nodes
* (the dump-side current into ax, the vctrl-side current into db), so both pairs sum on one NMOS
* mirror. Its output ax drives the NMOS common-source second stage Mo, sized so that v(ax) = v(db) at
* balance whichever pair is on (its drain sits at vctrl, under the diode's: hence 2.85 uA/fin, not
* the diode's 2.5): no systematic offset from the mirrors. Both PMOS mirrors see the same drain
* mismatch, which cancels.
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
Mo dump ax vss vss nmos_lvt l=80n nfin=45 asej={45*sdj_a} adej={45*sdj_a} psej={45*sdj_p} pdej={45*sdj_p}        $ second stage, ~2.85 uA/fin at rest (128 uA), the density that put v(ax) at v(db) with 80 uA on 28 fins
Mol dump pbd vdd vdd pmos_lvt l=80n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p}     $ second stage load: 128 uA, 2.2 x the code-63 sink (59 uA at tt) it must supply when up steers alone
Cc dump cz {0.6p*cs}                             $ Miller compensation: GBW ~ gm1/Cc ~ 35 MHz, below gm2/Cdump ~ 140 MHz
Rz cz ax {1.3k*rs}                               $ nulling resistor ~ 2/gm2: moves the RHP zero out

* ================= vctrl clamp =================
* Taps midway between the clamp's limits (0.25, 0.75 VDD) and the window's ends (VL, VH = 0.3, 0.7 VDD).
* Comparator offset by the mismatch rule: pair 16 fins at 160n (1.06 mV a device), loads 8 fins at
* 160n (1.5 mV, weak inversion as the pair, so referred x ~1): sqrt(2 x 1.06^2 + 2 x 1.5^2) = 2.6 mV;
* 4 sigma = 10.4 mV against 17.5 mV (16.6 mV at ss) to VL or VH and to the limit.
Rk1 vdd kh {55k*rs}                              $ ladder: kh = 0.725 VDD, 3.5 uA
Rk2 kh km {45k*rs}                               $ ladder
Rk3 km kl {45k*rs}                               $ ladder
Rk4 kl vss {55k*rs}                              $ ladder: kl = 0.275 VDD
* Each comparator: the pair into a mirror, then a second stage that copies the mirror's diode against a
* unit current from the bias lines (Iunit, as each side of the pair carries at balance), so it switches
* where the pair is balanced whatever the corner. (With inverters on the mirror's output, the trip was
* where that output reached the inverter's threshold, away from the diode's level: 20 mV of systematic
* offset at ss, and at tt 105 C both clamps were on at VL and VH with these taps.)
* high clamp: NMOS-input comparator (kh ~ 0.51 V) to a pull-down
Mhct hct iunit vss vss nmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ tail 2 Iunit (1 uA)
Mhca hda vctrl hct vss nmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ diode side gets vctrl: hout rises as vctrl passes kh; 16 fins at 8 Lmin: sigma(Vt) 1.06 mV
Mhcb hout kh hct vss nmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}       $ reference side
Mhla hda hda vdd vdd pmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}       $ mirror load: 8 fins at 8 Lmin (1.5 mV), low Vsg so the pair keeps its drain headroom at 0.5 V in
Mhlb hout hda vdd vdd pmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}      $ mirror load
Mh2p h2 hout vdd vdd pmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}      $ second stage: a copy of the diode Mhla, Iunit at balance; hout rising turns it off
Mh2n h2 iunit vss vss nmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ second stage's unit current (Mref's density); its mismatch is divided by the first stage's gain
Mhi1p hon h2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ inverter: hon high (pull-down on) once h2 falls, minimum
Mhi1n hon h2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter pair of the device above, minimum
Mchi vctrl hon chs vss nmos_lvt l=40n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}     $ pull-down switch, 0 V gate when off; 8 fins for 128 uA
Mchs chs iunit vss vss nmos_lvt l=80n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p}   $ limits the pull-down to 256 Iunit = 2 x the code-63 pump; none without bias
* low clamp: PMOS-input comparator (kl ~ 0.19 V) to a pull-up
Mlct lct pbd vdd vdd pmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ tail 2 Iunit (1 uA)
Mlca lda vctrl lct vdd pmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ diode side gets vctrl: lout falls as vctrl passes kl; 16 fins at 8 Lmin
Mlcb lout kl lct vdd pmos_lvt l=160n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}       $ reference side
Mlla lda lda vss vss nmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}       $ mirror load: 8 fins at 8 Lmin, low Vgs so the pair keeps its drain headroom at 0.19 V in
Mllb lout lda vss vss nmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}      $ mirror load
Ml2n l2 lout vss vss nmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}      $ second stage: a copy of the diode Mlla, Iunit at balance; lout falling turns it off
Ml2p l2 pbd vdd vdd pmos_lvt l=80n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ second stage's unit current (Mpbd's density)
Mli1p lonb l2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ inverter: lonb low (pull-up on) once l2 rises, minimum
Mli1n lonb l2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ inverter pair of the device above, minimum
Mclo vctrl lonb cls vdd pmos_lvt l=40n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}     $ pull-up switch, vdd on its gate when off; 8 fins for 128 uA
Mcls cls pbd vdd vdd pmos_lvt l=80n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p}     $ limits the pull-up to 256 Iunit; none without bias

* ================= wire load on every internal net =================
Cw1 pbd vss {cw}
Cw2 vpg vss {cw}
Cw3 vbn vss {cw}
Cw4 cb5 vss {cw}
Cw5 cb4 vss {cw}
Cw6 cb3 vss {cw}
Cw7 cb2 vss {cw}
Cw8 cb1 vss {cw}
Cw9 cb0 vss {cw}
Cw10 ns vss {cw}
Cw11 ps vss {cw}
Cw12 gn0 vss {cw}
Cw13 gn1 vss {cw}
Cw14 gn2 vss {cw}
Cw15 gn3 vss {cw}
Cw16 gn4 vss {cw}
Cw17 gn5 vss {cw}
Cw18 gp0 vss {cw}
Cw19 gp1 vss {cw}
Cw20 gp2 vss {cw}
Cw21 gp3 vss {cw}
Cw22 gp4 vss {cw}
Cw23 gp5 vss {cw}
Cw24 dump vss {cw}
Cw25 tn vss {cw}
Cw26 da vss {cw}
Cw27 da2 vss {cw}
Cw28 ax vss {cw}
Cw29 tp vss {cw}
Cw30 db vss {cw}
Cw31 cz vss {cw}
Cw32 kh vss {cw}
Cw33 km vss {cw}
Cw34 kl vss {cw}
Cw35 hct vss {cw}
Cw36 hda vss {cw}
Cw37 hout vss {cw}
Cw38 h2 vss {cw}
Cw39 hon vss {cw}
Cw40 lct vss {cw}
Cw41 lda vss {cw}
Cw42 lout vss {cw}
Cw43 l2 vss {cw}
Cw44 lonb vss {cw}
Cw45 chs vss {cw}
Cw46 cls vss {cw}
Cw47 vbs vss {cw}
Cw48 rs vss {cw}
Cw49 rm vss {cw}
Cw50 rn vss {cw}
Cw51 qtn vss {cw}
Cw52 qa vss {cw}
Cw53 qb vss {cw}
Cw54 qf vss {cw}
Cw55 qtp vss {cw}
Cw56 qc vss {cw}
Cw57 qd vss {cw}
Cw58 qe vss {cw}
Cw59 bok vss {cw}
Cw60 bokb vss {cw}
Cw61 qg vss {cw}
Cw62 qh vss {cw}
.ends cp
