* vco: four-stage differential ring oscillator with a 4-bit band bank (architecture, Blocks;
* design review DR-1, DR-8, R-19, R-21).
*
* Ports
*   vctrl              control voltage; a higher vctrl gives a higher frequency (DR-1 sign)
*   band3 .. band0     band code (CMOS levels); a higher code removes capacitance: higher frequency
*   ibias              current input: bias sources about 50..70 uA (tt, 105..0 C) into the diode Mdb
*   bfast              high: the tail-gate low-pass is bypassed (start-up and band search, design review
*                      R-6); low: the tails see the bias line through Rtf and Ctf only
*   ph0 .. ph7         the eight phases (CML swing, about vdd down to vdd - 0.37 V); ph k rises k*T/8
*                      after ph0; ph k and ph k+4 are the two sides of one stage
*   vdd vss
*
* Stage k (k = 0..3) is a common-source NMOS pair (Mia, Mib) on a tail (Mtf + Mtv) with symmetric
* PMOS loads: on each side a diode PMOS in parallel with an equal PMOS whose gate is vbp. Stage k is
* non-inverting from (ph k-1, ph k+3) to (ph k, ph k+4); stage 0 takes (ph7, ph3): the crossing that
* closes the ring with one inversion, so T = 8 stage delays.
* The loads are not tuned by vctrl (DR-1): vbp comes from a replica half-stage (Mrt*, Mrin, Mrl*)
* at one quarter scale carrying the same tail density with its input fully on; its diode-closed load
* settles vbp where the symmetric load sinks the whole tail current at vout = vbp, so the low level
* of every stage tracks the tail current and the swing stays near vdd - vbp at every corner.
* Size (R-19): every ring device and capacitor is twice the first build's (tails, input pairs,
* loads, replica, Mcf, band bank, line drivers) at twice its current, so at the same frequency and
* swing the ring's own noise power is half (its ISF line falls by sqrt 2); the ring draws about
* twice the power: 5.7..6.4 mW at the band nearest 4.75 GHz at tt (4.0..4.6 ss, 8.4..9.2 ff; it
* was 2.9..3.3 at tt). The phase buffers' load is the same, so it is a smaller part of the node.
* Tuning (lightly starved): the fixed share of each tail (Mtf, 25.3x the input Mdb) carries about
* four fifths of the current; a degenerated NMOS V-to-I (Mv, Rdeg) mirrored through Mpa/Mpb/Mnb into
* Mtv adds the rest, so f rises with vctrl over VL..VH (R-3: at least +/-10 % a band at every corner
* and temperature, and no more than needed, R-19: the vctrl-referred noise reaches the ring through
* Kvco). Bench ring: tune_min_pct 11.35 % at ss 0 C to 14.05 % at ff 0 C (the first build's
* 13.8..17.2 %); the local Kvco at VM of the band nearest 4.75 GHz is 5.0..5.5 GHz/V over the
* corners and temperatures (5.34 and 5.36 at tt, 0 and 105 C), 0.79..0.90x the first build's
* 5.9..6.4. The tails run at 5 uA a fin, so their shared node stays over their Vdsat hot (the first
* cut's 10 uA a fin left them in triode at 105 C and the tuning fell to -8 %/+6 %; design note
* "ring: the tails' mirror left saturation hot"): tail_min_v 0.170 V at ss 105 C.
* V-to-I noise (R-19): everything on the Mtv gate line vb is common to the four tails, so the ring
* sees it as frequency modulation. The chain carries six times its first build's current for a
* mirror gain of 12 from Mv to the four tails (it was 45): each device's noise current, referred
* to the tails, goes as the inverse of its own current, so the vctrl-referred noise at VM, 1 MHz
* is 7.3 nV/rtHz at tt, 8.9 at ss, 6.4 at ff (it was 16.8, 20.4, 14.8; deck ring-vtoi-noise,
* design note "ring: the V-to-I's noise"). The PMOS pair Mpa/Mpb is as deep in inversion as the
* window allows: at VH (0.7 VDD) only 0.2 V is left at ss between vctrl and vdd for Mpa's Vsg over
* Mv's headroom, so at VM they run at gm/Id about 12..15 /V, not under 10; the chain's current does
* the rest.
* Temperature (R-1): at a fixed tail current this ring runs about 13 % faster at 105 C than at 0 C
* (its swing shrinks as the PMOS threshold falls, and the V-to-I's share at VM rises), so bias's
* current falls hot (about 0.72x over 0..105 C) and f(VM) at a fixed band holds: half-spread of
* band 8 over 0..105 C 0.97 % (tt), 1.74 % (ss), 0.25 % (ff), its Kvco at VM within 2 % (bench
* ring; design note "ring: +26 % drift at a fixed band"). With Kvco at about 0.85x, the V-to-I's
* hot rise is smaller than the first build's, so the half-spread rose at tt and ss (it was
* 0.33 %, 1.13 %, 0.82 %; band 8 runs faster cold).
* Noise: the mirror multiplies the noise of bias's current by 640 in power, common to all four
* tails; the tail-gate low-pass below takes it out above about 6..12 kHz.
* Band bank: on every phase node four binary switched MOS capacitors (NU, 2 NU, 4 NU, 8 NU fins;
* NU = 104, the first build's 45 doubled and 16 % more for the wider map that R-21 needs):
* NMOS gates on the phase node with source and drain on band line k. Line k low: the channel is
* inverted under the node's swing and the gate gives its full capacitance; line k high (band k
* set): the channel is off and only the overlap is left (about a quarter). So a higher code is a
* higher frequency. The ring's own phase currents cancel on each line (the eight phases are evenly
* spread), so a modest inverter holds the line. A fixed MOS capacitor (Mcf) on each node sets, with
* the tail current that DR-8 asks for, where the 16 bands sit. The map is centred on the range
* (R-21): f(VM) of band 15 is at least 4.99 GHz and f(VM) of band 0 at most 3.36 GHz over the
* corners and both temperatures (bench ring, fvm_b15_min_ghz and fvm_b0_max_ghz; the first build's
* band 15 gave 4.53 GHz at ss 105 C), so the doubled wire load keeps band 15 over 4.75 GHz; steps
* of 2.8..7.3 % (R-14: 8 %; the largest at ff 0 C between bands 12 and 13), VL..VH of the map
* 2.42..7.99 GHz over the corners (design note "ring: the band map centred").
* Why MOS capacitance and not a passive: the band map must cover 3.5..4.75 GHz at ss and ff, hot
* and cold. Drawn from an ideal capacitor (x cs) against tails mirrored from bias (x 1/rs), the
* ring moved as 1/(rs cs), 2.0x between ss and ff, on top of temperature: bias's 20 uA rises hot
* (design note "ring: band map moved 2x between ss and ff"). Gate capacitance instead follows the
* devices (thin oxide at ff, thick at ss), which cancels most of the drive's process spread.
* L = 2 Lmin (40 nm) on every ring device and on the band capacitors (flicker noise sets the
* ring's phase noise); Mpa/Mpb at 80 nm (flicker, see above); the band-line inverters are logic
* at 20 nm.
.subckt vco vctrl band3 band2 band1 band0 ibias bfast ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* bias input and the V-to-I
Mdb ibias ibias vss vss nmos_lvt l=40n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p} $ diode for bias's current (about 68 uA at tt, 0 C): 4 uA a fin, mirror reference of the fixed tails, kept at 16 fins: the tails' doubled current comes from a doubled mirror ratio (Mtf 405 fins, 25.3x), not from Mdb at 8 fins, so Mdb runs at the tails' density (no systematic mirror error, the same temperature slope) and bias sees the same load; its gm with Ctf sets how fast the line settles through the bypass
Mv va vctrl vs vss nmos_lvt l=40n nfin=432 asej={432*sdj_a} adej={432*sdj_a} psej={432*sdj_p} pdej={432*sdj_p} $ V-to-I input: 432 fins keep it at the first build's density (0.4 uA a fin at VM, tt), so its Vgs stays low enough that it conducts from VL at ss, 0 C and Rdeg sets the slope; 40 nm, not longer: its own noise is the least of the chain's (1.3 of 7.3 nV/rtHz at 1 MHz, tt) and its gate is vctrl's load (9.9 fF in all at tt, against C2's 320 fF)
Rdeg vs vss {0.62k*rs} $ degeneration: about 1.2 mA/V into Mv over VL..VH, x12 into the tails; tune_min_pct 11.35 % at ss 0 C (0.65 k gave 10.96 %)
Mpa va va vdd vdd pmos_slvt l=80n nfin=136 asej={136*sdj_a} adej={136*sdj_a} psej={136*sdj_p} pdej={136*sdj_p} $ PMOS diode turning the V-to-I current round: 136 fins of the super-low-threshold device at 80 nm keep va over Mv's saturation at VH (Vsg 0.33 V at 1.8 uA a fin, ss 0 C; Mv keeps 0.13 V of Vds at ss 105 C); 1.2 uA a fin at VM, gm/Id about 15 /V at tt
Mpb vb va vdd vdd pmos_slvt l=80n nfin=272 asej={272*sdj_a} adej={272*sdj_a} psej={272*sdj_p} pdej={272*sdj_p} $ 2x copy into the NMOS diode Mnb: the chain's second branch carries twice Mv's current, so its devices' noise is referred at half the power
Mnb vb vb vss vss nmos_lvt l=40n nfin=80 asej={80*sdj_a} adej={80*sdj_a} psej={80*sdj_p} pdej={80*sdj_p} $ diode setting vb: 80 fins at the density of the four Mtv (480 fins, 1:6) so the copy holds over corners and temperature; 40 nm like the tails it mirrors into (their node has 0.15 V)
* tail-gate low-pass (design review R-6, R-16): the bias line's noise reaches the four tails through the
* 25.3x mirror (x640 in power), so the tails' gate line ibf sees the diode Mdb through Rtf with Ctf:
* a pole at 1/(2 pi 2.5M 7.5p) = 8.5 kHz at tt, far under the loop's 5..12 MHz. Sized by Rtf's own
* noise (R-16): above the pole the line carries 4kT / (Rtf (2 pi Ctf f)^2), frequency modulation
* through the line's df/dv (33 GHz/V at tt in the first build; the doubled tails at the same
* density and share leave df/dv as it was), so Rtf Ctf^2 sets the jitter estimate's Rtf line; the
* first cut (800k with 2.75 pF of MOS gate) gave 1.05 ps against 0.3 ps, this one about 0.22 ps at tt
* (design note "ring: the tail-gate filter resistor's noise"). Ctf is a capacitor, not a MOS gate:
* 7.5 pF of NMOS gate (about 80000 fins) would leak 4..12 nA through Rtf, 10..30 mV to balance by
* hand, while a capacitor leaves only the tails' own gates (1620 fins and the replica's 100) to
* leak; the line's voltage does not move the band map, so it need not track the devices' C. Mbyp
* shorts Rtf while bfast is high, through start-up and the band search (the band does not change
* the tails' current): through it and the diode the line settles within the bias wait (bias_ok and
* at least 0.2 us): 31..93 ns small-signal (bench ring, ibf_settle_ns; the doubled tails' gates add
* under 1 % to the line's 7.5 pF), 57..159 ns to 0.6 mV from bias's start in the first build (a
* start-up transient outside signoff, ss 105 C the slowest; not rerun). Rtf is 2.5 M, not 0.8 M,
* so that Ctf, and the settling with it, is 7.5 pF, not 13, for the same noise: with 1.2 M and
* 11 pF the line took 224 ns from bias's start at ss 105 C. The drop of the tails' gate leakage
* across Rtf, which the bypass removes when bfast falls, is +0.13..+0.27 mV (bench ring,
* tailfilt_drop_mv; twice the first build's, with twice the gates).
Rtf ibias ibf {2.5meg*rs} $ filter resistor: with Ctf an 8.5 kHz pole at tt; Rtf Ctf^2 sets its noise above the pole (R-16)
Ctf ibf vss {7.5p*cs} $ filter capacitor: with Rtf, Rtf's FM line about 0.22 ps at tt (0.3 ps share); no gate leakage
Mbyp ibias bfast ibf vss nmos_lvt l=20n nfin=32 asej={32*sdj_a} adej={32*sdj_a} psej={32*sdj_p} pdej={32*sdj_p} $ bypass of Rtf while bfast is high: about 0.6 kohm at 0.35 V of drive (32 fins, Lmin), against the diode's 0.8 kohm
Cibf ibf vss {cw}
Cvs vs vss {cw}
Cva va vss {cw}
Cvb vb vss {cw}

* replica half-stage at quarter scale: sets vbp for every symmetric load
Mrtf rt ibf vss vss nmos_lvt l=40n nfin=100 asej={100*sdj_a} adej={100*sdj_a} psej={100*sdj_p} pdej={100*sdj_p} $ quarter of a fixed tail share
Mrtv rt vb vss vss nmos_lvt l=40n nfin=30 asej={30*sdj_a} adej={30*sdj_a} psej={30*sdj_p} pdej={30*sdj_p} $ quarter of a vctrl tail share
Mrin vbp vdd rt vss nmos_lvt l=40n nfin=64 asej={64*sdj_a} adej={64*sdj_a} psej={64*sdj_p} pdej={64*sdj_p} $ input fully on: the replica carries its whole tail
Mrl1 vbp vbp vdd vdd pmos_lvt l=40n nfin=64 asej={64*sdj_a} adej={64*sdj_a} psej={64*sdj_p} pdej={64*sdj_p} $ replica diode load, quarter of Mla
Mrl2 vbp vbp vdd vdd pmos_lvt l=40n nfin=64 asej={64*sdj_a} adej={64*sdj_a} psej={64*sdj_p} pdej={64*sdj_p} $ replica bias-side load, gate on its own drain closes the loop
Crt rt vss {cw}
Cvbp vbp vss {cw}

* stage 0: in (ph7, ph3) (the crossing), out (ph0, ph4)
Mtf0 t0 ibf vss vss nmos_lvt l=40n nfin=405 asej={405*sdj_a} adej={405*sdj_a} psej={405*sdj_p} pdej={405*sdj_p} $ fixed tail share, 25.3x Mdb: about 1.7 mA at 4 to 5 uA a fin, so its Vdsat stays under the tail node hot (R-3); 405 fins, not 400, with Mcf place the band map (R-21)
Mtv0 t0 vb vss vss nmos_lvt l=40n nfin=120 asej={120*sdj_a} adej={120*sdj_a} psej={120*sdj_p} pdej={120*sdj_p} $ vctrl tail share, 6x Mnb: 0.1 .. 1 mA over VL..VH
Mia0 ph4 ph7 t0 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair: about 5 uA a fin at balance keeps the tail above 0.15 V
Mib0 ph0 ph3 t0 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair, matched to Mia
Mla0 ph0 ph0 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode: half the tail at vout = vbp, swing about 0.37 V
Mlb0 ph0 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased by the replica: equal to Mla
Mlc0 ph4 ph4 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode (other side)
Mld0 ph4 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased by the replica (other side)
Ct0 t0 vss {cw}

* stage 1: in (ph0, ph4), out (ph1, ph5); sized as stage 0
Mtf1 t1 ibf vss vss nmos_lvt l=40n nfin=405 asej={405*sdj_a} adej={405*sdj_a} psej={405*sdj_p} pdej={405*sdj_p} $ fixed tail share
Mtv1 t1 vb vss vss nmos_lvt l=40n nfin=120 asej={120*sdj_a} adej={120*sdj_a} psej={120*sdj_p} pdej={120*sdj_p} $ vctrl tail share
Mia1 ph5 ph0 t1 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair
Mib1 ph1 ph4 t1 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair
Mla1 ph1 ph1 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode
Mlb1 ph1 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased
Mlc1 ph5 ph5 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode
Mld1 ph5 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased
Ct1 t1 vss {cw}

* stage 2: in (ph1, ph5), out (ph2, ph6); sized as stage 0
Mtf2 t2 ibf vss vss nmos_lvt l=40n nfin=405 asej={405*sdj_a} adej={405*sdj_a} psej={405*sdj_p} pdej={405*sdj_p} $ fixed tail share
Mtv2 t2 vb vss vss nmos_lvt l=40n nfin=120 asej={120*sdj_a} adej={120*sdj_a} psej={120*sdj_p} pdej={120*sdj_p} $ vctrl tail share
Mia2 ph6 ph1 t2 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair
Mib2 ph2 ph5 t2 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair
Mla2 ph2 ph2 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode
Mlb2 ph2 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased
Mlc2 ph6 ph6 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode
Mld2 ph6 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased
Ct2 t2 vss {cw}

* stage 3: in (ph2, ph6), out (ph3, ph7); sized as stage 0
Mtf3 t3 ibf vss vss nmos_lvt l=40n nfin=405 asej={405*sdj_a} adej={405*sdj_a} psej={405*sdj_p} pdej={405*sdj_p} $ fixed tail share
Mtv3 t3 vb vss vss nmos_lvt l=40n nfin=120 asej={120*sdj_a} adej={120*sdj_a} psej={120*sdj_p} pdej={120*sdj_p} $ vctrl tail share
Mia3 ph7 ph2 t3 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair
Mib3 ph3 ph6 t3 vss nmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ input pair
Mla3 ph3 ph3 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode
Mlb3 ph3 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased
Mlc3 ph7 ph7 vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, diode
Mld3 ph7 vbp vdd vdd pmos_lvt l=40n nfin=256 asej={256*sdj_a} adej={256*sdj_a} psej={256*sdj_p} pdej={256*sdj_p} $ symmetric load, biased
Ct3 t3 vss {cw}

* fixed share of each phase node's capacitance: an NMOS gate held in inversion (source and drain on
* vss). With the DR-8 tail current it places the bands; a MOS gate, not a passive, so that the
* node's capacitance moves with the devices' own (thin oxide at ff, thick at ss) and the band map
* holds across process.
Mcf0 vss ph0 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)
Mcf1 vss ph1 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)
Mcf2 vss ph2 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)
Mcf3 vss ph3 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)
Mcf4 vss ph4 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)
Mcf5 vss ph5 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)
Mcf6 vss ph6 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)
Mcf7 vss ph7 vss vss nmos_lvt l=40n nfin=400 asej={400*sdj_a} adej={400*sdj_a} psej={400*sdj_p} pdej={400*sdj_p} $ fixed MOS capacitance, about 36 fF in inversion: 400 fins, not twice the first build's 300: with the wider bank it puts band 15 over 4.9 GHz at ss 105 C (R-21)

* band lines: two inverters a bit; line k follows band k (high: capacitors depleted, higher f)
Mbp3 bn3 band3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter (static; slow edges are fine)
Mbn3 bn3 band3 vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter
Mlp3 bl3 bn3 vdd vdd pmos_lvt l=20n nfin=36 asej={36*sdj_a} adej={36*sdj_a} psej={36*sdj_p} pdej={36*sdj_p} $ line driver: holds line 3 as an AC ground (the eight phases' currents cancel on it); twice the first build's, with the bank 2.3x
Mln3 bl3 bn3 vss vss nmos_lvt l=20n nfin=36 asej={36*sdj_a} adej={36*sdj_a} psej={36*sdj_p} pdej={36*sdj_p} $ line driver
Cbn3 bn3 vss {cw}
Cbl3 bl3 vss {cw}
Mbp2 bn2 band2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter (static; slow edges are fine)
Mbn2 bn2 band2 vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter
Mlp2 bl2 bn2 vdd vdd pmos_lvt l=20n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ line driver: holds line 2 as an AC ground (the eight phases' currents cancel on it); twice the first build's, with the bank 2.3x
Mln2 bl2 bn2 vss vss nmos_lvt l=20n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p} $ line driver
Cbn2 bn2 vss {cw}
Cbl2 bl2 vss {cw}
Mbp1 bn1 band1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter (static; slow edges are fine)
Mbn1 bn1 band1 vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter
Mlp1 bl1 bn1 vdd vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p} $ line driver: holds line 1 as an AC ground (the eight phases' currents cancel on it); twice the first build's, with the bank 2.3x
Mln1 bl1 bn1 vss vss nmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p} $ line driver
Cbn1 bn1 vss {cw}
Cbl1 bl1 vss {cw}
Mbp0 bn0 band0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter (static; slow edges are fine)
Mbn0 bn0 band0 vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ band input inverter
Mlp0 bl0 bn0 vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p} $ line driver: holds line 0 as an AC ground (the eight phases' currents cancel on it); twice the first build's, with the bank 2.3x
Mln0 bl0 bn0 vss vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p} $ line driver
Cbn0 bn0 vss {cw}
Cbl0 bl0 vss {cw}

* band bit 3: switched MOS capacitors of 832 fins (8 units of 104) on every phase: in inversion
* (about 0.09 fF a fin) when line 3 is low, depleted (about 0.023 fF a fin) when it is high
Mc3p0 bl3 ph0 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3
Mc3p1 bl3 ph1 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3
Mc3p2 bl3 ph2 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3
Mc3p3 bl3 ph3 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3
Mc3p4 bl3 ph4 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3
Mc3p5 bl3 ph5 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3
Mc3p6 bl3 ph6 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3
Mc3p7 bl3 ph7 bl3 vss nmos_lvt l=40n nfin=832 asej={832*sdj_a} adej={832*sdj_a} psej={832*sdj_p} pdej={832*sdj_p} $ band capacitor, bit 3

* band bit 2: switched MOS capacitors of 416 fins (4 units of 104) on every phase: in inversion
* (about 0.09 fF a fin) when line 2 is low, depleted (about 0.023 fF a fin) when it is high
Mc2p0 bl2 ph0 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2
Mc2p1 bl2 ph1 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2
Mc2p2 bl2 ph2 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2
Mc2p3 bl2 ph3 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2
Mc2p4 bl2 ph4 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2
Mc2p5 bl2 ph5 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2
Mc2p6 bl2 ph6 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2
Mc2p7 bl2 ph7 bl2 vss nmos_lvt l=40n nfin=416 asej={416*sdj_a} adej={416*sdj_a} psej={416*sdj_p} pdej={416*sdj_p} $ band capacitor, bit 2

* band bit 1: switched MOS capacitors of 208 fins (2 units of 104) on every phase: in inversion
* (about 0.09 fF a fin) when line 1 is low, depleted (about 0.023 fF a fin) when it is high
Mc1p0 bl1 ph0 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1
Mc1p1 bl1 ph1 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1
Mc1p2 bl1 ph2 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1
Mc1p3 bl1 ph3 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1
Mc1p4 bl1 ph4 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1
Mc1p5 bl1 ph5 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1
Mc1p6 bl1 ph6 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1
Mc1p7 bl1 ph7 bl1 vss nmos_lvt l=40n nfin=208 asej={208*sdj_a} adej={208*sdj_a} psej={208*sdj_p} pdej={208*sdj_p} $ band capacitor, bit 1

* band bit 0: switched MOS capacitors of 104 fins (1 unit of 104) on every phase: in inversion
* (about 0.09 fF a fin) when line 0 is low, depleted (about 0.023 fF a fin) when it is high
Mc0p0 bl0 ph0 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0
Mc0p1 bl0 ph1 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0
Mc0p2 bl0 ph2 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0
Mc0p3 bl0 ph3 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0
Mc0p4 bl0 ph4 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0
Mc0p5 bl0 ph5 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0
Mc0p6 bl0 ph6 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0
Mc0p7 bl0 ph7 bl0 vss nmos_lvt l=40n nfin=104 asej={104*sdj_a} adej={104*sdj_a} psej={104*sdj_p} pdej={104*sdj_p} $ band capacitor, bit 0

* wire load on the ports' nets
Cw_ph0 ph0 vss {cw}
Cw_ph1 ph1 vss {cw}
Cw_ph2 ph2 vss {cw}
Cw_ph3 ph3 vss {cw}
Cw_ph4 ph4 vss {cw}
Cw_ph5 ph5 vss {cw}
Cw_ph6 ph6 vss {cw}
Cw_ph7 ph7 vss {cw}
Cw_ibias ibias vss {cw}
Cw_vctrl vctrl vss {cw}
Cw_band3 band3 vss {cw}
Cw_band2 band2 vss {cw}
Cw_band1 band1 vss {cw}
Cw_band0 band0 vss {cw}
.ends vco
