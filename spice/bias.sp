* bias: beta-multiplier bias with start-up, ratiometric pump unit current and a ready flag.
*
* Ports: en ibias iunit bias_ok vdd vss
*   en       CMOS input; low turns every branch off (core, start-up, ladder, amplifier) and holds bias_ok low.
*   ibias    sources Ibias = 20 uA at tt (25 C) from vdd into the vco's diode NMOS (0.3..0.45 V there).
*            Ibias is 4 x the beta-multiplier branch current Ic = dVgs/Rs (weak-to-moderate inversion,
*            so it rises with temperature and falls as 1/rs).
*   iunit    the pump's unit-current reference, delivered as a CURRENT: it sources
*            Iiu = 10 x Iunit = 0.6 x VDD / Rb (Rb = 84 kohm x rs; 5.0 uA at tt) from vdd into the cp's
*            diode NMOS on its iunit pin (cp: nfin 10, l 80n, so one cp unit fin carries Iunit = 0.5 uA).
*            Ratiometric: an amplifier holds Rb's top at the ladder tap 0.6 VDD, so Iunit = 0.06 VDD/Rb.
*   bias_ok  high when both currents are up: a window on their ratio made of two current comparators
*            (Iiu > Ic/2 and Ic > Iiu/2), AND en.
*
* Power at tt: core 2 x 5 uA, ibias 20 uA (delivered), amplifier 5 uA, ladder 3.5 uA, Rb 5 uA,
* iunit 5 uA (delivered), comparators 4 x ~5 uA, start-up resistor 1.7 uA: about 75 uA, 53 uW.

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

* --- ibias output: 4 x Ic -------------------------------------------------------------------
Mpib ibias x2 vdd vdd pmos_lvt l=40n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}  $ 4 x Mp1: 20 uA into the vco diode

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
Mpd r g vdd vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}         $ pass device: 5 uA into Rb; 4 Lmin to cut CLM vs iunit
Rb r vss {87k*rs}                             $ Iiu = 0.6 VDD / Rb; 5.0 uA out at tt (the copy sits 3 % high)
Mpiu iunit g vdd vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}    $ copy of Mpd: sources Iiu into the cp's iunit diode

* --- bias_ok: two current comparators and en ------------------------------------------------
Mpc1 c1 g vdd vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}       $ sources Iiu
Mnc1 c1 vbn vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ sinks Ic/2: c1 high once Iiu > Ic/2
Mpc2 c2 x2 vdd vdd pmos_lvt l=40n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}      $ sources Ic
Mpnd nd g vdd vdd pmos_lvt l=80n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}       $ Iiu into an NMOS diode for the second comparator
Mnd nd nd vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ diode, 2.5 uA/fin like N1
Mnc2 c2 nd vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}      $ sinks Iiu/2: c2 high once Ic > Iiu/2
* NAND3(c1, c2, en) then an inverter; the comparator nodes move slowly, so minimum gates
Mg1p okb c1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND3 pull-up, minimum
Mg2p okb c2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND3 pull-up, minimum
Mg3p okb eni vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}     $ NAND3 pull-up, minimum
Mg1n okb c1 n1 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ NAND3 stack, 2 fins for the 3-high stack
Mg2n n1 c2 n2 vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}       $ NAND3 stack
Mg3n n2 eni vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}      $ NAND3 stack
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
Cw15 nd vss {cw}
Cw16 okb vss {cw}
Cw17 n1 vss {cw}
Cw18 n2 vss {cw}
.ends bias
