.subckt qmerge a ena b enb p vdd vss

* ENTRY GATES
* stop cuts the output pulse to a fixed width. Every pass through the units and the fine
* stage widens the pulse a little, and four passes a period would otherwise add up to more
* than the gap between taps at the slow corner.
Npa na a vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Npea na ena vdd vdd pmos_lvt l=20n nfin=2   $ holds na high when the entry is shut
Npsa na stop vdd vdd pmos_lvt l=20n nfin=2  $ ends the pulse
Nna na a sa vss nmos_lvt l=20n nfin=2       $ standard input
Nnea sa ena ta vss nmos_lvt l=20n nfin=4    $ wide foot so the stack pulls na down fast
Nnsa ta stop vss vss nmos_lvt l=20n nfin=6  $ wide foot so the stack pulls na down fast
Cna na vss {0.15f*kc}
Csa sa vss {0.15f*kc}
Cta ta vss {0.15f*kc}

Npb nb b vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Npeb nb enb vdd vdd pmos_lvt l=20n nfin=2   $ holds nb high when the entry is shut
Npsb nb stop vdd vdd pmos_lvt l=20n nfin=2  $ ends the pulse
Nnb nb b sb vss nmos_lvt l=20n nfin=2       $ standard input
Nneb sb enb tb vss nmos_lvt l=20n nfin=4    $ wide foot so the stack pulls nb down fast
Nnsb tb stop vss vss nmos_lvt l=20n nfin=6  $ wide foot so the stack pulls nb down fast
Cnb nb vss {0.15f*kc}
Csb sb vss {0.15f*kc}
Ctb tb vss {0.15f*kc}

* MERGE AND DRIVE
Npma p na vdd vdd pmos_lvt l=20n nfin=8     $ leading edge into 16 entry gates
Npmb p nb vdd vdd pmos_lvt l=20n nfin=8     $ leading edge into 16 entry gates
Nnma p na sm vss nmos_lvt l=20n nfin=4      $ trailing edge
Nnmb sm nb vss vss nmos_lvt l=20n nfin=4    $ trailing edge
Cp p vss {0.15f*kc}
Csm sm vss {0.15f*kc}

* WIDTH
* stop falls a fixed time after p rises and holds both entry gates shut until p has fallen
* and the chain has recovered, so an input pulse up to twice this width gives one output.
Npw1 w1 p vdd vdd pmos_lvt l=20n nfin=1     $ width delay
Nnw1 w1 p vss vss nmos_lvt l=20n nfin=1     $ width delay
Cw1 w1 vss {0.15f*kc}
Npw2 w2 w1 vdd vdd pmos_lvt l=20n nfin=1    $ width delay
Nnw2 w2 w1 vss vss nmos_lvt l=20n nfin=1    $ width delay
Cw2 w2 vss {0.15f*kc}
Npw3 stop w2 vdd vdd pmos_lvt l=20n nfin=2  $ two entry gate stacks
Nnw3 stop w2 vss vss nmos_lvt l=20n nfin=2  $ two entry gate stacks
Cstop stop vss {0.15f*kc}
.ends
