* A device line without junction parameters: tests/junctions.sh must report it.
M1 d g s b nmos_lvt l=20n nfin=2
