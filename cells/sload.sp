.subckt sload in vdd vss
Nn vss in vss vss nmos_lvt l=20n nfin=48         $ the four sampler footers of edet
.ends sload
