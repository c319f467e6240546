tree clock-tree model: delay from the srl output to the feedback receiver
vdd vdd 0 pwl(0 0 20p {vdd})
vtree vtree 0 pwl(0 0 20p {vdd})
vss vss 0 0

* DRIVER
* The main latch, set and reset by 30 ps pulses through 100 ohm and two inverters, gives a 4 GHz clock.
vs ssrc 0 pulse(0 {vdd} 100p 15p 15p 15p 250p)
vr rsrc 0 pulse(0 {vdd} 225p 15p 15p 15p 250p)
Rs ssrc sa {100*kr}
Nps1 sb1 sa vdd vdd pmos_lvt l=20n nfin=2    $ standard input
Nns1 sb1 sa vss vss nmos_lvt l=20n nfin=2    $ standard input
Csb1 sb1 vss {0.15f*kc}
Nps2 s sb1 vdd vdd pmos_lvt l=20n nfin=4     $ sharp set pulse, as pm
Nns2 s sb1 vss vss nmos_lvt l=20n nfin=4     $ sharp set pulse, as pm
Cs s vss {0.15f*kc}
Rr rsrc ra {100*kr}
Npr1 rb1 ra vdd vdd pmos_lvt l=20n nfin=2    $ standard input
Nnr1 rb1 ra vss vss nmos_lvt l=20n nfin=2    $ standard input
Crb1 rb1 vss {0.15f*kc}
Npr2 r rb1 vdd vdd pmos_lvt l=20n nfin=4     $ sharp reset pulse, as hp1
Nnr2 r rb1 vss vss nmos_lvt l=20n nfin=4     $ sharp reset pulse, as hp1
Cr r vss {0.15f*kc}
xsrl s r cko vdd vss srl

* DEVICE UNDER TEST
* on its own supply, as the real tree
xtree cko tend vtree vss tree

* LOAD
* the feedback receiver, with the detector input and three standard inputs on ckfb as in the core
xrx tend ckfb vdd vss rx
xl1 ckfb vdd vss gload
xl2 ckfb vdd vss gload
xl3 ckfb vdd vss gload
xl4 ckfb vdd vss gload

.options method=trap
.tran 1p 1100p 0 1p

* MEASUREMENTS
* Third cycle. Each window opens as the set or reset pulse starts, before cko can move, so
* any tree delay under 200 ps is caught.
.meas tran tree_rise trig v(cko) val={vdd/2} td=605p rise=1 targ v(tend) val={vdd/2} td=605p rise=1
.meas tran tree_fall trig v(cko) val={vdd/2} td=730p fall=1 targ v(tend) val={vdd/2} td=730p fall=1
.meas tran tree_delay param='(tree_rise+tree_fall)/2'
.meas tran rx_rise trig v(tend) val={vdd/2} td=605p rise=1 targ v(ckfb) val={vdd/2} td=605p rise=1
.meas tran rx_fall trig v(tend) val={vdd/2} td=730p fall=1 targ v(ckfb) val={vdd/2} td=730p fall=1
.meas tran tend_slew_rise trig v(tend) val={0.2*vdd} td=605p rise=1 targ v(tend) val={0.8*vdd} td=605p rise=1
.meas tran tend_slew_fall trig v(tend) val={0.8*vdd} td=730p fall=1 targ v(tend) val={0.2*vdd} td=730p fall=1
.meas tran tend_max max v(tend) from=605p to=855p
.meas tran tend_min min v(tend) from=605p to=855p
.meas tran tend_overshoot_mv param='1000*(tend_max-vdd)'
.meas tran tend_undershoot_mv param='-1000*tend_min'
.meas tran tree_current avg i(vtree) from=605p to=855p
.meas tran tree_power param='-tree_current*vdd'
.end
