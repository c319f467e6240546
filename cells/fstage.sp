.subckt fstage in l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 out vdd vss

* INVERTER CHAIN
* Npa is stronger than Nna, so the x loads delay the trailing edge of the pulse slightly more
* than the leading one. This makes up for x and y not quite reaching the rail at code 16 when
* the pulse is narrow.
Npa x in vdd vdd pmos_lvt l=20n nfin=5     $ leading edge into the x loads
Nna x in vss vss nmos_lvt l=20n nfin=3     $ trailing edge, weaker to widen the pulse
Npb y x vdd vdd pmos_lvt l=20n nfin=5      $ trailing edge into the y loads
Nnb y x vss vss nmos_lvt l=20n nfin=5      $ leading edge into the y loads
Npo out y vdd vdd pmos_lvt l=20n nfin=4    $ pm: four standard inputs
Nno out y vss vss nmos_lvt l=20n nfin=4    $ pm: four standard inputs
Cx x vss {0.15f*kc}
Cy y vss {0.15f*kc}
Cout out vss {0.15f*kc}

* SWITCHED LOADS
* Even loads sit on x and odd loads on y, so every code splits its loads evenly.
xl0 x l0 vdd vss fstage_x
xl1 y l1 vdd vss fstage_y
xl2 x l2 vdd vss fstage_x
xl3 y l3 vdd vss fstage_y
xl4 x l4 vdd vss fstage_x
xl5 y l5 vdd vss fstage_y
xl6 x l6 vdd vss fstage_x
xl7 y l7 vdd vss fstage_y
xl8 x l8 vdd vss fstage_x
xl9 y l9 vdd vss fstage_y
xl10 x l10 vdd vss fstage_x
xl11 y l11 vdd vss fstage_y
xl12 x l12 vdd vss fstage_x
xl13 y l13 vdd vss fstage_y
xl14 x l14 vdd vss fstage_x
xl15 y l15 vdd vss fstage_y
.ends

* LOADS
* A transmission gate connects the gate load, so the load follows the node over the whole
* swing at every corner. There is no keeper. A switch only opens or closes while the stage is
* empty, so the far side of an open switch keeps the node's rest level, and closing it does
* not disturb the node.
.subckt fstage_x node l vdd vss
Nnl lb l vss vss nmos_lvt l=20n nfin=1     $ local complement of l
Npl lb l vdd vdd pmos_lvt l=20n nfin=1     $ local complement of l
Nsn node l c vss nmos_lvt l=20n nfin=1     $ low part of the swing only
Nsp node lb c vdd pmos_lvt l=20n nfin=2    $ passes the rising leading edge
Ncap vdd c vdd vdd pmos_lvt l=20n nfin=2   $ gate load, sets the step
Clb lb vss {0.15f*kc}
Cc c vss {0.15f*kc}
.ends

.subckt fstage_y node l vdd vss
Nnl lb l vss vss nmos_lvt l=20n nfin=1     $ local complement of l
Npl lb l vdd vdd pmos_lvt l=20n nfin=1     $ local complement of l
Nsn node l c vss nmos_lvt l=20n nfin=2     $ passes the falling leading edge
Nsp node lb c vdd pmos_lvt l=20n nfin=1    $ high part of the swing only
Ncap vss c vss vss nmos_lvt l=20n nfin=4   $ gate load, larger because y is driven harder
Clb lb vss {0.15f*kc}
Cc c vss {0.15f*kc}
.ends
