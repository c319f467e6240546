* One coarse unit's zbin input (its Npz and Nnz), for the end of a line
.subckt zbload in vdd vss
Np nd in vdd vdd pmos_lvt l=20n nfin=1       $ as cunit's Npz
Nn nd in vss vss nmos_lvt l=20n nfin=1       $ as cunit's Nnz
Cnd nd vss {0.15f*kc}
.ends
