.subckt sapd clk d late vdd vss

* INPUT BUFFERS
* Both inputs see the same gate and the same buffer load, so their edges reach the sense
* amplifier with equal delay and slope.
Npc1 cb clk vdd vdd pmos_lvt l=20n nfin=2     $ standard clock input
Nnc1 cb clk vss vss nmos_lvt l=20n nfin=2     $ standard clock input
Npc2 a cb vdd vdd pmos_lvt l=20n nfin=3       $ input device and three precharge gates
Nnc2 a cb vss vss nmos_lvt l=20n nfin=3       $ input device and three precharge gates
Ccb cb vss {0.15f*kc}
Ca a vss {0.15f*kc}
Npd1 db d vdd vdd pmos_lvt l=20n nfin=2       $ standard clock input
Nnd1 db d vss vss nmos_lvt l=20n nfin=2       $ standard clock input
Npd2 b db vdd vdd pmos_lvt l=20n nfin=3       $ input device and three precharge gates
Nnd2 b db vss vss nmos_lvt l=20n nfin=3       $ input device and three precharge gates
Cdb db vss {0.15f*kc}
Cb b vss {0.15f*kc}

* SENSE AMPLIFIER
* The two inputs are alike. Each switches its own half, so the side whose edge comes first pulls
* its output low and the cross-coupled pair holds it. There is no clocked tail, which keeps the
* timing offset near zero at every corner. A node is precharged only while a and b are both low.
Nia sa a vss vss nmos_lvt l=20n nfin=2        $ input device, twice the pmos of the pair
Nib sb b vss vss nmos_lvt l=20n nfin=2        $ input device, twice the pmos of the pair
Nla p q sa vss nmos_lvt l=20n nfin=2          $ regenerative pair
Nlb q p sb vss nmos_lvt l=20n nfin=2          $ regenerative pair
Npa p q vdd vdd pmos_lvt l=20n nfin=1         $ regenerative pair
Npb q p vdd vdd pmos_lvt l=20n nfin=1         $ regenerative pair
Nra1 ra a vdd vdd pmos_lvt l=20n nfin=1       $ precharge of p
Nra2 p b ra vdd pmos_lvt l=20n nfin=1         $ precharge of p
Nrb1 rb b vdd vdd pmos_lvt l=20n nfin=1       $ precharge of q
Nrb2 q a rb vdd pmos_lvt l=20n nfin=1         $ precharge of q
Nsa1 xa a vdd vdd pmos_lvt l=20n nfin=1       $ precharge of sa
Nsa2 sa b xa vdd pmos_lvt l=20n nfin=1        $ precharge of sa
Nsb1 xb b vdd vdd pmos_lvt l=20n nfin=1       $ precharge of sb
Nsb2 sb a xb vdd pmos_lvt l=20n nfin=1        $ precharge of sb
Npk kb sb vdd vdd pmos_lvt l=20n nfin=1       $ balances the latch enable on sa
Nnk kb sb vss vss nmos_lvt l=20n nfin=1       $ balances the latch enable on sa
Csa sa vss {0.15f*kc}
Csb sb vss {0.15f*kc}
Cp p vss {0.15f*kc}
Cq q vss {0.15f*kc}
Cra ra vss {0.15f*kc}
Crb rb vss {0.15f*kc}
Cxa xa vss {0.15f*kc}
Cxb xb vss {0.15f*kc}
Ckb kb vss {0.15f*kc}

* OUTPUT LATCH
* p can only fall after a clk edge, but q falls on any d edge. The reset therefore also needs
* sa low, which holds from the clk edge until the amplifier is re-armed. A d edge that comes
* after a short clk pulse (the trim detector's pm) has ended finds sa high and does not reach
* late, while a slow decision still does.
Nsp1 s p vdd vdd pmos_lvt l=20n nfin=1        $ one gate
Nsp2 s r vdd vdd pmos_lvt l=20n nfin=1        $ one gate
Nsn1 s p sm vss nmos_lvt l=20n nfin=1         $ one gate
Nsn2 sm r vss vss nmos_lvt l=20n nfin=1       $ one gate
Nrp1 rx sa vdd vdd pmos_lvt l=20n nfin=1      $ smallest load on sa
Nrp2 r q rx vdd pmos_lvt l=20n nfin=1         $ one gate
Nrp3 r s vdd vdd pmos_lvt l=20n nfin=1        $ one gate
Nrn1 r q rm vss nmos_lvt l=20n nfin=1         $ one gate
Nrn2 r sa rm vss nmos_lvt l=20n nfin=1        $ smallest load on sa
Nrn3 rm s vss vss nmos_lvt l=20n nfin=1       $ one gate
Cs s vss {0.15f*kc}
Cr r vss {0.15f*kc}
Crx rx vss {0.15f*kc}
Csm sm vss {0.15f*kc}
Crm rm vss {0.15f*kc}
Npo late r vdd vdd pmos_lvt l=20n nfin=2      $ drives the retiming flop
Nno late r vss vss nmos_lvt l=20n nfin=2      $ drives the retiming flop
Clate late vss {0.15f*kc}
.ends
