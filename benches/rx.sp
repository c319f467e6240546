rx receiver: delay from the clock input and from the tree end, each into four standard inputs
vdd vdd 0 pwl(0 0 20p {vdd})
vtree vtree 0 pwl(0 0 20p {vdd})
vss vss 0 0

* CLOCK INPUT
vck ck_src 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Rck ck_src ckin {100*kr}
Cckin ckin vss {0.15f*kc}
xrxm ckin ckr vdd vss rx

* EDGE SWEEP
* The same source with 8 ps and 22 ps ramps, for the delay's dependence on the input edge
vfast fast_src 0 pulse(0 {vdd} 100p 8p 8p 117p 250p)
Rfast fast_src infast {100*kr}
Cinfast infast vss {0.15f*kc}
xrxfast infast outfast vdd vss rx
vslow slow_src 0 pulse(0 {vdd} 100p 22p 22p 103p 250p)
Rslow slow_src inslow {100*kr}
Cinslow inslow vss {0.15f*kc}
xrxslow inslow outslow vdd vss rx

* TREE END
* The main latch, set and reset by 30 ps pulses through 100 ohm and two inverters, drives the
* tree cell on its own supply, as in the tree bench.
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
xtree cko fbin vtree vss tree
xrxf fbin ckfb vdd vss rx

* LOADS
xlm1 ckr vdd vss gload
xlm2 ckr vdd vss gload
xlm3 ckr vdd vss gload
xlm4 ckr vdd vss gload
xlf1 ckfb vdd vss gload
xlf2 ckfb vdd vss gload
xlf3 ckfb vdd vss gload
xlf4 ckfb vdd vss gload
xlq1 outfast vdd vss gload
xlq2 outfast vdd vss gload
xlq3 outfast vdd vss gload
xlq4 outfast vdd vss gload
xls1 outslow vdd vss gload
xls2 outslow vdd vss gload
xls3 outslow vdd vss gload
xls4 outslow vdd vss gload

.options method=trap
.tran 0.5p 1100p 0 0.5p

* MEASUREMENTS
* Third cycle. The detector times rising edges only, so rx_skew (feedback less reference) is
* the receivers' share of the loop offset with equal loads.
.meas tran rx_rise trig v(ckin) val={vdd/2} td=580p rise=1 targ v(ckr) val={vdd/2} td=580p rise=1
.meas tran rx_fall trig v(ckin) val={vdd/2} td=705p fall=1 targ v(ckr) val={vdd/2} td=705p fall=1
.meas tran rx_fb_rise trig v(fbin) val={vdd/2} td=605p rise=1 targ v(ckfb) val={vdd/2} td=605p rise=1
.meas tran rx_fb_fall trig v(fbin) val={vdd/2} td=730p fall=1 targ v(ckfb) val={vdd/2} td=730p fall=1
.meas tran rx_skew param='rx_fb_rise-rx_rise'
.meas tran ckin_slew trig v(ckin) val={0.2*vdd} td=580p rise=1 targ v(ckin) val={0.8*vdd} td=580p rise=1
.meas tran fbin_slew trig v(fbin) val={0.2*vdd} td=605p rise=1 targ v(fbin) val={0.8*vdd} td=605p rise=1
.meas tran out_slew_rise trig v(ckr) val={0.2*vdd} td=580p rise=1 targ v(ckr) val={0.8*vdd} td=580p rise=1
.meas tran out_slew_fall trig v(ckr) val={0.8*vdd} td=705p fall=1 targ v(ckr) val={0.2*vdd} td=705p fall=1
.meas tran rx_rise_fast trig v(infast) val={vdd/2} td=580p rise=1 targ v(outfast) val={vdd/2} td=580p rise=1
.meas tran rx_rise_slow trig v(inslow) val={vdd/2} td=580p rise=1 targ v(outslow) val={vdd/2} td=580p rise=1
.meas tran fast_slew trig v(infast) val={0.2*vdd} td=580p rise=1 targ v(infast) val={0.8*vdd} td=580p rise=1
.meas tran slow_slew trig v(inslow) val={0.2*vdd} td=580p rise=1 targ v(inslow) val={0.8*vdd} td=580p rise=1
.meas tran rx_edge_ps_per_ps param='(rx_rise_slow-rx_rise_fast)/(slow_slew-fast_slew)'
.meas tran ckr_high trig v(ckr) val={vdd/2} td=580p rise=1 targ v(ckr) val={vdd/2} td=580p fall=1
.end
