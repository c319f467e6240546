offset of the loop at the main detector: both receivers, their loads and a sliding tree end
* The tree side runs at period per + slide, so the tree-end error grows by slide every cycle.
.param per={1/freq}
.param perfb={per+slide}

vdd vdd 0 pwl(0 0 20p {vdd})
vddt vddt 0 pwl(0 0 20p {vdd})
vss vss 0 0

* REFERENCE SIDE
vck ck_src 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})
rck ck_src ckin {100*kr}
Cckin ckin vss {0.15f*kc}
xrxm ckin ckr vdd vss rx

* CK_R LOADS
* pgen runs as in lock (run high, pass low), with the replica's copy of the p0 load. edet and
* rtm are each represented by their own first two clock stages.
xpg ckr vdd vss p0 pr vdd vss pgen
xp0load p0 vdd vss pload
xentry p0 zb vdd vss rinv
xzbload zb vdd vss gload
xprload pr vdd vss gload
xedck ckr vdd vss offset_edet_clock
xrtmck ckr vdd vss offset_rtm_clock
xpd ckr ckfb late vdd vss sapd
xlate late vdd vss gload

* FEEDBACK SIDE
* The main latch is set and reset by 30 ps pulses through 100 ohm and two inverters, as in the
* tree bench.
vs ssrc 0 pulse(0 {vdd} {tset} 15p 15p 15p {perfb})
vr rsrc 0 pulse(0 {vdd} {tset+per/2} 15p 15p 15p {perfb})
Rs ssrc sa {100*kr}
Csa sa vss {0.15f*kc}
xs1 sa sb1 vdd vss offset_inv2
xs2 sb1 s vdd vss offset_inv4
Rr rsrc ra {100*kr}
Cra ra vss {0.15f*kc}
xr1 ra rb1 vdd vss offset_inv2
xr2 rb1 r vdd vss offset_inv4
xsrl s r cko vdd vss srl
xckoload cko vdd vss gload
xtree cko fbin vddt vss tree
xrxf fbin ckfb vdd vss rx
xfbload1 ckfb vdd vss gload
xfbload2 ckfb vdd vss gload
xfbload3 ckfb vdd vss gload

* CLOCK INPUT COPIES
.subckt offset_edet_clock ckr vdd vss
Npck ckb0 ckr vdd vdd pmos_lvt l=20n nfin=2      $ as edet's clock input
Nnck ckb0 ckr vss vss nmos_lvt l=20n nfin=2      $ as edet's clock input
Cckb0 ckb0 vss {0.15f*kc}
Npc1 ck1 ckb0 vdd vdd pmos_lvt l=20n nfin=8      $ as edet's second clock stage
Nnc1 ck1 ckb0 vss vss nmos_lvt l=20n nfin=8      $ as edet's second clock stage
Cck1 ck1 vss {0.15f*kc}
.ends

.subckt offset_rtm_clock ckr vdd vss
Npck ckrb ckr vdd vdd pmos_lvt l=20n nfin=2      $ as rtm's clock input
Nnck ckrb ckr vss vss nmos_lvt l=20n nfin=2      $ as rtm's clock input
Cckrb ckrb vss {0.15f*kc}
Npt ck ckrb vdd vdd pmos_lvt l=20n nfin=6        $ as rtm's second clock stage
Nnt ck ckrb vss vss nmos_lvt l=20n nfin=6        $ as rtm's second clock stage
Cck ck vss {0.15f*kc}
.ends

* LATCH DRIVERS
.subckt offset_inv2 in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2          $ standard input behind the source resistor
Nn out in vss vss nmos_lvt l=20n nfin=2          $ standard input behind the source resistor
Cout out vss {0.15f*kc}
.ends

.subckt offset_inv4 in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4          $ drives the latch input as a pulse stage would
Nn out in vss vss nmos_lvt l=20n nfin=4          $ drives the latch input as a pulse stage would
Cout out vss {0.15f*kc}
.ends

.options method=trap
.tran 1p {tstop} 0 1p

.control
set wr_vecnames
run
wrdata offset.dat v(ckin) v(fbin) v(ckr) v(ckfb) v(late)
rusage time
.endc
.end
