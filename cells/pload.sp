.subckt pload in vdd vss
* An idle entry gate sees p0 with eb held high and es floating, and its nmos then carries less
* gate charge than one with its drain low. The dummy holds its nodes the same way. With the rinv
* input beside it, it matches the load of the mirror line and sbuf on p0.
Npg dp in vdd vdd pmos_lvt l=20n nfin=34     $ 32 entry gate pmos and the sbuf input
Nph dp vss vdd vdd pmos_lvt l=20n nfin=1     $ holds dp high, as en low holds eb
Nni dp in ds vss nmos_lvt l=20n nfin=31      $ 31 idle entry gate nmos
Nng dn in vss vss nmos_lvt l=20n nfin=3      $ selected entry gate nmos and the sbuf input
Nnh dn vdd vss vss nmos_lvt l=20n nfin=1     $ holds dn low
Cdp dp vss {0.15f*kc}
Cds ds vss {31*0.15f*kc}                    $ wire of the 31 es nodes
Cdn dn vss {0.15f*kc}
.ends
