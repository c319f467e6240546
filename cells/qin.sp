.subckt qin ldt qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 ldtr ldtb qcb0 qcb1 qcb2 qcb3 qcb4 qcb5 qcb6 qcb7 vdd vss

* LOAD TOGGLE
Nplt ldtb ldt vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnlt ldtb ldt vss vss nmos_lvt l=20n nfin=2   $ standard input
Cldtb ldtb vss {0.15f*kc}
Nplr ldtr ldtb vdd vdd pmos_lvt l=20n nfin=2   $ select of both follower comparisons
Nnlr ldtr ldtb vss vss nmos_lvt l=20n nfin=2   $ select of both follower comparisons
Cldtr ldtr vss {0.15f*kc}

* CODE
* inverted code into the write gates of both section registers
Npc0 qcb0 qc0 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc0 qcb0 qc0 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb0 qcb0 vss {0.15f*kc}
Npc1 qcb1 qc1 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc1 qcb1 qc1 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb1 qcb1 vss {0.15f*kc}
Npc2 qcb2 qc2 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc2 qcb2 qc2 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb2 qcb2 vss {0.15f*kc}
Npc3 qcb3 qc3 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc3 qcb3 qc3 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb3 qcb3 vss {0.15f*kc}
Npc4 qcb4 qc4 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc4 qcb4 qc4 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb4 qcb4 vss {0.15f*kc}
Npc5 qcb5 qc5 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc5 qcb5 qc5 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb5 qcb5 vss {0.15f*kc}
Npc6 qcb6 qc6 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc6 qcb6 qc6 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb6 qcb6 vss {0.15f*kc}
Npc7 qcb7 qc7 vdd vdd pmos_lvt l=20n nfin=2   $ standard input
Nnc7 qcb7 qc7 vss vss nmos_lvt l=20n nfin=2   $ standard input
Cqcb7 qcb7 vss {0.15f*kc}
.ends
