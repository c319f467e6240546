.subckt gload in vdd vss
* one standard clock input: inverter gate, nfin 2 each side
Np nd in vdd vdd pmos_lvt l=20n nfin=2
Nn nd in vss vss nmos_lvt l=20n nfin=2
Cnd nd vss {0.15f*kc}
.ends
