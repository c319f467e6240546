.subckt cunit zbin p en zbout tap vdd vss

* ENTRY GATE
* en sits above p in the stack, so p0 toggling in an idle unit never pulls charge off eb.
Npp eb p vdd vdd pmos_lvt l=20n nfin=1     $ fixed p input load
Npe eb en vdd vdd pmos_lvt l=20n nfin=1    $ fixed en input load
Nne eb en es vss nmos_lvt l=20n nfin=1     $ fixed en input load
Nnp es p vss vss nmos_lvt l=20n nfin=1     $ fixed p input load
Ceb eb vss {0.15f*kc}
Ces es vss {0.15f*kc}

* TAP GATE
* Pulses narrower than about 23 ps at tt (32 ps at ss) shrink a little in every unit and die. The
* stacks are set so that wider pulses grow by about 0.5 ps a unit instead.
Npz tap zbin vdd vdd pmos_lvt l=20n nfin=1   $ leading edge, one fin for a slow u
Npb tap eb vdd vdd pmos_lvt l=20n nfin=6     $ entry edge, wins back the width lost in the entry stack
Nnz tap zbin ts vss nmos_lvt l=20n nfin=1    $ trailing edge
Nnb ts eb vss vss nmos_lvt l=20n nfin=3      $ wide foot balances the stack against Npz
Ctap tap vss {0.15f*kc}
Cts ts vss {0.15f*kc}

* CHAIN GATE
Npt zbout tap vdd vdd pmos_lvt l=20n nfin=1  $ trailing edge
Npv zbout vdd vdd vdd pmos_lvt l=20n nfin=5  $ always off, its drain load sets u
Nnt zbout tap zs vss nmos_lvt l=20n nfin=1   $ leading edge
Nnv zs vdd vss vss nmos_lvt l=20n nfin=5     $ foot makes the stack a little stronger than Npt
Czbout zbout vss {0.15f*kc}
Czs zs vss {0.15f*kc}
.ends

* One zbin input, for the end of a line
.subckt cunit_zbload in vdd vss
Np nd in vdd vdd pmos_lvt l=20n nfin=1       $ as Npz
Nn nd in vss vss nmos_lvt l=20n nfin=1       $ as Nnz
Cnd nd vss {0.15f*kc}
.ends
