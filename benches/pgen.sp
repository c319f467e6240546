pgen pulse generator: delay, width, pr skew and gating
vdd vdd 0 pwl(0 0 20p {vdd})
vss vss 0 0
vdrv vdrv 0 pwl(0 0 20p {vdd})

* CLOCK SOURCE
* A 4 GHz clock through 100 ohm, two inverters and the receiver, which also drives three more inputs.
vsrc src 0 pulse(0 {vdd} 50p 15p 15p 110p 250p)
Rsrc src a {100*kr}
Np1 b a vdrv vdrv pmos_lvt l=20n nfin=2
Nn1 b a vss vss nmos_lvt l=20n nfin=2
Cb b vss {0.15f*kc}
Np2 c b vdrv vdrv pmos_lvt l=20n nfin=1
Nn2 c b vss vss nmos_lvt l=20n nfin=1
Cc c vss {0.15f*kc}
Rin c ckin {100*kr}
Cin ckin vss {0.15f*kc}
xrx ckin ckr vdd vss rx
xck1 ckr vdd vss gload
xck2 ckr vdd vss gload
xck3 ckr vdd vss gload

* RUN AND PASS
* Both change shortly after the falling edge of ckr. run is high for cycles 1 to 3 and pass for cycle 2.
* The sources are inverted by the drivers.
vrun rsrc 0 pwl(0 {vdd} 200p {vdd} 215p 0 950p 0 965p {vdd})
vpass psrc 0 pwl(0 {vdd} 450p {vdd} 465p 0 700p 0 715p {vdd})
Rrun rsrc ra {100*kr}
Npr1 run ra vdrv vdrv pmos_lvt l=20n nfin=1
Nnr1 run ra vss vss nmos_lvt l=20n nfin=1
Crun run vss {0.15f*kc}
Rpass psrc pa {100*kr}
Npp1 pass pa vdrv vdrv pmos_lvt l=20n nfin=1
Nnp1 pass pa vss vss nmos_lvt l=20n nfin=1
Cpass pass vss {0.15f*kc}

* DEVICE UNDER TEST
xpgen ckr run pass p0 pr vdd vss pgen

* P0 LOAD
* 32 mirror entry gates as in cunit (one enabled) and the sbuf input
.subckt entryload p en vdd vss
Np eb p vdd vdd pmos_lvt l=20n nfin=1
Nn eb p es vss nmos_lvt l=20n nfin=1
Ne es en vss vss nmos_lvt l=20n nfin=1
Ceb eb vss {0.15f*kc}
Ces es vss {0.15f*kc}
.ends
xe0 p0 vdd vdd vss entryload
xe1 p0 vss vdd vss entryload
xe2 p0 vss vdd vss entryload
xe3 p0 vss vdd vss entryload
xe4 p0 vss vdd vss entryload
xe5 p0 vss vdd vss entryload
xe6 p0 vss vdd vss entryload
xe7 p0 vss vdd vss entryload
xe8 p0 vss vdd vss entryload
xe9 p0 vss vdd vss entryload
xe10 p0 vss vdd vss entryload
xe11 p0 vss vdd vss entryload
xe12 p0 vss vdd vss entryload
xe13 p0 vss vdd vss entryload
xe14 p0 vss vdd vss entryload
xe15 p0 vss vdd vss entryload
xe16 p0 vss vdd vss entryload
xe17 p0 vss vdd vss entryload
xe18 p0 vss vdd vss entryload
xe19 p0 vss vdd vss entryload
xe20 p0 vss vdd vss entryload
xe21 p0 vss vdd vss entryload
xe22 p0 vss vdd vss entryload
xe23 p0 vss vdd vss entryload
xe24 p0 vss vdd vss entryload
xe25 p0 vss vdd vss entryload
xe26 p0 vss vdd vss entryload
xe27 p0 vss vdd vss entryload
xe28 p0 vss vdd vss entryload
xe29 p0 vss vdd vss entryload
xe30 p0 vss vdd vss entryload
xe31 p0 vss vdd vss entryload
xsb p0 vdd vss gload

* PR LOAD
* the replica receiver and its loads
xrrx pr prx vdd vss rx
xrl1 prx vdd vss gload
xrl2 prx vdd vss gload
xrl3 prx vdd vss gload
xrl4 prx vdd vss gload

.options method=trap
.tran 1p 1300p 0 1p

* MEASUREMENTS IN CYCLE 2 (run = pass = 1)
.meas tran p0_delay trig v(ckr) val={vdd/2} td=520p rise=1 targ v(p0) val={vdd/2} td=520p rise=1
.meas tran pr_delay trig v(ckr) val={vdd/2} td=520p rise=1 targ v(pr) val={vdd/2} td=520p rise=1
.meas tran p0_width trig v(p0) val={vdd/2} td=520p rise=1 targ v(p0) val={vdd/2} td=520p fall=1
.meas tran pr_width trig v(pr) val={vdd/2} td=520p rise=1 targ v(pr) val={vdd/2} td=520p fall=1
.meas tran pr_skew param='pr_delay-p0_delay'
.meas tran p0_slew trig v(p0) val={0.2*vdd} td=520p rise=1 targ v(p0) val={0.8*vdd} td=520p rise=1
.meas tran ck_delay trig v(ckin) val={vdd/2} td=520p rise=1 targ v(ckr) val={vdd/2} td=520p rise=1

* GATING
.meas tran p0_max_norun0 max v(p0) from=100p to=250p
.meas tran p0_max_pass0 max v(p0) from=250p to=500p
.meas tran p0_max_norun4 max v(p0) from=1000p to=1300p
.meas tran pr_max_nopass1 max v(pr) from=250p to=500p
.meas tran pr_max_nopass3 max v(pr) from=750p to=1000p
.end
