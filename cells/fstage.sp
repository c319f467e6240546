.subckt fstage in l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 out vdd vss

* INVERTER CHAIN
* The loads are spread over four nodes of both polarities. All of them on one node would add
* a delay close to the pulse width, and that node would not finish its swing before the
* trailing edge arrived.
Np1 x1 in vdd vdd pmos_lvt l=20n nfin=4      $ drives four loads on x1
Nn1 x1 in vss vss nmos_lvt l=20n nfin=4      $ drives four loads on x1
Np2 y1 x1 vdd vdd pmos_lvt l=20n nfin=4      $ drives four loads on y1
Nn2 y1 x1 vss vss nmos_lvt l=20n nfin=4      $ drives four loads on y1
Np3 x2 y1 vdd vdd pmos_lvt l=20n nfin=4      $ drives four loads on x2
Nn3 x2 y1 vss vss nmos_lvt l=20n nfin=4      $ drives four loads on x2
Np4 y2 x2 vdd vdd pmos_lvt l=20n nfin=4      $ drives four loads on y2
Nn4 y2 x2 vss vss nmos_lvt l=20n nfin=4      $ drives four loads on y2
Npo out y2 vdd vdd pmos_lvt l=20n nfin=4     $ pm: four standard inputs
Nno out y2 vss vss nmos_lvt l=20n nfin=4     $ pm: four standard inputs
Cx1 x1 vss {0.15f*kc}
Cy1 y1 vss {0.15f*kc}
Cx2 x2 vss {0.15f*kc}
Cy2 y2 vss {0.15f*kc}
Cout out vss {0.15f*kc}

* SWITCHED LOADS
* Load j sits on node j mod 4, so that every code spreads its loads evenly over the chain.
xl0 x1 l0 vdd vss fstage_low
xl1 y1 l1 vdd vss fstage_high
xl2 x2 l2 vdd vss fstage_low
xl3 y2 l3 vdd vss fstage_end
xl4 x1 l4 vdd vss fstage_low
xl5 y1 l5 vdd vss fstage_high
xl6 x2 l6 vdd vss fstage_low
xl7 y2 l7 vdd vss fstage_end
xl8 x1 l8 vdd vss fstage_low
xl9 y1 l9 vdd vss fstage_high
xl10 x2 l10 vdd vss fstage_low
xl11 y2 l11 vdd vss fstage_end
xl12 x1 l12 vdd vss fstage_low
xl13 y1 l13 vdd vss fstage_high
xl14 x2 l14 vdd vss fstage_low
xl15 y2 l15 vdd vss fstage_end
.ends

* LOADS
* The switch is a transmission gate, so a load slows both edges of the pulse. The keeper holds
* the far side of an open switch at the node's rest level, so that a code change never
* disturbs the node. The gate load of a node that rests low is an nmos and that of a node that
* rests high is a pmos. Both weigh more on the trailing edge, which makes up for the slow
* nodes narrowing the pulse.
.subckt fstage_low node l vdd vss
Nib lb l vss vss nmos_lvt l=20n nfin=1     $ local complement of l
Npb lb l vdd vdd pmos_lvt l=20n nfin=1     $ local complement of l
Nsn node l c vss nmos_lvt l=20n nfin=2     $ switch, low resistance against the gate load
Nsp node lb c vdd pmos_lvt l=20n nfin=2    $ switch, low resistance against the gate load
Nk c lb vss vss nmos_lvt l=20n nfin=1       $ keeper, smallest
Ncap vss c vss vss nmos_lvt l=20n nfin=2  $ gate load, sets the step
Clb lb vss {0.15f*kc}
Cc c vss {0.15f*kc}
.ends

.subckt fstage_high node l vdd vss
Nib lb l vss vss nmos_lvt l=20n nfin=1     $ local complement of l
Npb lb l vdd vdd pmos_lvt l=20n nfin=1     $ local complement of l
Nsn node l c vss nmos_lvt l=20n nfin=2     $ switch, low resistance against the gate load
Nsp node lb c vdd pmos_lvt l=20n nfin=2    $ switch, low resistance against the gate load
Nk c l vdd vdd pmos_lvt l=20n nfin=1        $ keeper, smallest
Ncap vdd c vdd vdd pmos_lvt l=20n nfin=2  $ gate load, sets the step
Clb lb vss {0.15f*kc}
Cc c vss {0.15f*kc}
.ends

* y2 drives the output inverter, whose delay depends less on its input slope than that of the
* chain inverters, so its loads are one fin larger to keep the steps even.
.subckt fstage_end node l vdd vss
Nib lb l vss vss nmos_lvt l=20n nfin=1     $ local complement of l
Npb lb l vdd vdd pmos_lvt l=20n nfin=1     $ local complement of l
Nsn node l c vss nmos_lvt l=20n nfin=2     $ switch, low resistance against the gate load
Nsp node lb c vdd pmos_lvt l=20n nfin=2    $ switch, low resistance against the gate load
Nk c l vdd vdd pmos_lvt l=20n nfin=1        $ keeper, smallest
Ncap vdd c vdd vdd pmos_lvt l=20n nfin=3  $ gate load, one fin more for even steps
Clb lb vss {0.15f*kc}
Cc c vss {0.15f*kc}
.ends
