.subckt rx in out vdd vss
Npin n1 in vdd vdd pmos_lvt l=20n nfin=2   $ input gate kept small for the 100 ohm source and the tree end
Nnin n1 in vss vss nmos_lvt l=20n nfin=2   $ input gate kept small for the 100 ohm source and the tree end
Cn1 n1 vss {0.15f*kc}

Npout out n1 vdd vdd pmos_lvt l=20n nfin=8 $ drives four standard inputs with a sharp edge
Nnout out n1 vss vss nmos_lvt l=20n nfin=8 $ drives four standard inputs with a sharp edge
Cout out vss {0.15f*kc}
.ends
