.subckt tapload in vdd vss
Np nd in vdd vdd pmos_lvt l=20n nfin=1     $ edet sampler data input
Nn nd in vss vss nmos_lvt l=20n nfin=1     $ edet sampler data input
Cnd nd vss {0.15f*kc}
.ends
