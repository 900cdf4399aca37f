* bias: beta-multiplier core with start-up, a temperature-flattened ring bias current, a ratiometric pump
* unit current and a ready flag (architecture, Blocks; design review R-1, R-9, DR-11).
*
* Ports: en ibias iunit bias_ok vdd vss
*   en       CMOS input; low turns every branch off (core, start-up, both amplifiers, ladders) and holds
*            bias_ok low.
*   ibias    sources the ring's bias current from vdd into the vco's diode NMOS (0.30..0.37 V there):
*            Ibias = Ic + 16 Ict, about 68 uA at 0 C and 49 uA at 105 C (tt). Ic = dVgs/Rs is the
*            beta multiplier's branch current (weak inversion: PTAT, and 1/rs); Ict = Vsg(Mpz)/R2 falls
*            with temperature (R-1). The ring at a fixed band and vctrl runs faster hot at a fixed tail
*            current (its swing shrinks as the PMOS threshold falls, and the V-to-I's share rises), so
*            its bias has to fall hot: about 0.74x from 0 C to 105 C. The PTAT share alone rises 1.37x
*            and Vsg of a PMOS diode in deep weak inversion falls 0.62x (DC runs, tt), so the sum is
*            almost all Ict; the ratio (Mpib 4 fins, Mpic 64 fins) was set from a ring sweep at tt, ss,
*            ff, 0 and 105 C (bench ring; design note "ring: +26 % drift at a fixed band"). The sum is
*            about 68 uA, four times what the ring's mirror needs, so that the vco's tail-gate line
*            settles fast through its bypass (the diode's gm; design note "ring: the tail-gate line
*            took 86 ns to settle").
*   iunit    the pump's unit-current reference, delivered as a CURRENT: it sources
*            Iiu = 10 x Iunit = 0.6 x VDD / Rb (Rb = 90 kohm x rs; 4.8 uA delivered at tt) from vdd into the cp's
*            diode NMOS on its iunit pin (cp: nfin 10, l 80n, so one cp unit fin carries Iunit = 0.5 uA).
*            Ratiometric: an amplifier holds Rb's top at the ladder tap 0.6 VDD, so Iunit = 0.06 VDD/Rb.
*   bias_ok  high when en is high, both currents are up and the supply has settled (R-9): two
*            comparators of a current copy against a resistor to vss (each reads low at zero current:
*            a resistor, not a leakage balance, holds the node) and a supply-settled comparator (an RC
*            copy of the 0.6 VDD tap against a 0.57 VDD tap, which stays low while vdd still rises
*            faster than 0.05 VDD / tau and rises within about a tau after it stops: Iunit =
*            0.06 VDD/Rb follows vdd, so it is within 5 % of final only once vdd is).
*
* Power at tt, 25 C: core 2 x 5 uA, ibias 63 uA (delivered), Ict branch 5 + 4 + 5 + 8 uA (Mpz, R2,
* amplifier, mirror), iunit amplifier 5 uA, ladder 3.5 uA, Rb 5 uA, iunit 5 uA (delivered), current
* comparators 2.5 + 4 uA, supply comparator 5 + 2.5 uA and its tap 0.7 uA, start-up 1.7 uA:
* about 140 uA, 100 uW. Start-up: while the core is dead, su is high and holds the Ict branch off too.

.subckt bias en ibias iunit bias_ok vdd vss

* --- enable inverter -------------------------------------------------------------------------
Mie_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ logic inverter, static signal: minimum size
Mie_n enb en vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ logic inverter, static signal: minimum size
Mie2_p eni enb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p} $ buffered en for the internal gates: the pin sees one inverter
Mie2_n eni enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p} $ buffered en, minimum size

* --- beta multiplier core (branch current Ic = 5 uA at tt) ----------------------------------
* N1 diode at 2.5 uA a fin; N2 8x wider with Rs in its source: Ic = (Vgs1 - Vgs2)/Rs.
Mn1 vbn vbn vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ 2.5 uA/fin near threshold, 2 Lmin for matching with N2
Mn2 x2 vbn s2 vss nmos_lvt l=40n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}     $ K = 8: dVgs ~ 75..90 mV across Rs
Rs s2 vss {17k*rs}                           $ sets Ic = dVgs/Rs = 5 uA at tt
Mp1 x2 x2 vdd vdd pmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ PMOS mirror diode on N2's side, 1.25 uA/fin, Vsg ~ 0.3 V
Mp2 vbn x2 vdd vdd pmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ mirror output into N1, same size as Mp1
* vbp is the PMOS gate line of the core (= x2)

* --- start-up: while N1 carries no current, node su is pulled up and Msu pulls x2 down ----------
Mpsu1 sut enb vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}  $ switch: start-up resistor only while en is high
Rsu sut su {400k*rs}                          $ at most 1.75 uA: Msen (on) holds su near 0 V
Msen su vbn vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}     $ senses the core: on once vbn ~ 0.3 V
Msu x2 su vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}       $ kicks the PMOS gates low until the core conducts

* --- enable pull-offs ------------------------------------------------------------------------
Moff1 x2 eni vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ en low: PMOS core gates to vdd
Moff2 vbn enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ en low: NMOS core gates to vss
Moff3 g eni vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ en low: iunit pass device gate to vdd
Moff4 su enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ en low: start-up device off
Moff5 gw enb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ en low: Ict pass gates to vss
Moff6 pw eni vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ en low: Ict mirror gates to vdd (floating, Mpic's 64 fins leaked 0.4 uA at 105 C)
Moff7 gw su vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ core dead (su high): Ict pass gates to vss; with its amplifier's tail off, gw floated up and Ict ran without the core

* --- falling-with-temperature branch: Ict = Vsg(Mpz) / R2 (R-1) -------------------------------
* Mpz, a PMOS diode in deep weak inversion (0.05 uA a fin), fed with a copy of Ic: its Vsg is
* 0.206 V at 0 C and 0.126 V at 105 C (DC run, tt). An amplifier holds the bottom of R2 (from vdd)
* at Mpz's drain, so R2 carries Vsg/R2 whatever VDD is; Mw sinks it and Mwc copies it into the PMOS
* diode Mpw, the mirror reference of Mpic.
Mnz z vbn vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ copy of Ic (5 uA) into the reference diode
Mpz z z vdd vdd pmos_lvt l=40n nfin=96 asej={96*sdj_a} adej={96*sdj_a} psej={96*sdj_p} pdej={96*sdj_p}  $ 0.05 uA a fin: deep weak inversion, where Vsg falls fastest with temperature (-0.76 mV/K)
R2 vdd w {50k*rs}                             $ Ict = Vsg/R2: 4.1 uA at 0 C, 2.8 uA at 105 C (tt)
Mw w gw vss vss nmos_lvt l=160n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}    $ pass device; 8 Lmin so that its gate sits near 0.4 V, above the amplifier's tail node (a wide one bottomed the output hot)
Mbt bt vbn vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ amplifier tail = Ic (5 uA)
Mb1 db w bt vss nmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}       $ input pair (R2 side: negative feedback through Mw); 4 Lmin for gain, inputs at 0.50..0.57 V
Mb2 gw z bt vss nmos_lvt l=80n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}       $ input pair (reference side)
Mbl1 db db vdd vdd pmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ mirror load, diode
Mbl2 gw db vdd vdd pmos_lvt l=80n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ mirror load, output on Mw's gate
Ccw gw vss {0.3p*cs}                          $ dominant pole on the pass gate, as Cc of the iunit amplifier
Mwc pw gw vss vss nmos_lvt l=160n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}   $ 2x copy of Mw (its drain at 0.39..0.47 V against Mw's 0.50..0.57 V)
Mpw pw pw vdd vdd pmos_lvt l=40n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}      $ PMOS diode carrying 2 Ict, reference of Mpic and Mpc2

* --- ibias output: Ic (PTAT) + 16 Ict (falling) -----------------------------------------------
Mpib ibias x2 vdd vdd pmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}   $ PTAT share: Mp1's copy, 4.6 uA at 0 C, 6.3 uA at 105 C
Mpic ibias pw vdd vdd pmos_lvt l=40n nfin=64 asej={64*sdj_a} adej={64*sdj_a} psej={64*sdj_p} pdej={64*sdj_p} $ falling share: 8 x Mpw, 64 uA at 0 C, 43 uA at 105 C

* --- ratiometric iunit: amplifier holds r = vref = 0.6 VDD across Rb -------------------------
Rl1 vdd vref {80k*rs}                         $ ladder top: vref = 0.6 VDD, 3.5 uA
Rl2 vref lb {120k*rs}                         $ ladder bottom
Mlsw lb eni vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ ladder off with en low; ~1 kohm, 0.3 % of the tap
Mat tail vbn vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}    $ amplifier tail = Ic (5 uA): slews the 0.3 pF fast
Ma1 da r tail vss nmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}       $ input pair, diode side gets r (negative feedback)
Ma2 g vref tail vss nmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}     $ input pair, output side gets vref; 0.42 V in, 0.1 V tail
Mal1 da da vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ mirror load, 1.25 uA/fin
Mal2 g da vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ mirror load output, drives the pass gates
Cc g vdd {0.3p*cs}                            $ dominant pole on the pass gate (loop UGF ~ 100 MHz)
Mpd r g vdd vdd pmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}         $ pass device: Iiu into Rb; 8 Lmin for its copies' matching
Rb r vss {90k*rs}                             $ Iiu = 0.6 VDD / Rb = 4.67 uA at tt; the copy Mpiu sits 3..5 % high (its drain is lower than Mpd's), so 4.8..4.9 uA is delivered (bench bias, iunit_err_pct)
Mpiu iud g vdd vdd pmos_lvt l=160n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}    $ copy of Mpd: sources Iiu into the cp's iunit diode through Rsd
Rsd iud iunit {28k*rs}                        $ drops 0.14 V (tt) so that Mpiu's drain sits at Mpd's (r, 0.6 VDD) and not at the cp diode's 0.28 V: the copy sat 3.8..5.3 % high from the 0.14 V of Vds (DIBL in weak inversion; 8 Lmin did not help)

* --- bias_ok (R-9): currents up, supply settled, en -------------------------------------------
* Current comparators: a copy of each current into a resistor to vss. At zero current the resistor
* holds the node at vss (leakage x 300 kohm is under a millivolt), so neither reads ready with the
* bias dead. With the currents up each node sits at vdd (the copy's I x R is 1.5..2.5 x VDD), and
* it crosses the gate threshold at about 40 % (iunit) and 25 % (Ict) of the final current.
Mpc1 c1 g vdd vdd pmos_lvt l=160n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ Iiu/2 into Rc1
Rc1 c1 vss {300k*rs}                          $ 2.5 uA x 300 kohm = 0.75 V: c1 is high once iunit passes ~40 %
Mpc2 c2 pw vdd vdd pmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ Ict (half of Mpw) into Rc2: the share that sets ibias
Rc2 c2 vss {300k*rs}                          $ 2.8..4.1 uA x 300 kohm: c2 high once Ict passes ~25..30 %
* Supply settled: d is the 0.6 VDD tap vref through an RC (tau = 90 ns x rs cs); pk is a 0.57 VDD
* tap (0.95 of vref). While vdd rises at S, d lags vref by 0.6 tau S (0.038 V at tt on the 1 us
* ramp, over 0.03 VDD = 0.021 V), so the comparator reads "rising"; once vdd stops, the lag decays
* and d passes pk after tau ln(tau S / 0.05 VDD): 53 ns at tt, 12 ns at ff (tau 61 ns), 113 ns at
* ss (tau 124 ns). tau S > 0.05 VDD needs tau > 50 ns on a 1 us ramp; a longer tau delays ss past
* the 300 ns of bias_start (110 ns gave about 1.2 us at ss). The taps, not vdd itself: the NMOS pair needs its inputs near
* 0.4 V to keep its drains out of triode (inputs at vdd left both in triode and q never rose).
Rd vref d {450k*rs}                           $ RC copy of vref; no DC current once settled
Cd d vss {0.2p*cs}                            $ tau = 90 ns at tt
Rk1 vdd pk {430k*rs}                          $ 0.57 VDD tap: 0.7 uA
Rk2 pk kb {570k*rs}                           $ tap bottom
Mksw kb eni vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ tap off with en low; ~2 kohm against 570 kohm (0.2 % of the tap; vref's switch is 0.3 %)
Mqt qt vbn vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ comparator tail = Ic
Mq1 qd d qt vss nmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}         $ input pair, inputs near 0.4 V as the iunit amplifier's: tail at ~0.12 V
Mq2 q pk qt vss nmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}         $ input pair, 0.95 VDD side
Mql1 qd qd vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ mirror load, diode
Mql2 q qd vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ mirror load: q near vdd once d > pk, near the tail (~0.15 V) before
Mqs qs q vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}        $ second stage: q's swing is not a logic swing, so a PMOS against Ic/2
Mqn qs vbn vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ Ic/2 load: qs low once q is near vdd (settled)
Mqo_p rdy qs vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ rdy = not qs
Mqo_n rdy qs vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}   $ rdy = not qs
* NAND4(c1, c2, rdy, en) then an inverter; the inputs move slowly, so minimum gates
Mg1p okb c1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND4 pull-up, minimum
Mg2p okb c2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND4 pull-up, minimum
Mg3p okb eni vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND4 pull-up, minimum
Mg4p okb rdy vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND4 pull-up, minimum
Mg1n okb c1 n1 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ NAND4 stack, 2 fins for the 4-high stack
Mg2n n1 c2 n2 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ NAND4 stack
Mg4n n2 rdy n3 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ NAND4 stack
Mg3n n3 eni vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ NAND4 stack
Mo_p bias_ok okb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ output inverter: drives a logic input
Mo_n bias_ok okb vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p} $ output inverter

* --- wire load on every internal net -------------------------------------------------------
Cw1 enb vss {cw}
Cw19 eni vss {cw}
Cw2 vbn vss {cw}
Cw3 x2 vss {cw}
Cw4 s2 vss {cw}
Cw5 sut vss {cw}
Cw6 su vss {cw}
Cw7 g vss {cw}
Cw8 vref vss {cw}
Cw9 lb vss {cw}
Cw10 tail vss {cw}
Cw11 da vss {cw}
Cw12 r vss {cw}
Cw13 c1 vss {cw}
Cw14 c2 vss {cw}
Cw16 okb vss {cw}
Cw17 n1 vss {cw}
Cw18 n2 vss {cw}
Cw20 z vss {cw}
Cw21 w vss {cw}
Cw22 gw vss {cw}
Cw23 bt vss {cw}
Cw24 db vss {cw}
Cw25 pw vss {cw}
Cw26 d vss {cw}
Cw27 pk vss {cw}
Cw28 kb vss {cw}
Cw29 qt vss {cw}
Cw30 qd vss {cw}
Cw31 q vss {cw}
Cw32 qs vss {cw}
Cw33 rdy vss {cw}
Cw35 iud vss {cw}
Cw34 n3 vss {cw}
.ends bias
