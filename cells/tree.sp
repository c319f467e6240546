.subckt tree in out vdd vss
* Four branches of each driver and 23 of the 24 leaf flops are dummies, each group drawn as
* one input stage as wide as the group, with the group's wires on both of its nets. Equal
* branches switch together, so this loads the driver as separate copies would, with two
* devices a group.

* LEVEL 1
Npa1 a1 in vdd vdd pmos_lvt l=20n nfin=3      $ first stage, the srl output load, extra pmos fin evens rise and fall
Nna1 a1 in vss vss nmos_lvt l=20n nfin=2      $ first stage, the srl output load
Ca1 a1 vss {0.15f*kc}
Npb1 b1 a1 vdd vdd pmos_lvt l=20n nfin=12     $ five level-2 branches
Nnb1 b1 a1 vss vss nmos_lvt l=20n nfin=12     $ five level-2 branches
Cb1 b1 vss {0.15f*kc}

* level-2 dummies
Npf1 f1 b1 vdd vdd pmos_lvt l=20n nfin=12     $ four level-2 inputs of 3 fins
Nnf1 f1 b1 vss vss nmos_lvt l=20n nfin=12     $ four level-2 inputs of 3 fins
Cwf1 b1 vss {4*0.15f*kc}
Cf1 f1 vss {4*0.15f*kc}

* LEVEL 2
Npa2 a2 b1 vdd vdd pmos_lvt l=20n nfin=3      $ branch input
Nna2 a2 b1 vss vss nmos_lvt l=20n nfin=3      $ branch input
Ca2 a2 vss {0.15f*kc}
Npb2 b2 a2 vdd vdd pmos_lvt l=20n nfin=16     $ five level-3 branches
Nnb2 b2 a2 vss vss nmos_lvt l=20n nfin=16     $ five level-3 branches
Cb2 b2 vss {0.15f*kc}

* level-3 dummies
Npf2 f2 b2 vdd vdd pmos_lvt l=20n nfin=16     $ four level-3 inputs of 4 fins
Nnf2 f2 b2 vss vss nmos_lvt l=20n nfin=16     $ four level-3 inputs of 4 fins
Cwf2 b2 vss {4*0.15f*kc}
Cf2 f2 vss {4*0.15f*kc}

* LEVEL 3
Npa3 a3 b2 vdd vdd pmos_lvt l=20n nfin=4      $ branch input
Nna3 a3 b2 vss vss nmos_lvt l=20n nfin=4      $ branch input
Ca3 a3 vss {0.15f*kc}
Npb3 b3 a3 vdd vdd pmos_lvt l=20n nfin=20     $ five leaf buffers
Nnb3 b3 a3 vss vss nmos_lvt l=20n nfin=20     $ five leaf buffers
Cb3 b3 vss {0.15f*kc}

* leaf buffer dummies
Npf3 f3 b3 vdd vdd pmos_lvt l=20n nfin=16     $ four leaf inputs of 4 fins
Nnf3 f3 b3 vss vss nmos_lvt l=20n nfin=16     $ four leaf inputs of 4 fins
Cwf3 b3 vss {4*0.15f*kc}
Cf3 f3 vss {4*0.15f*kc}

* LEAF BUFFER
Npa4 a4 b3 vdd vdd pmos_lvt l=20n nfin=4      $ branch input
Nna4 a4 b3 vss vss nmos_lvt l=20n nfin=4      $ branch input
Ca4 a4 vss {0.15f*kc}
Npout out a4 vdd vdd pmos_lvt l=20n nfin=24   $ 24 flop clock inputs, the feedback receiver one of them
Nnout out a4 vss vss nmos_lvt l=20n nfin=24   $ 24 flop clock inputs, the feedback receiver one of them
Cout out vss {0.15f*kc}

* flop dummies
Npl fl out vdd vdd pmos_lvt l=20n nfin=46     $ 23 flop clock inputs of 2 fins
Nnl fl out vss vss nmos_lvt l=20n nfin=46     $ 23 flop clock inputs of 2 fins
Cwl out vss {23*0.15f*kc}
Cl fl vss {23*0.15f*kc}
.ends
