.subckt sbuf in out vdd vss
Npi nb in vdd vdd pmos_lvt l=20n nfin=2          $ standard input
Nni nb in vss vss nmos_lvt l=20n nfin=2          $ standard input
Cnb nb vss {0.15f*kc}
Npo out nb vdd vdd pmos_lvt l=20n nfin=16        $ sampling edge into four footers of nfin 12
Nno out nb vss vss nmos_lvt l=20n nfin=4         $ falling edge is not timed
Cout out vss {0.15f*kc}
.ends sbuf
