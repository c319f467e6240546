.subckt pgen ck run pass p0 pr vdd vss
* CLOCK INPUT
Npck ckb ck vdd vdd pmos_lvt l=20n nfin=2      $ standard clock input
Nnck ckb ck vss vss nmos_lvt l=20n nfin=2      $ standard clock input
Cckb ckb vss {0.15f*kc}
Npt ckt ckb vdd vdd pmos_lvt l=20n nfin=6      $ rising ckt starts both pulses
Nnt ckt ckb vss vss nmos_lvt l=20n nfin=3      $ falling ckt is off the pulse path
Cckt ckt vss {0.15f*kc}

* WIDTH DELAY
* d1 rises with ck and stays high while run = 0, which holds ckd low and stops both pulses.
Npr d1 run vdd vdd pmos_lvt l=20n nfin=2       $ standard control input
Npc d1 ckb vdd vdd pmos_lvt l=20n nfin=2       $ drives the width resistor
Nnc d1 ckb dr vss nmos_lvt l=20n nfin=2        $ resets the delay while ck is low
Nnr dr run vss vss nmos_lvt l=20n nfin=2       $ standard control input
Cd1 d1 vss {0.15f*kc}
Cdr dr vss {0.15f*kc}

* Most of the width comes from this resistor into gate capacitance. An RC delay spreads much less
* over the corners than a gate delay, which keeps the width inside 25 to 45 ps at ss and ff.
Rwd d1 e1 {9k*kr}
Ce1 e1 vss {0.15f*kc}
Npl el e1 vdd vdd pmos_lvt l=20n nfin=8        $ width capacitance
Nnl el e1 vss vss nmos_lvt l=20n nfin=8        $ width capacitance
Cel el vss {0.15f*kc}

* DELAY TAILS
Np4 ckd e1 vdd vdd pmos_lvt l=20n nfin=3       $ p0 tail
Nn4 ckd e1 vss vss nmos_lvt l=20n nfin=3       $ p0 tail
Cckd ckd vss {0.15f*kc}
Nppb passb pass vdd vdd pmos_lvt l=20n nfin=2  $ standard control input
Nnpb passb pass vss vss nmos_lvt l=20n nfin=2  $ standard control input
Cpassb passb vss {0.15f*kc}
Np6 ckdm passb vdd vdd pmos_lvt l=20n nfin=6   $ pr tail, series pmos doubled
Np5 ckdp e1 ckdm vdd pmos_lvt l=20n nfin=6     $ pr tail, series pmos doubled
Nn5 ckdp e1 vss vss nmos_lvt l=20n nfin=4      $ pr tail, matches the p0 tail threshold
Nn6 ckdp passb vss vss nmos_lvt l=20n nfin=3   $ holds ckdp low while pass = 0
Cckdm ckdm vss {0.15f*kc}
Cckdp ckdp vss {0.15f*kc}

* P0 GATE
Npa0 p0b ckt vdd vdd pmos_lvt l=20n nfin=4     $ trailing edge
Npb0 p0b ckd vdd vdd pmos_lvt l=20n nfin=4     $ trailing edge
Nna0 p0b ckt s0 vss nmos_lvt l=20n nfin=7      $ leading edge, drives the p0 driver
Nnb0 s0 ckd vss vss nmos_lvt l=20n nfin=7      $ leading edge, drives the p0 driver
Cp0b p0b vss {0.15f*kc}
Cs0 s0 vss {0.15f*kc}
Npp0 p0 p0b vdd vdd pmos_lvt l=20n nfin=16     $ leading edge into 32 entry gates and sbuf
Nnp0 p0 p0b vss vss nmos_lvt l=20n nfin=12     $ trailing edge into 32 entry gates and sbuf
Cp0 p0 vss {0.15f*kc}

* PR GATE
* The pr path is the p0 path at half size with half its load, so that the two track over the corners.
Npar prb ckt vdd vdd pmos_lvt l=20n nfin=2     $ half of the p0 gate
Npbr prb ckdp vdd vdd pmos_lvt l=20n nfin=2    $ half of the p0 gate
Nnar prb ckt sr vss nmos_lvt l=20n nfin=4      $ half of the p0 gate
Nnbr sr ckdp vss vss nmos_lvt l=20n nfin=4     $ half of the p0 gate
Cprb prb vss {0.15f*kc}
Csr sr vss {0.15f*kc}
Nppr pr prb vdd vdd pmos_lvt l=20n nfin=8      $ half of the p0 driver
Nnpr pr prb vss vss nmos_lvt l=20n nfin=6      $ half of the p0 driver
Cpr pr vss {0.15f*kc}
Nplr lr pr vdd vdd pmos_lvt l=20n nfin=9       $ with the replica rx (15 fins), half of the p0 load
Nnlr lr pr vss vss nmos_lvt l=20n nfin=9       $ with the replica rx (15 fins), half of the p0 load
Clr lr vss {0.15f*kc}
.ends
