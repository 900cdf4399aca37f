* A device line whose junction parameters are for another fin count: tests/junctions.sh must report it.
M1 d g s b pmos_lvt l=20n nfin=4 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
