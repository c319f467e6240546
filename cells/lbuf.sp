.subckt lbuf in out vdd vss
Npi mid in vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nni mid in vss vss nmos_lvt l=20n nfin=2      $ standard input
Cmid mid vss {0.15f*kc}
Npo out mid vdd vdd pmos_lvt l=20n nfin=5     $ drives up to four standard inputs
Nno out mid vss vss nmos_lvt l=20n nfin=5     $ drives up to four standard inputs
Cout out vss {0.15f*kc}
.ends
