.subckt qsteer qp hp qen qtrim enb hp1 qset qrst xset qp2b hp2b vdd vss

* PASS GATES
* Each pass latch is written by one tap and steers the other, so it never changes under
* the pulse it gates. y flips during qp pulses and steers hp; x flips during hp pulses
* and steers qp. A wrong start state is flushed within one period.
Npq1a qp1b qp vdd vdd pmos_lvt l=20n nfin=3     $ trailing edge, light load on qp
Npq1b qp1b xb vdd vdd pmos_lvt l=20n nfin=4     $ pulls qp1b up when the gate is shut
Nnq1a qp1b qp sq1 vss nmos_lvt l=20n nfin=5     $ fast quadrature set path
Nnq1b sq1 xb vss vss nmos_lvt l=20n nfin=8      $ wide foot for a fast fall
Cqp1b qp1b vss {0.15f*kc}
Csq1 sq1 vss {0.15f*kc}
Npq2a qp2b qp vdd vdd pmos_lvt l=20n nfin=2     $ trailing edge, light load on qp
Npq2b qp2b x vdd vdd pmos_lvt l=20n nfin=3      $ pulls qp2b up when the gate is shut
Nnq2a qp2b qp sq2 vss nmos_lvt l=20n nfin=3     $ ckq reset and the S1 register clock
Nnq2b sq2 x vss vss nmos_lvt l=20n nfin=6       $ wide foot for a fast fall
Cqp2b qp2b vss {0.15f*kc}
Csq2 sq2 vss {0.15f*kc}
Nph1a hp1b hp vdd vdd pmos_lvt l=20n nfin=3     $ same load on hp as on qp
Nph1b hp1b yb vdd vdd pmos_lvt l=20n nfin=4     $ pulls hp1b up when the gate is shut
Nnh1a hp1b hp sh1 vss nmos_lvt l=20n nfin=5     $ same load on hp as on qp
Nnh1b sh1 yb vss vss nmos_lvt l=20n nfin=8      $ wide foot for a fast fall
Chp1b hp1b vss {0.15f*kc}
Csh1 sh1 vss {0.15f*kc}
Nph2a hp2b hp vdd vdd pmos_lvt l=20n nfin=2     $ same load on hp as on qp
Nph2b hp2b y vdd vdd pmos_lvt l=20n nfin=3      $ pulls hp2b up when the gate is shut
Nnh2a hp2b hp sh2 vss nmos_lvt l=20n nfin=3     $ same load on hp as on qp
Nnh2b sh2 y vss vss nmos_lvt l=20n nfin=6       $ wide foot for a fast fall
Chp2b hp2b vss {0.15f*kc}
Csh2 sh2 vss {0.15f*kc}

* RECIRCULATION ENABLE
* The loop S1, S2, S1 would also hold still with every tap high, so the recirculation is
* shut while both taps are active. That state then drains. In normal running qp and hp
* never overlap, so the enable is already steady when the first hp arrives.
Npqaa qa qp1b vdd vdd pmos_lvt l=20n nfin=1     $ static while hp passes
Npqab qa qp2b vdd vdd pmos_lvt l=20n nfin=1     $ static while hp passes
Nnqaa qa qp1b sqa vss nmos_lvt l=20n nfin=2     $ opens the recirculation soon after qp ends
Nnqab sqa qp2b vss vss nmos_lvt l=20n nfin=2    $ opens the recirculation soon after qp ends
Cqa qa vss {0.15f*kc}
Csqa sqa vss {0.15f*kc}
Nphaa ha hp1b vdd vdd pmos_lvt l=20n nfin=1     $ only the stuck state
Nphab ha hp2b vdd vdd pmos_lvt l=20n nfin=1     $ only the stuck state
Nnhaa ha hp1b sha vss nmos_lvt l=20n nfin=2     $ only the stuck state
Nnhab sha hp2b vss vss nmos_lvt l=20n nfin=2    $ only the stuck state
Cha ha vss {0.15f*kc}
Csha sha vss {0.15f*kc}
Npey oe y vdd vdd pmos_lvt l=20n nfin=2         $ static while hp passes
Npeq enb qa oe vdd pmos_lvt l=20n nfin=2        $ static while hp passes
Npeh enb ha oe vdd pmos_lvt l=20n nfin=2        $ static while hp passes
Nney enb y vss vss nmos_lvt l=20n nfin=2        $ static while hp passes
Nneq enb qa se vss nmos_lvt l=20n nfin=2        $ static while hp passes
Nneh se ha vss vss nmos_lvt l=20n nfin=2        $ static while hp passes
Coe oe vss {0.15f*kc}
Cenb enb vss {0.15f*kc}
Cse se vss {0.15f*kc}

* PASS LATCH Y
* Set by the second qp, reset by the first. The latches must settle within a section delay,
* 48 ps at ss with code 0, so they are sized well above the gates they steer.
Npya y qp2b vdd vdd pmos_lvt l=20n nfin=4       $ pass gate, enable and latch
Npyb y yb vdd vdd pmos_lvt l=20n nfin=4         $ pass gate, enable and latch
Nnya y qp2b sy vss nmos_lvt l=20n nfin=4        $ pass gate, enable and latch
Nnyb sy yb vss vss nmos_lvt l=20n nfin=4        $ pass gate, enable and latch
Cy y vss {0.15f*kc}
Csy sy vss {0.15f*kc}
Npyba yb qp1b vdd vdd pmos_lvt l=20n nfin=4     $ pass gate and latch
Npybb yb y vdd vdd pmos_lvt l=20n nfin=4        $ pass gate and latch
Nnyba yb qp1b syb vss nmos_lvt l=20n nfin=2     $ pass gate and latch
Nnybb syb y vss vss nmos_lvt l=20n nfin=4       $ pass gate and latch
Cyb yb vss {0.15f*kc}
Csyb syb vss {0.15f*kc}

* PASS LATCH X
* set by the first hp, reset by the second
Npxa x hp1b vdd vdd pmos_lvt l=20n nfin=4       $ pass gate and latch
Npxb x xb vdd vdd pmos_lvt l=20n nfin=4         $ pass gate and latch
Nnxa x hp1b sx vss nmos_lvt l=20n nfin=4        $ pass gate and latch
Nnxb sx xb vss vss nmos_lvt l=20n nfin=4        $ pass gate and latch
Cx x vss {0.15f*kc}
Csx sx vss {0.15f*kc}
Npxba xb hp2b vdd vdd pmos_lvt l=20n nfin=4     $ pass gate and latch
Npxbb xb x vdd vdd pmos_lvt l=20n nfin=4        $ pass gate and latch
Nnxba xb hp2b sxb vss nmos_lvt l=20n nfin=4     $ pass gate and latch
Nnxbb sxb x vss vss nmos_lvt l=20n nfin=4       $ pass gate and latch
Cxb xb vss {0.15f*kc}
Csxb sxb vss {0.15f*kc}

* LATCH INPUTS
* Each latch input lags its tap by a multiple of the quadrature set path, so that one
* section delay puts every edge on its quarter: set of ckq 1, reset of cko 2, reset of
* ckq 3, set of the trim latch 4 (less the latch's own set delay).
Npqs qset qp1b vdd vdd pmos_lvt l=20n nfin=4    $ one latch input
Nnqs qset qp1b vss vss nmos_lvt l=20n nfin=4    $ one latch input
Cqset qset vss {0.15f*kc}
* ckq is held in reset while qen = 0. On qp1 srl then sees set and reset together and stays
* low, because its reset side wins.
Npqra qr1 qp2b vdd vdd pmos_lvt l=20n nfin=2    $ ckq reset
Npqrb qr1 qen vdd vdd pmos_lvt l=20n nfin=2     $ standard input
Nnqra qr1 qp2b sqr vss nmos_lvt l=20n nfin=2    $ ckq reset
Nnqrb sqr qen vss vss nmos_lvt l=20n nfin=2     $ standard input
Cqr1 qr1 vss {0.15f*kc}
Csqr sqr vss {0.15f*kc}
Npdq0 dq1 qr1 vdd vdd pmos_lvt l=20n nfin=1     $ delay
Nndq0 dq1 qr1 vss vss nmos_lvt l=20n nfin=1     $ delay
Cdq1 dq1 vss {0.15f*kc}
Npdq1 qrst dq1 vdd vdd pmos_lvt l=20n nfin=1    $ one latch input
Nndq1 qrst dq1 vss vss nmos_lvt l=20n nfin=1    $ one latch input
Cqrst qrst vss {0.15f*kc}

* main and trim latch reset
Npdh0 dh1 hp1b vdd vdd pmos_lvt l=20n nfin=3    $ delay
Nndh0 dh1 hp1b vss vss nmos_lvt l=20n nfin=3    $ delay
Cdh1 dh1 vss {0.15f*kc}
Npdh1 hp1m dh1 vdd vdd pmos_lvt l=20n nfin=3    $ delay
Nndh1 hp1m dh1 vss vss nmos_lvt l=20n nfin=3    $ delay
Chp1m hp1m vss {0.15f*kc}
Nphp hp1 hp1m vdd vdd pmos_lvt l=20n nfin=4     $ main and trim latch reset inputs
Nnhp hp1 hp1m vss vss nmos_lvt l=20n nfin=4     $ main and trim latch reset inputs
Chp1 hp1 vss {0.15f*kc}

* trim latch set
Npxsa oxs hp2b vdd vdd pmos_lvt l=20n nfin=4    $ one latch input
Npxsb xset qtrimb oxs vdd pmos_lvt l=20n nfin=4  $ one latch input
Nnxsa xset hp2b vss vss nmos_lvt l=20n nfin=2    $ one latch input
Nnxsb xset qtrimb vss vss nmos_lvt l=20n nfin=2  $ one latch input
Coxs oxs vss {0.15f*kc}
Cxset xset vss {0.15f*kc}
Npqt qtrimb qtrim vdd vdd pmos_lvt l=20n nfin=2 $ standard input
Nnqt qtrimb qtrim vss vss nmos_lvt l=20n nfin=2 $ standard input
Cqtrimb qtrimb vss {0.15f*kc}
.ends
