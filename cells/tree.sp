.subckt tree in out vdd vss
* LEVEL 1
Npa1 a1 in vdd vdd pmos_lvt l=20n nfin=3      $ first stage, the srl output load, extra pmos fin evens rise and fall
Nna1 a1 in vss vss nmos_lvt l=20n nfin=2      $ first stage, the srl output load
Ca1 a1 vss {0.15f*kc}
Npb1 b1 a1 vdd vdd pmos_lvt l=20n nfin=10     $ branch driver, fanout 4
Nnb1 b1 a1 vss vss nmos_lvt l=20n nfin=10     $ branch driver, fanout 4
Cb1 b1 vss {0.15f*kc}

* LEVEL 2
Npa2 a2 b1 vdd vdd pmos_lvt l=20n nfin=2      $ branch input
Nna2 a2 b1 vss vss nmos_lvt l=20n nfin=2      $ branch input
Ca2 a2 vss {0.15f*kc}
Npb2 b2 a2 vdd vdd pmos_lvt l=20n nfin=10     $ branch driver, fanout 5
Nnb2 b2 a2 vss vss nmos_lvt l=20n nfin=10     $ branch driver, fanout 5
Cb2 b2 vss {0.15f*kc}

* LEVEL 3
Npa3 a3 b2 vdd vdd pmos_lvt l=20n nfin=2      $ branch input
Nna3 a3 b2 vss vss nmos_lvt l=20n nfin=2      $ branch input
Ca3 a3 vss {0.15f*kc}
Npb3 b3 a3 vdd vdd pmos_lvt l=20n nfin=10     $ branch driver, fanout 5
Nnb3 b3 a3 vss vss nmos_lvt l=20n nfin=10     $ branch driver, fanout 5
Cb3 b3 vss {0.15f*kc}

* LEVEL 4
Npa4 a4 b3 vdd vdd pmos_lvt l=20n nfin=4      $ branch input, extra pmos fin evens rise and fall
Nna4 a4 b3 vss vss nmos_lvt l=20n nfin=3      $ branch input
Ca4 a4 vss {0.15f*kc}
Npb4 b4 a4 vdd vdd pmos_lvt l=20n nfin=14     $ branch driver, fanout 4
Nnb4 b4 a4 vss vss nmos_lvt l=20n nfin=14     $ branch driver, fanout 4
Cb4 b4 vss {0.15f*kc}

* LEVEL 5
Npa5 a5 b4 vdd vdd pmos_lvt l=20n nfin=3      $ branch input
Nna5 a5 b4 vss vss nmos_lvt l=20n nfin=3      $ branch input
Ca5 a5 vss {0.15f*kc}
Npb5 b5 a5 vdd vdd pmos_lvt l=20n nfin=14     $ branch driver, fanout 4.7
Nnb5 b5 a5 vss vss nmos_lvt l=20n nfin=14     $ branch driver, fanout 4.7
Cb5 b5 vss {0.15f*kc}

* LEVEL 6
Npa6 a6 b5 vdd vdd pmos_lvt l=20n nfin=4      $ branch input
Nna6 a6 b5 vss vss nmos_lvt l=20n nfin=4      $ branch input
Ca6 a6 vss {0.15f*kc}
Npout out a6 vdd vdd pmos_lvt l=20n nfin=18   $ leaf driver, fanout 4.5
Nnout out a6 vss vss nmos_lvt l=20n nfin=18   $ leaf driver, fanout 4.5
Cout out vss {0.15f*kc}
.ends
