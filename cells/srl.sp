.subckt srl s r q vdd vss
* INPUTS
Nps sb s vdd vdd pmos_lvt l=20n nfin=2        $ standard input
Nns sb s vss vss nmos_lvt l=20n nfin=2        $ standard input
Csb sb vss {0.15f*kc}
Npr rb r vdd vdd pmos_lvt l=20n nfin=2        $ standard input
Nnr rb r vss vss nmos_lvt l=20n nfin=2        $ standard input
Crb rb vss {0.15f*kc}

* LATCH
* The set path has one gate more than the reset path (qa, then qb). The set devices are wide
* and the reset pmos and output nmos narrow, so both paths take the same time at every corner.
Npa1 qa sb vdd vdd pmos_lvt l=20n nfin=4      $ set, fast rise of qa
Npa2 qa qb vdd vdd pmos_lvt l=20n nfin=1      $ holds qa high
Nna1 qa sb xa vss nmos_lvt l=20n nfin=2       $ holds qa low
Nna2 xa qb vss vss nmos_lvt l=20n nfin=2      $ holds qa low
Cqa qa vss {0.15f*kc}
Cxa xa vss {0.15f*kc}
Npb1 qb rb vdd vdd pmos_lvt l=20n nfin=2      $ reset, slowed to match the set path
Npb2 qb qa vdd vdd pmos_lvt l=20n nfin=1      $ holds qb high
Nnb1 qb rb xb vss nmos_lvt l=20n nfin=4       $ set, fast fall of qb
Nnb2 xb qa vss vss nmos_lvt l=20n nfin=4      $ set, fast fall of qb
Cqb qb vss {0.15f*kc}
Cxb xb vss {0.15f*kc}

* OUTPUT BUFFER
Npq q qb vdd vdd pmos_lvt l=20n nfin=6        $ set edge into the tree input
Nnq q qb vss vss nmos_lvt l=20n nfin=3        $ reset edge, narrowed to match the set path
Cq q vss {0.15f*kc}
.ends
