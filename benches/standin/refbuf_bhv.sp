* Stand-in of refbuf (bench only): a plain inverter pair, used until the block existed. Ports as spice/refbuf.sp.
.subckt refbuf_bhv in out vdd vss
NMp1 m in vdd vdd pmos_lvt l=20n nfin=4
NMn1 m in vss vss nmos_lvt l=20n nfin=4
NMp2 out m vdd vdd pmos_lvt l=20n nfin=8
NMn2 out m vss vss nmos_lvt l=20n nfin=8
.ends refbuf_bhv
