srl latch: set and reset delays into the tree
vdd vdd 0 pwl(0 0 20p {vdd})
vtree vtree 0 pwl(0 0 20p {vdd})
vss vss 0 0

* SET AND RESET PULSES
* 30 ps pulses through 100 ohm and two inverters at 4 GHz, then a long high and a long low hold
vs ssrc 0 pwl(0 0 100p 0 115p {vdd} 130p {vdd} 145p 0 350p 0 365p {vdd} 380p {vdd} 395p 0 600p 0 615p {vdd} 630p {vdd} 645p 0 850p 0 865p {vdd} 880p {vdd} 895p 0)
vr rsrc 0 pwl(0 0 225p 0 240p {vdd} 255p {vdd} 270p 0 475p 0 490p {vdd} 505p {vdd} 520p 0 725p 0 740p {vdd} 755p {vdd} 770p 0 2100p 0 2115p {vdd} 2130p {vdd} 2145p 0)
Rs ssrc sa {100*kr}
Nps1 sb1 sa vdd vdd pmos_lvt l=20n nfin=2
Nns1 sb1 sa vss vss nmos_lvt l=20n nfin=2
Csb1 sb1 vss {0.15f*kc}
Nps2 s sb1 vdd vdd pmos_lvt l=20n nfin=4
Nns2 s sb1 vss vss nmos_lvt l=20n nfin=4
Cs s vss {0.15f*kc}
Rr rsrc ra {100*kr}
Npr1 rb1 ra vdd vdd pmos_lvt l=20n nfin=2
Nnr1 rb1 ra vss vss nmos_lvt l=20n nfin=2
Crb1 rb1 vss {0.15f*kc}
Npr2 r rb1 vdd vdd pmos_lvt l=20n nfin=4
Nnr2 r rb1 vss vss nmos_lvt l=20n nfin=4
Cr r vss {0.15f*kc}

* DEVICE UNDER TEST
xsrl s r q vdd vss srl

* LOAD
* the clock tree on its own supply, then the feedback receiver with four inputs
xtree q tend vtree vss tree
xrx tend ckfb vdd vss rx
xl1 ckfb vdd vss gload
xl2 ckfb vdd vss gload
xl3 ckfb vdd vss gload
xl4 ckfb vdd vss gload

.options method=trap
.tran 1p 3000p 0 1p

* third cycle
.meas tran s_q trig v(s) val={vdd/2} td=580p rise=1 targ v(q) val={vdd/2} td=580p rise=1
.meas tran r_q trig v(r) val={vdd/2} td=580p rise=1 targ v(q) val={vdd/2} td=580p fall=1
.meas tran sr_diff param='s_q-r_q'
.meas tran q_slew_rise trig v(q) val={0.2*vdd} td=580p rise=1 targ v(q) val={0.8*vdd} td=580p rise=1
.meas tran q_slew_fall trig v(q) val={0.8*vdd} td=580p fall=1 targ v(q) val={0.2*vdd} td=580p fall=1
.meas tran q_duty_ps trig v(q) val={vdd/2} td=580p rise=1 targ v(q) val={vdd/2} td=580p fall=1

* HOLD
* q holds high for 1.2 ns after the last set, then low after the last reset
.meas tran q_min_hold min v(q) from=900p to=2100p
.meas tran q_max_hold max v(q) from=2160p to=3000p
.end
