.subckt pload in vdd vss
* Idle entry gates see p0 with their drains held at a rail, so the dummy holds its drains the same way.
Npg dp in vdd vdd pmos_lvt l=20n nfin=34     $ 32 entry gate pmos and the sbuf input
Nph dp vss vdd vdd pmos_lvt l=20n nfin=1     $ holds dp high, as en low holds eb
Nng dn in vss vss nmos_lvt l=20n nfin=34     $ 32 entry gate nmos and the sbuf input
Nnh dn vdd vss vss nmos_lvt l=20n nfin=1     $ holds dn low
Cdp dp vss {0.15f*kc}
Cdn dn vss {0.15f*kc}
.ends
