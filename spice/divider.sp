* divider: pulse-swallow divider, N = 4P + S (P = p2 p1 p0 in 3..5, S = s1 s0 in 0..3, S <= P):
* presc45 (4/5 prescaler of nine-transistor TSPC flip-flops, "Design of a CMOS Dual-Modulus
* Prescaler Using New High-Speed Low-Power TSPC D-Flip-Flops", Oh, Lee, Kang, Park and Yu,
* translated title) divides clk by 5 while mc is high, by 4 otherwise. On pclk, the program
* counter counts P prescaler cycles (down from P to 1, then reloads P), and the swallow counter
* holds mc high for S of those P cycles (loads S at the reload, counts down to 0 and stays), so
* one period of fb is 5S + 4(P - S) = 4P + S clk periods. Counters and the fb retime flop are the
* tspc_dff cell clocked by ck (pclk through two inverters); their next-state logic is static CMOS.
* rstb low: every cycle loads P and S (load forced), so tc and fb stay low and every counter
* node is written by the running clock; presc45 reaches its cycle from any state within a few
* clk periods (it needs no reset); the loop starts with rstb low for at least 3 pclk periods.
* After rstb rises the first fb rising edge follows after about P - 1 pclk cycles, then one each N clk.
* mc timing: presc45 samples mc at the 2nd and 3rd clk edges after each pclk rise; mc crosses 50 %
* 61 to 75 ps after pclk's rise (buffer, flop, NOR, inverter; the div deck at ss, 105 C, 6 GHz,
* N = 17, run by hand with the R-18 flop), inside 2 clk periods (333 ps) at 6 GHz.
* Static logic at 2 Lmin (40n): pclk is at most 1.5 GHz; clock and mc drivers at 20n for speed.
* Ports: clk p2 p1 p0 s1 s0 rstb fb pclk vdd vss. presc45 and tspc_dff are included by the deck.
.subckt divider clk p2 p1 p0 s1 s0 rstb fb pclk vdd vss
* pclk buffer: presc45 sees one inverter (nfin 2/2, as the presc bench loads it), then the
* counters' clock ck (6 flops x 10 clocked fins: the cell's Mp2 3, Mp3 2, Mn3 4, Mn4 1) from a
* nfin 8/6 inverter
Mpck1 ckb pclk vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ pclk input buffer: the load presc45 is benched with
Mnck1 ckb pclk vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ pclk input buffer: the load presc45 is benched with
Mpck2 ck ckb vdd vdd pmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}                    $ drives 60 clocked fins of the six flops within about 15 ps
Mnck2 ck ckb vss vss nmos_lvt l=20n nfin=6 asej={6*sdj_a} adej={6*sdj_a} psej={6*sdj_p} pdej={6*sdj_p}                    $ drives 60 clocked fins of the six flops within about 15 ps
* reset: rstn = not rstb
Mprs rstn rstb vdd vdd pmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                  $ static, slow input: minimum gate at 2 Lmin
Mnrs rstn rstb vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                  $ static, slow input: minimum gate at 2 Lmin
* program counter c2 c1 c0 (flop qb = next state, so each flop's d is the complement of the
* next state): down count P, P-1 ... 1; at 1 (tc) or in reset (load) it loads p2 p1 p0
Mpc0 c0b c0 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                     $ complement of c0 for the decrement and tc
Mnc0 c0b c0 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                     $ complement of c0 for the decrement and tc
Mpc1 c1b c1 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                     $ complement of c1 for the decrement
Mnc1 c1b c1 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                     $ complement of c1 for the decrement
Mpc2 c2b c2 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                     $ complement of c2 for the decrement
Mnc2 c2b c2 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                     $ complement of c2 for the decrement
Mptca tc_p1 c2 vdd vdd pmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}                  $ tc = (c == 1): NOR3 of c2, c1, not c0: three series PMOS, 3 fins each
Mptcb tc_p2 c1 tc_p1 vdd pmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}                $ tc = (c == 1): NOR3 of c2, c1, not c0: series PMOS
Mptcc tc c0b tc_p2 vdd pmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}                  $ tc = (c == 1): NOR3 of c2, c1, not c0: series PMOS
Mntca tc c2 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                     $ tc = (c == 1): NOR3 of c2, c1, not c0: parallel NMOS
Mntcb tc c1 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                     $ tc = (c == 1): NOR3 of c2, c1, not c0: parallel NMOS
Mntcc tc c0b vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                    $ tc = (c == 1): NOR3 of c2, c1, not c0: parallel NMOS
Mplda ld_p tc vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ loadb = not(tc or reset): series PMOS, 2 fins
Mpldb loadb rstn ld_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}               $ loadb = not(tc or reset): series PMOS
Mnlda loadb tc vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                  $ loadb = not(tc or reset): parallel NMOS
Mnldb loadb rstn vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                $ loadb = not(tc or reset): parallel NMOS
Mpld load loadb vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ load, into the three mux AOIs
Mnld load loadb vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                 $ load, into the three mux AOIs
* decrement: m0 = not c0, m1 = xnor(c1, c0), m2 = xor(c2, nor(c1, c0))
Mpm1a m1_p c1 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: PMOS pair (a|b) in series with (c|d), 2 fins
Mpm1b m1_p c0b vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: PMOS pair
Mpm1c m1 c1b m1_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: PMOS pair
Mpm1d m1 c0 m1_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                    $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: PMOS pair
Mnm1a m1 c1 m1_n1 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: NMOS stack a-b, 2 fins for two in series
Mnm1b m1_n1 c0b vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: NMOS stack
Mnm1c m1 c1b m1_n2 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: NMOS stack c-d
Mnm1d m1_n2 c0 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ m1 = xnor(c1,c0) as AOI22 of c1 c0b, c1b c0: NMOS stack
Mpka k_p c1 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                     $ k = nor(c1, c0): c2 flips on the borrow: series PMOS, 2 fins
Mpkb k c0 k_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                       $ k = nor(c1, c0): c2 flips on the borrow: series PMOS
Mnka k c1 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                       $ k = nor(c1, c0): c2 flips on the borrow: parallel NMOS
Mnkb k c0 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                       $ k = nor(c1, c0): c2 flips on the borrow: parallel NMOS
Mpk kb k vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                        $ complement of k
Mnk kb k vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                        $ complement of k
Mpm2a m2_p c2 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: PMOS pair (a|b) in series with (c|d), 2 fins
Mpm2b m2_p k vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                    $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: PMOS pair
Mpm2c m2 c2b m2_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: PMOS pair
Mpm2d m2 kb m2_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                    $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: PMOS pair
Mnm2a m2 c2 m2_n1 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: NMOS stack a-b, 2 fins for two in series
Mnm2b m2_n1 k vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: NMOS stack
Mnm2c m2 c2b m2_n2 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: NMOS stack c-d
Mnm2d m2_n2 kb vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ m2 = xor(c2,k) as AOI22 of c2 k, c2b kb: NMOS stack
* next state muxes: dci = not(load & pi | loadb & mi)
Mpd0a d0_p load vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ d of c0 (m0 = c0b): PMOS pair (a|b) in series with (c|d), 2 fins
Mpd0b d0_p p0 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ d of c0 (m0 = c0b): PMOS pair
Mpd0c dc0 loadb d0_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of c0 (m0 = c0b): PMOS pair
Mpd0d dc0 c0b d0_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of c0 (m0 = c0b): PMOS pair
Mnd0a dc0 load d0_n1 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of c0 (m0 = c0b): NMOS stack a-b, 2 fins for two in series
Mnd0b d0_n1 p0 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of c0 (m0 = c0b): NMOS stack
Mnd0c dc0 loadb d0_n2 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}               $ d of c0 (m0 = c0b): NMOS stack c-d
Mnd0d d0_n2 c0b vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ d of c0 (m0 = c0b): NMOS stack
Mpd1a d1_p load vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ d of c1: PMOS pair (a|b) in series with (c|d), 2 fins
Mpd1b d1_p p1 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ d of c1: PMOS pair
Mpd1c dc1 loadb d1_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of c1: PMOS pair
Mpd1d dc1 m1 d1_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ d of c1: PMOS pair
Mnd1a dc1 load d1_n1 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of c1: NMOS stack a-b, 2 fins for two in series
Mnd1b d1_n1 p1 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of c1: NMOS stack
Mnd1c dc1 loadb d1_n2 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}               $ d of c1: NMOS stack c-d
Mnd1d d1_n2 m1 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of c1: NMOS stack
Mpd2a d2_p load vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ d of c2: PMOS pair (a|b) in series with (c|d), 2 fins
Mpd2b d2_p p2 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ d of c2: PMOS pair
Mpd2c dc2 loadb d2_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of c2: PMOS pair
Mpd2d dc2 m2 d2_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ d of c2: PMOS pair
Mnd2a dc2 load d2_n1 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of c2: NMOS stack a-b, 2 fins for two in series
Mnd2b d2_n1 p2 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of c2: NMOS stack
Mnd2c dc2 loadb d2_n2 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}               $ d of c2: NMOS stack c-d
Mnd2d d2_n2 m2 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of c2: NMOS stack
* swallow counter s1 s0: loads s1 s0 with c, then counts down to 0 and holds there;
* s1' = s1 & s0, s0' = s1 & not s0; mc = s1 or s0, so S of each P pclk cycles divide by 5
Mps0 sq0b sq0 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ complement of s0
Mns0 sq0b sq0 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                   $ complement of s0
Mpe1a e1_p loadb vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of s1 = not(loadb&s1&s0 | load&S1): PMOS trio (a|b|c) in series with (d|e)
Mpe1b e1_p sq1 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of s1 = not(loadb&s1&s0 | load&S1): PMOS trio (a|b|c) in series with (d|e)
Mpe1c e1_p sq0 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of s1 = not(loadb&s1&s0 | load&S1): PMOS trio (a|b|c) in series with (d|e)
Mpe1d ds1 load e1_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ d of s1 = not(loadb&s1&s0 | load&S1): PMOS pair
Mpe1e ds1 s1 e1_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ d of s1 = not(loadb&s1&s0 | load&S1): PMOS pair
Mne1a ds1 loadb e1_n1 vss nmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}               $ d of s1 = not(loadb&s1&s0 | load&S1): NMOS stack of three, 3 fins
Mne1b e1_n1 sq1 e1_n2 vss nmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}               $ d of s1 = not(loadb&s1&s0 | load&S1): NMOS stack
Mne1c e1_n2 sq0 vss vss nmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}                 $ d of s1 = not(loadb&s1&s0 | load&S1): NMOS stack
Mne1d ds1 load e1_n3 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of s1 = not(loadb&s1&s0 | load&S1): NMOS stack d-e
Mne1e e1_n3 s1 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of s1 = not(loadb&s1&s0 | load&S1): NMOS stack
Mpe0a e0_p loadb vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of s0 = not(loadb&s1&s0b | load&S0): PMOS trio (a|b|c) in series with (d|e)
Mpe0b e0_p sq1 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of s0 = not(loadb&s1&s0b | load&S0): PMOS trio (a|b|c) in series with (d|e)
Mpe0c e0_p sq0b vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ d of s0 = not(loadb&s1&s0b | load&S0): PMOS trio (a|b|c) in series with (d|e)
Mpe0d ds0 load e0_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                 $ d of s0 = not(loadb&s1&s0b | load&S0): PMOS pair
Mpe0e ds0 s0 e0_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                   $ d of s0 = not(loadb&s1&s0b | load&S0): PMOS pair
Mne0a ds0 loadb e0_n1 vss nmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}               $ d of s0 = not(loadb&s1&s0b | load&S0): NMOS stack of three, 3 fins
Mne0b e0_n1 sq1 e0_n2 vss nmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}               $ d of s0 = not(loadb&s1&s0b | load&S0): NMOS stack
Mne0c e0_n2 sq0b vss vss nmos_lvt l=40n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}                $ d of s0 = not(loadb&s1&s0b | load&S0): NMOS stack
Mne0d ds0 load e0_n3 vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                $ d of s0 = not(loadb&s1&s0b | load&S0): NMOS stack d-e
Mne0e e0_n3 s0 vss vss nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ d of s0 = not(loadb&s1&s0b | load&S0): NMOS stack
Mpmca mc_p sq1 vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ mcb = nor(s1, s0): series PMOS, 2 fins
Mpmcb mcb sq0 mc_p vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                  $ mcb = nor(s1, s0): series PMOS
Mnmca mcb sq1 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                   $ mcb = nor(s1, s0): parallel NMOS
Mnmcb mcb sq0 vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}                   $ mcb = nor(s1, s0): parallel NMOS
Mpmc mc mcb vdd vdd pmos_lvt l=20n nfin=3 asej={3*sdj_a} adej={3*sdj_a} psej={3*sdj_p} pdej={3*sdj_p}                     $ mc into F3 of presc45 (nfin 3 + 2 of gates) in under 20 ps
Mnmc mc mcb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                     $ mc into F3 of presc45 (nfin 3 + 2 of gates) in under 20 ps
* fb: tc retimed on pclk by a TSPC flop (its qb = not tc), then an inverter to the PFD
Mpfb fb fbb vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}                     $ drives the PFD's fb input (two inverter inputs of nfin 2) and wire
Mnfb fb fbb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}                     $ drives the PFD's fb input (two inverter inputs of nfin 2) and wire
* the 4/5 prescaler
Xc0 dc0 ck c0 vdd vss tspc_dff                                $ program counter bit 0
Xc1 dc1 ck c1 vdd vss tspc_dff                                $ program counter bit 1
Xc2 dc2 ck c2 vdd vss tspc_dff                                $ program counter bit 2
Xs0 ds0 ck sq0 vdd vss tspc_dff                               $ swallow counter bit 0
Xs1 ds1 ck sq1 vdd vss tspc_dff                               $ swallow counter bit 1
Xfb tc ck fbb vdd vss tspc_dff                                $ retime flop: fb edges carry only the pclk-to-ck-to-q delay
Xp clk mc pclk vdd vss presc45                                $ 4/5 prescaler, out = pclk
* wire load on every internal net
Cc0 c0 vss {cw}
Cc0b c0b vss {cw}
Cc1 c1 vss {cw}
Cc1b c1b vss {cw}
Cc2 c2 vss {cw}
Cc2b c2b vss {cw}
Cck ck vss {cw}
Cckb ckb vss {cw}
Cd0_n1 d0_n1 vss {cw}
Cd0_n2 d0_n2 vss {cw}
Cd0_p d0_p vss {cw}
Cd1_n1 d1_n1 vss {cw}
Cd1_n2 d1_n2 vss {cw}
Cd1_p d1_p vss {cw}
Cd2_n1 d2_n1 vss {cw}
Cd2_n2 d2_n2 vss {cw}
Cd2_p d2_p vss {cw}
Cdc0 dc0 vss {cw}
Cdc1 dc1 vss {cw}
Cdc2 dc2 vss {cw}
Cds0 ds0 vss {cw}
Cds1 ds1 vss {cw}
Ce0_n1 e0_n1 vss {cw}
Ce0_n2 e0_n2 vss {cw}
Ce0_n3 e0_n3 vss {cw}
Ce0_p e0_p vss {cw}
Ce1_n1 e1_n1 vss {cw}
Ce1_n2 e1_n2 vss {cw}
Ce1_n3 e1_n3 vss {cw}
Ce1_p e1_p vss {cw}
Cfbb fbb vss {cw}
Ck k vss {cw}
Ck_p k_p vss {cw}
Ckb kb vss {cw}
Cld_p ld_p vss {cw}
Cload load vss {cw}
Cloadb loadb vss {cw}
Cm1 m1 vss {cw}
Cm1_n1 m1_n1 vss {cw}
Cm1_n2 m1_n2 vss {cw}
Cm1_p m1_p vss {cw}
Cm2 m2 vss {cw}
Cm2_n1 m2_n1 vss {cw}
Cm2_n2 m2_n2 vss {cw}
Cm2_p m2_p vss {cw}
Cmc mc vss {cw}
Cmc_p mc_p vss {cw}
Cmcb mcb vss {cw}
Crstn rstn vss {cw}
Csq0 sq0 vss {cw}
Csq0b sq0b vss {cw}
Csq1 sq1 vss {cw}
Ctc tc vss {cw}
Ctc_p1 tc_p1 vss {cw}
Ctc_p2 tc_p2 vss {cw}
Cfb fb vss {cw}
Cpclk pclk vss {cw}
.ends divider
