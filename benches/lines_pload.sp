p0 load dummy: pgen into the real mirror line and sbuf against pgen into pload
.options method=trap
vdd vdd 0 {vdd}
vss vss 0 0

.subckt lines_inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cout out vss {0.15f*kc}
.ends

* CLOCK, RUN AND PASS
vck cksrc 0 pulse(0 {vdd} 50p 15p 15p 600p 2n)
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
* Code 10, as after a measure pass. Every enable starts high so that no idle entry stack has a
* floating middle node at the operating point.
xpg ck run pass p0 pr vdd vss pgen
xprl pr vdd vss gload
xsb p0 sck vdd vss sbuf
xsl sck vdd vss sload
vsel0 sel0 0 pwl(0 0 10p 0 25p {vdd})
Rsel0 sel0 sela0 {100*kr}
xen0 sela0 en0 vdd vss lines_inv
vsel1 sel1 0 pwl(0 0 10p 0 25p {vdd})
Rsel1 sel1 sela1 {100*kr}
xen1 sela1 en1 vdd vss lines_inv
vsel2 sel2 0 pwl(0 0 10p 0 25p {vdd})
Rsel2 sel2 sela2 {100*kr}
xen2 sela2 en2 vdd vss lines_inv
vsel3 sel3 0 pwl(0 0 10p 0 25p {vdd})
Rsel3 sel3 sela3 {100*kr}
xen3 sela3 en3 vdd vss lines_inv
vsel4 sel4 0 pwl(0 0 10p 0 25p {vdd})
Rsel4 sel4 sela4 {100*kr}
xen4 sela4 en4 vdd vss lines_inv
vsel5 sel5 0 pwl(0 0 10p 0 25p {vdd})
Rsel5 sel5 sela5 {100*kr}
xen5 sela5 en5 vdd vss lines_inv
vsel6 sel6 0 pwl(0 0 10p 0 25p {vdd})
Rsel6 sel6 sela6 {100*kr}
xen6 sela6 en6 vdd vss lines_inv
vsel7 sel7 0 pwl(0 0 10p 0 25p {vdd})
Rsel7 sel7 sela7 {100*kr}
xen7 sela7 en7 vdd vss lines_inv
vsel8 sel8 0 pwl(0 0 10p 0 25p {vdd})
Rsel8 sel8 sela8 {100*kr}
xen8 sela8 en8 vdd vss lines_inv
vsel9 sel9 0 pwl(0 0 10p 0 25p {vdd})
Rsel9 sel9 sela9 {100*kr}
xen9 sela9 en9 vdd vss lines_inv
vsel10 sel10 0 pwl(0 0 10p 0 25p 0)
Rsel10 sel10 sela10 {100*kr}
xen10 sela10 en10 vdd vss lines_inv
vsel11 sel11 0 pwl(0 0 10p 0 25p {vdd})
Rsel11 sel11 sela11 {100*kr}
xen11 sela11 en11 vdd vss lines_inv
vsel12 sel12 0 pwl(0 0 10p 0 25p {vdd})
Rsel12 sel12 sela12 {100*kr}
xen12 sela12 en12 vdd vss lines_inv
vsel13 sel13 0 pwl(0 0 10p 0 25p {vdd})
Rsel13 sel13 sela13 {100*kr}
xen13 sela13 en13 vdd vss lines_inv
vsel14 sel14 0 pwl(0 0 10p 0 25p {vdd})
Rsel14 sel14 sela14 {100*kr}
xen14 sela14 en14 vdd vss lines_inv
vsel15 sel15 0 pwl(0 0 10p 0 25p {vdd})
Rsel15 sel15 sela15 {100*kr}
xen15 sela15 en15 vdd vss lines_inv
vsel16 sel16 0 pwl(0 0 10p 0 25p {vdd})
Rsel16 sel16 sela16 {100*kr}
xen16 sela16 en16 vdd vss lines_inv
vsel17 sel17 0 pwl(0 0 10p 0 25p {vdd})
Rsel17 sel17 sela17 {100*kr}
xen17 sela17 en17 vdd vss lines_inv
vsel18 sel18 0 pwl(0 0 10p 0 25p {vdd})
Rsel18 sel18 sela18 {100*kr}
xen18 sela18 en18 vdd vss lines_inv
vsel19 sel19 0 pwl(0 0 10p 0 25p {vdd})
Rsel19 sel19 sela19 {100*kr}
xen19 sela19 en19 vdd vss lines_inv
vsel20 sel20 0 pwl(0 0 10p 0 25p {vdd})
Rsel20 sel20 sela20 {100*kr}
xen20 sela20 en20 vdd vss lines_inv
vsel21 sel21 0 pwl(0 0 10p 0 25p {vdd})
Rsel21 sel21 sela21 {100*kr}
xen21 sela21 en21 vdd vss lines_inv
vsel22 sel22 0 pwl(0 0 10p 0 25p {vdd})
Rsel22 sel22 sela22 {100*kr}
xen22 sela22 en22 vdd vss lines_inv
vsel23 sel23 0 pwl(0 0 10p 0 25p {vdd})
Rsel23 sel23 sela23 {100*kr}
xen23 sela23 en23 vdd vss lines_inv
vsel24 sel24 0 pwl(0 0 10p 0 25p {vdd})
Rsel24 sel24 sela24 {100*kr}
xen24 sela24 en24 vdd vss lines_inv
vsel25 sel25 0 pwl(0 0 10p 0 25p {vdd})
Rsel25 sel25 sela25 {100*kr}
xen25 sela25 en25 vdd vss lines_inv
vsel26 sel26 0 pwl(0 0 10p 0 25p {vdd})
Rsel26 sel26 sela26 {100*kr}
xen26 sela26 en26 vdd vss lines_inv
vsel27 sel27 0 pwl(0 0 10p 0 25p {vdd})
Rsel27 sel27 sela27 {100*kr}
xen27 sela27 en27 vdd vss lines_inv
vsel28 sel28 0 pwl(0 0 10p 0 25p {vdd})
Rsel28 sel28 sela28 {100*kr}
xen28 sela28 en28 vdd vss lines_inv
vsel29 sel29 0 pwl(0 0 10p 0 25p {vdd})
Rsel29 sel29 sela29 {100*kr}
xen29 sela29 en29 vdd vss lines_inv
vsel30 sel30 0 pwl(0 0 10p 0 25p {vdd})
Rsel30 sel30 sela30 {100*kr}
xen30 sela30 en30 vdd vss lines_inv
vsel31 sel31 0 pwl(0 0 10p 0 25p {vdd})
Rsel31 sel31 sela31 {100*kr}
xen31 sela31 en31 vdd vss lines_inv
xr p0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 out vdd vss rline
xfl out vdd vss gload

* DUMMY LOAD
xpgd ck run pass p0d prd vdd vss pgen
xprld prd vdd vss gload
xpl p0d vdd vss pload

.tran 1p 200p 0 1p

.control
run
let half = v(vdd)[0] / 2
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran rise_real when v(p0)=$&half rise=1
meas tran rise_dummy when v(p0d)=$&half rise=1
meas tran fall_real when v(p0)=$&half fall=1
meas tran fall_dummy when v(p0d)=$&half fall=1
meas tran slew_real trig v(p0) val=$&low rise=1 targ v(p0) val=$&high rise=1
meas tran slew_dummy trig v(p0d) val=$&low rise=1 targ v(p0d) val=$&high rise=1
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
