.subckt rx in out vdd vss
* The first stage switches well below mid-supply on a rising input and drives a small stage,
* so n1 falls while the input is still on the lower half of its edge. The source ramp and the
* tree end differ mostly in their upper halves, so the rising delay hardly depends on which of
* them drives the input. The falling edge is about 5 ps slower and is not timed.
Npin n1 in vdd vdd pmos_lvt l=20n nfin=3     $ weak pull-up sets the threshold low
Nnin n1 in vss vss nmos_lvt l=20n nfin=12    $ n1 falls early on a rising input
Cn1 n1 vss {0.15f*kc}
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=3      $ light load on n1
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=3      $ light load on n1
Cn2 n2 vss {0.15f*kc}
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=4      $ taper to the output stage
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=4      $ taper to the output stage
Cn3 n3 vss {0.15f*kc}
Npout out n3 vdd vdd pmos_lvt l=20n nfin=8   $ drives four standard inputs with a sharp edge
Nnout out n3 vss vss nmos_lvt l=20n nfin=8   $ drives four standard inputs with a sharp edge
Cout out vss {0.15f*kc}
.ends
