* sampler_load: the clock-side input devices of one lane's sampler, the load that a phase buffer
* drives (architecture, Blocks: tail NMOS nfin 8 + 4 precharge PMOS nfin 2, real gates).
*
* Ports
*   in         the sampling clock (from phbuf out)
*   vdd vss
*
* The lane's sampler is a StrongARM latch. Its five clocked devices are here at full size: the
* tail Mt and the four precharge PMOS, with their drains on the latch's discharging nodes, so the
* clock sees their real gate, overlap and Miller charge. The data pair (Md1, Md2, gates at the
* data's level, here vdd) takes the tail current to the two input-pair drains p and n, which
* swing rail to rail each cycle as the latch's nodes do. The precharge devices of the two
* outputs (Mpc3, Mpc4) sit on p and n too: the latch's cross-coupled devices are left out, as
* they are not the clock's load, and the outputs swing with p and n.
.subckt sampler_load in vdd vss
Mt tl in vss vss nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p} $ sampler tail, clocked: the lane's regeneration current
Md1 p vdd tl vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p} $ data pair, half the tail each
Md2 n vdd tl vss nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p} $ data pair, other side
Mpc1 p in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ precharge of input-pair drain p
Mpc2 n in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ precharge of input-pair drain n
Mpc3 p in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ precharge of output op (on p here: op swings with p)
Mpc4 n in vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p} $ precharge of output on (on n here: on swings with n)
Ccw_tl tl vss {cw}
Ccw_p p vss {cw}
Ccw_n n vss {cw}
Ccw_in in vss {cw}
.ends sampler_load
