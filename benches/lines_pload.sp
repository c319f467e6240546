p0 load dummy: pgen into the real mirror line and sbuf against pgen into pload and rinv
.options method=trap
vdd vdd 0 {vdd}
vss vss 0 0

.subckt lines_inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cout out vss {0.15f*kc}
.ends

* CLOCK, RUN AND PASS
* Two rising edges. The second pulse is measured, after the idle entry stacks have settled.
vck cksrc 0 pulse(0 {vdd} 150p 15p 15p 185p 400p)
Rck cksrc cka {100*kr}
xck1 cka ckb vdd vss lines_inv
xck2 ckb ck vdd vss lines_inv
vrun runsrc 0 0
Rrun runsrc runa {100*kr}
xrun runa run vdd vss lines_inv
vpass passsrc 0 {vdd}
Rpass passsrc passa {100*kr}
xpass passa pass vdd vss lines_inv

* REAL LOAD
* Code 10, as after a measure pass. Every enable starts high and the others fall before p0
* rises, as after a code load.
xpg ck run pass p0 pr vdd vss pgen
xprl pr vdd vss gload
xsb p0 sck vdd vss sbuf
xsl sck vdd vss sload
vsel0 sel0 0 pwl(0 0 60p 0 75p {vdd})
Rsel0 sel0 sela0 {100*kr}
xen0 sela0 en0 vdd vss lines_inv
vsel1 sel1 0 pwl(0 0 60p 0 75p {vdd})
Rsel1 sel1 sela1 {100*kr}
xen1 sela1 en1 vdd vss lines_inv
vsel2 sel2 0 pwl(0 0 60p 0 75p {vdd})
Rsel2 sel2 sela2 {100*kr}
xen2 sela2 en2 vdd vss lines_inv
vsel3 sel3 0 pwl(0 0 60p 0 75p {vdd})
Rsel3 sel3 sela3 {100*kr}
xen3 sela3 en3 vdd vss lines_inv
vsel4 sel4 0 pwl(0 0 60p 0 75p {vdd})
Rsel4 sel4 sela4 {100*kr}
xen4 sela4 en4 vdd vss lines_inv
vsel5 sel5 0 pwl(0 0 60p 0 75p {vdd})
Rsel5 sel5 sela5 {100*kr}
xen5 sela5 en5 vdd vss lines_inv
vsel6 sel6 0 pwl(0 0 60p 0 75p {vdd})
Rsel6 sel6 sela6 {100*kr}
xen6 sela6 en6 vdd vss lines_inv
vsel7 sel7 0 pwl(0 0 60p 0 75p {vdd})
Rsel7 sel7 sela7 {100*kr}
xen7 sela7 en7 vdd vss lines_inv
vsel8 sel8 0 pwl(0 0 60p 0 75p {vdd})
Rsel8 sel8 sela8 {100*kr}
xen8 sela8 en8 vdd vss lines_inv
vsel9 sel9 0 pwl(0 0 60p 0 75p {vdd})
Rsel9 sel9 sela9 {100*kr}
xen9 sela9 en9 vdd vss lines_inv
vsel10 sel10 0 pwl(0 0 60p 0 75p 0)
Rsel10 sel10 sela10 {100*kr}
xen10 sela10 en10 vdd vss lines_inv
vsel11 sel11 0 pwl(0 0 60p 0 75p {vdd})
Rsel11 sel11 sela11 {100*kr}
xen11 sela11 en11 vdd vss lines_inv
vsel12 sel12 0 pwl(0 0 60p 0 75p {vdd})
Rsel12 sel12 sela12 {100*kr}
xen12 sela12 en12 vdd vss lines_inv
vsel13 sel13 0 pwl(0 0 60p 0 75p {vdd})
Rsel13 sel13 sela13 {100*kr}
xen13 sela13 en13 vdd vss lines_inv
vsel14 sel14 0 pwl(0 0 60p 0 75p {vdd})
Rsel14 sel14 sela14 {100*kr}
xen14 sela14 en14 vdd vss lines_inv
vsel15 sel15 0 pwl(0 0 60p 0 75p {vdd})
Rsel15 sel15 sela15 {100*kr}
xen15 sela15 en15 vdd vss lines_inv
vsel16 sel16 0 pwl(0 0 60p 0 75p {vdd})
Rsel16 sel16 sela16 {100*kr}
xen16 sela16 en16 vdd vss lines_inv
vsel17 sel17 0 pwl(0 0 60p 0 75p {vdd})
Rsel17 sel17 sela17 {100*kr}
xen17 sela17 en17 vdd vss lines_inv
vsel18 sel18 0 pwl(0 0 60p 0 75p {vdd})
Rsel18 sel18 sela18 {100*kr}
xen18 sela18 en18 vdd vss lines_inv
vsel19 sel19 0 pwl(0 0 60p 0 75p {vdd})
Rsel19 sel19 sela19 {100*kr}
xen19 sela19 en19 vdd vss lines_inv
vsel20 sel20 0 pwl(0 0 60p 0 75p {vdd})
Rsel20 sel20 sela20 {100*kr}
xen20 sela20 en20 vdd vss lines_inv
vsel21 sel21 0 pwl(0 0 60p 0 75p {vdd})
Rsel21 sel21 sela21 {100*kr}
xen21 sela21 en21 vdd vss lines_inv
vsel22 sel22 0 pwl(0 0 60p 0 75p {vdd})
Rsel22 sel22 sela22 {100*kr}
xen22 sela22 en22 vdd vss lines_inv
vsel23 sel23 0 pwl(0 0 60p 0 75p {vdd})
Rsel23 sel23 sela23 {100*kr}
xen23 sela23 en23 vdd vss lines_inv
vsel24 sel24 0 pwl(0 0 60p 0 75p {vdd})
Rsel24 sel24 sela24 {100*kr}
xen24 sela24 en24 vdd vss lines_inv
vsel25 sel25 0 pwl(0 0 60p 0 75p {vdd})
Rsel25 sel25 sela25 {100*kr}
xen25 sela25 en25 vdd vss lines_inv
vsel26 sel26 0 pwl(0 0 60p 0 75p {vdd})
Rsel26 sel26 sela26 {100*kr}
xen26 sela26 en26 vdd vss lines_inv
vsel27 sel27 0 pwl(0 0 60p 0 75p {vdd})
Rsel27 sel27 sela27 {100*kr}
xen27 sela27 en27 vdd vss lines_inv
vsel28 sel28 0 pwl(0 0 60p 0 75p {vdd})
Rsel28 sel28 sela28 {100*kr}
xen28 sela28 en28 vdd vss lines_inv
vsel29 sel29 0 pwl(0 0 60p 0 75p {vdd})
Rsel29 sel29 sela29 {100*kr}
xen29 sela29 en29 vdd vss lines_inv
vsel30 sel30 0 pwl(0 0 60p 0 75p {vdd})
Rsel30 sel30 sela30 {100*kr}
xen30 sela30 en30 vdd vss lines_inv
vsel31 sel31 0 pwl(0 0 60p 0 75p {vdd})
Rsel31 sel31 sela31 {100*kr}
xen31 sela31 en31 vdd vss lines_inv
xr p0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 out vdd vss rline
xfs out lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo pm vdd vss fstage

* REPLICA LOAD
* The dummy and the replica's entry inverter into its fine stage with the three spare loads on
xpgd ck run pass p0d prd vdd vss pgen
xprld prd vdd vss gload
xpl p0d vdd vss pload
xri p0d zd vdd vss rinv
xfd zd hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo pmd vdd vss fstage

* FINE STAGE CODES
vlo losrc 0 {vdd}
Rlo losrc loa {100*kr}
xlo loa lo vdd vss lines_inv
vhi hisrc 0 0
Rhi hisrc hia {100*kr}
xhi hia hi vdd vss lines_inv

* INITIAL STATE
* The fine stage has no operating point, so the run starts from rest.
.ic v(p0)=0 v(xpg.p0b)={vdd} v(p0d)=0 v(xpgd.p0b)={vdd} v(out)={vdd} v(zd)={vdd}
.ic v(xr.t0)=0 v(xr.xu0.eb)={vdd}
.ic v(xr.t1)=0 v(xr.xu1.eb)={vdd} v(xr.z1)={vdd}
.ic v(xr.t2)=0 v(xr.xu2.eb)={vdd} v(xr.z2)={vdd}
.ic v(xr.t3)=0 v(xr.xu3.eb)={vdd} v(xr.z3)={vdd}
.ic v(xr.t4)=0 v(xr.xu4.eb)={vdd} v(xr.z4)={vdd}
.ic v(xr.t5)=0 v(xr.xu5.eb)={vdd} v(xr.z5)={vdd}
.ic v(xr.t6)=0 v(xr.xu6.eb)={vdd} v(xr.z6)={vdd}
.ic v(xr.t7)=0 v(xr.xu7.eb)={vdd} v(xr.z7)={vdd}
.ic v(xr.t8)=0 v(xr.xu8.eb)={vdd} v(xr.z8)={vdd}
.ic v(xr.t9)=0 v(xr.xu9.eb)={vdd} v(xr.z9)={vdd}
.ic v(xr.t10)=0 v(xr.xu10.eb)={vdd} v(xr.z10)={vdd}
.ic v(xr.t11)=0 v(xr.xu11.eb)={vdd} v(xr.z11)={vdd}
.ic v(xr.t12)=0 v(xr.xu12.eb)={vdd} v(xr.z12)={vdd}
.ic v(xr.t13)=0 v(xr.xu13.eb)={vdd} v(xr.z13)={vdd}
.ic v(xr.t14)=0 v(xr.xu14.eb)={vdd} v(xr.z14)={vdd}
.ic v(xr.t15)=0 v(xr.xu15.eb)={vdd} v(xr.z15)={vdd}
.ic v(xr.t16)=0 v(xr.xu16.eb)={vdd} v(xr.z16)={vdd}
.ic v(xr.t17)=0 v(xr.xu17.eb)={vdd} v(xr.z17)={vdd}
.ic v(xr.t18)=0 v(xr.xu18.eb)={vdd} v(xr.z18)={vdd}
.ic v(xr.t19)=0 v(xr.xu19.eb)={vdd} v(xr.z19)={vdd}
.ic v(xr.t20)=0 v(xr.xu20.eb)={vdd} v(xr.z20)={vdd}
.ic v(xr.t21)=0 v(xr.xu21.eb)={vdd} v(xr.z21)={vdd}
.ic v(xr.t22)=0 v(xr.xu22.eb)={vdd} v(xr.z22)={vdd}
.ic v(xr.t23)=0 v(xr.xu23.eb)={vdd} v(xr.z23)={vdd}
.ic v(xr.t24)=0 v(xr.xu24.eb)={vdd} v(xr.z24)={vdd}
.ic v(xr.t25)=0 v(xr.xu25.eb)={vdd} v(xr.z25)={vdd}
.ic v(xr.t26)=0 v(xr.xu26.eb)={vdd} v(xr.z26)={vdd}
.ic v(xr.t27)=0 v(xr.xu27.eb)={vdd} v(xr.z27)={vdd}
.ic v(xr.t28)=0 v(xr.xu28.eb)={vdd} v(xr.z28)={vdd}
.ic v(xr.t29)=0 v(xr.xu29.eb)={vdd} v(xr.z29)={vdd}
.ic v(xr.t30)=0 v(xr.xu30.eb)={vdd} v(xr.z30)={vdd}
.ic v(xr.t31)=0 v(xr.xu31.eb)={vdd} v(xr.z31)={vdd}

.tran 1p 700p 0 1p uic

.control
run
let half = v(vdd)[0] / 2
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran rise_real when v(p0)=$&half rise=1 td=520p
meas tran rise_dummy when v(p0d)=$&half rise=1 td=520p
meas tran fall_real when v(p0)=$&half fall=1 td=520p
meas tran fall_dummy when v(p0d)=$&half fall=1 td=520p
meas tran slew_real trig v(p0) val=$&low rise=1 td=520p targ v(p0) val=$&high rise=1 td=520p
meas tran slew_dummy trig v(p0d) val=$&low rise=1 td=520p targ v(p0d) val=$&high rise=1 td=520p
let value = (rise_dummy - rise_real) * 1e12
echo "pload_rise_error_ps = $&value"
let value = (fall_dummy - fall_real) * 1e12
echo "pload_fall_error_ps = $&value"
let value = slew_real * 1e12
echo "p0_slew_real_ps = $&value"
let value = slew_dummy * 1e12
echo "p0_slew_dummy_ps = $&value"
.endc
.end
