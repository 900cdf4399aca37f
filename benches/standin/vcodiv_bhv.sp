* Phase-domain behavioural ring and divider (bench only): the split run's stand-in of vco + divider,
* its frequency curve fitted at the corner from the bench's own ring measurement: the five points
* (fv0, ff0) .. (fv4, ff4) (V, Hz), with NDIV and FREF, are .params of the deck that includes it.
* State: tau, the time (in ns) by which fb leads an ideal fref clock.
*   d(tau)/dt = f(vctrl)/(N fref) - 1        (f from the fitted table, clamped to its ends)
*   fb = vdd (1 + tanh(70 sin(2 pi fref (t + tau))))/2    -> about 20 ps edges at 250 MHz
* The edges are then driven through two bench inverters so that the pfd sees a real gate's edge.
.subckt vcodiv_bhv vctrl fb vdd vss
* tau is a voltage on 1 pF fed by 1 mA per unit of frequency error: 1 V a ns (a 1 F capacitor
* would put 1e12 S on the node and spoil the matrix).
Ctau tau vss 1p
Rtau tau vss 1e15
Btau vss tau I = 1e-3*(pwl(v(vctrl), fv0, ff0, fv1, ff1, fv2, ff2, fv3, ff3, fv4, ff4)/({NDIV}*{FREF}) - 1)
Bfb fbi vss V = v(vdd)*(0.5+0.5*tanh(70*sin(6.283185307179586*{FREF}*(time + 1e-9*v(tau)))))
NMp1 fbm fbi vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
NMn1 fbm fbi vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
NMp2 fb fbm vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
NMn2 fb fbm vss vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
.ends vcodiv_bhv
