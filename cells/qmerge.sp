.subckt qmerge a ena b enb p vdd vss

* ENTRY GATES
* stop cuts the output pulse to a fixed width. Every pass through the units and the fine
* stage widens the pulse a little, and four passes a period would otherwise add up to more
* than the gap between taps at the slow corner.
Npa na a vdd vdd pmos_lvt l=20n nfin=1      $ trailing edge only, stop usually pulls na up first
Npea na ena vdd vdd pmos_lvt l=20n nfin=2   $ holds na high when the entry is shut
Npsa na stop vdd vdd pmos_lvt l=20n nfin=6  $ ends the pulse against the drivers' gates
Nna na a sa vss nmos_lvt l=20n nfin=4       $ leading edge, wide for a short entry
Nnea sa ena ta vss nmos_lvt l=20n nfin=6    $ wide foot so the stack pulls na down fast
Nnsa ta stop vss vss nmos_lvt l=20n nfin=8  $ wide foot so the stack pulls na down fast
Cna na vss {0.15f*kc}
Csa sa vss {0.15f*kc}
Cta ta vss {0.15f*kc}

Npb nb b vdd vdd pmos_lvt l=20n nfin=1      $ trailing edge only, stop usually pulls nb up first
Npeb nb enb vdd vdd pmos_lvt l=20n nfin=2   $ holds nb high when the entry is shut
Npsb nb stop vdd vdd pmos_lvt l=20n nfin=6  $ ends the pulse against the drivers' gates
Nnb nb b sb vss nmos_lvt l=20n nfin=4       $ leading edge, wide for a short entry
Nneb sb enb tb vss nmos_lvt l=20n nfin=6    $ wide foot so the stack pulls nb down fast
Nnsb tb stop vss vss nmos_lvt l=20n nfin=8  $ wide foot so the stack pulls nb down fast
Cnb nb vss {0.15f*kc}
Csb sb vss {0.15f*kc}
Ctb tb vss {0.15f*kc}

* MERGE AND DRIVE
Npma p na vdd vdd pmos_lvt l=20n nfin=12    $ leading edge into 16 entry gates and the step loads
Npmb p nb vdd vdd pmos_lvt l=20n nfin=12    $ leading edge into 16 entry gates and the step loads
Nnma p na sm vss nmos_lvt l=20n nfin=8      $ trailing edge against the step loads
Nnmb sm nb vss vss nmos_lvt l=20n nfin=8    $ trailing edge against the step loads
Cp p vss {0.15f*kc}
Csm sm vss {0.15f*kc}

* WIDTH
* stop falls a fixed time after p rises and holds both entry gates shut until p has fallen
* and the chain has recovered, so an input pulse up to twice this width gives one output.
Npw1 w1 p vdd vdd pmos_lvt l=20n nfin=1     $ width delay
Nnw1 w1 p vss vss nmos_lvt l=20n nfin=2     $ width delay, starts on the slow edge of p
Cw1 w1 vss {0.15f*kc}
Npw2 w2 w1 vdd vdd pmos_lvt l=20n nfin=3    $ width delay into the stop inverter
Nnw2 w2 w1 vss vss nmos_lvt l=20n nfin=1    $ width delay
Cw2 w2 vss {0.15f*kc}
Npw3 stop w2 vdd vdd pmos_lvt l=20n nfin=6  $ two entry gate stacks
Nnw3 stop w2 vss vss nmos_lvt l=20n nfin=6  $ two entry gate stacks
Cstop stop vss {0.15f*kc}
.ends
