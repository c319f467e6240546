quadrature line: code register loads, one per ldt toggle, and a code change without a toggle
.param per=400p stretch=1 tck=80p ldt0=0 qen0=1 qtrim0=1
* code A in the registers at the start, B from t1, C from t3; ldt toggles at t2 and t4
.param units=0 steps=2 ua=0 sa=2 ub=1 sb=0 uc=0 sc=8
.csparam lstop={4*per+tck+400p} tfirst={tck}
.param t1={tck+per/2} t2={tck+per+140p} t4={tck+2*per+140p} t3={tck+3*per+140p}
.param qb0={floor(steps/1)-2*floor(steps/2)}
.param qb4={floor(units/1)-2*floor(units/2)}
.param qb1={floor(steps/2)-2*floor(steps/4)}
.param qb5={floor(units/2)-2*floor(units/4)}
.param qb2={floor(steps/4)-2*floor(steps/8)}
.param qb6={floor(units/4)-2*floor(units/8)}
.param qb3={floor(steps/8)-2*floor(steps/16)}
.param qb7={floor(units/8)-2*floor(units/16)}
vdd vdd 0 {vdd}
vss vss 0 0

* PM
* The reference clock through pgen, one mirror entry unit and a fine stage with eight loads
* on, as in the core. run rises while ck is low, so the first pulse is a whole one.
vck cks 0 pulse(0 {vdd} {tck} 15p 15p {per*stretch/2-15p} {per*stretch})
rck cks cka {100*kr}
Npd1 ckb cka vdd vdd pmos_lvt l=20n nfin=2
Nnd1 ckb cka vss vss nmos_lvt l=20n nfin=2
Cckb ckb vss {0.15f*kc}
Npd2 ckr ckb vdd vdd pmos_lvt l=20n nfin=4
Nnd2 ckr ckb vss vss nmos_lvt l=20n nfin=4
Cckr ckr vss {0.15f*kc}
vrun runs 0 pwl(0 0 30p 0 45p {vdd})
rrun runs runa {100*kr}
xrun runa run vdd vss lbuf
xpg ckr run vss p0 pr vdd vss pgen
xp0l p0 vdd vss pload
xprl pr vdd vss gload
xmu vdd p0 vdd pmz pmt vdd vss cunit
xmtl pmt vdd vss tapload
xfs pmz vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss pm vdd vss fstage
* the trim detector clock and the fine register clock of the core
xpl1 pm vdd vss gload
xpl2 pm vdd vss gload

* CODE AND CONTROLS
vqc0 qcs0 0 pwl(0 {(floor(sa/1)-2*floor(sa/2))*vdd} {t1} {(floor(sa/1)-2*floor(sa/2))*vdd} {t1+15p} {(floor(sb/1)-2*floor(sb/2))*vdd} {t3} {(floor(sb/1)-2*floor(sb/2))*vdd} {t3+15p} {(floor(sc/1)-2*floor(sc/2))*vdd})
rqc0 qcs0 qca0 {100*kr}
xqc0 qca0 qc0 vdd vss lbuf
vqc1 qcs1 0 pwl(0 {(floor(sa/2)-2*floor(sa/4))*vdd} {t1} {(floor(sa/2)-2*floor(sa/4))*vdd} {t1+15p} {(floor(sb/2)-2*floor(sb/4))*vdd} {t3} {(floor(sb/2)-2*floor(sb/4))*vdd} {t3+15p} {(floor(sc/2)-2*floor(sc/4))*vdd})
rqc1 qcs1 qca1 {100*kr}
xqc1 qca1 qc1 vdd vss lbuf
vqc2 qcs2 0 pwl(0 {(floor(sa/4)-2*floor(sa/8))*vdd} {t1} {(floor(sa/4)-2*floor(sa/8))*vdd} {t1+15p} {(floor(sb/4)-2*floor(sb/8))*vdd} {t3} {(floor(sb/4)-2*floor(sb/8))*vdd} {t3+15p} {(floor(sc/4)-2*floor(sc/8))*vdd})
rqc2 qcs2 qca2 {100*kr}
xqc2 qca2 qc2 vdd vss lbuf
vqc3 qcs3 0 pwl(0 {(floor(sa/8)-2*floor(sa/16))*vdd} {t1} {(floor(sa/8)-2*floor(sa/16))*vdd} {t1+15p} {(floor(sb/8)-2*floor(sb/16))*vdd} {t3} {(floor(sb/8)-2*floor(sb/16))*vdd} {t3+15p} {(floor(sc/8)-2*floor(sc/16))*vdd})
rqc3 qcs3 qca3 {100*kr}
xqc3 qca3 qc3 vdd vss lbuf
vqc4 qcs4 0 pwl(0 {(floor(ua/1)-2*floor(ua/2))*vdd} {t1} {(floor(ua/1)-2*floor(ua/2))*vdd} {t1+15p} {(floor(ub/1)-2*floor(ub/2))*vdd} {t3} {(floor(ub/1)-2*floor(ub/2))*vdd} {t3+15p} {(floor(uc/1)-2*floor(uc/2))*vdd})
rqc4 qcs4 qca4 {100*kr}
xqc4 qca4 qc4 vdd vss lbuf
vqc5 qcs5 0 pwl(0 {(floor(ua/2)-2*floor(ua/4))*vdd} {t1} {(floor(ua/2)-2*floor(ua/4))*vdd} {t1+15p} {(floor(ub/2)-2*floor(ub/4))*vdd} {t3} {(floor(ub/2)-2*floor(ub/4))*vdd} {t3+15p} {(floor(uc/2)-2*floor(uc/4))*vdd})
rqc5 qcs5 qca5 {100*kr}
xqc5 qca5 qc5 vdd vss lbuf
vqc6 qcs6 0 pwl(0 {(floor(ua/4)-2*floor(ua/8))*vdd} {t1} {(floor(ua/4)-2*floor(ua/8))*vdd} {t1+15p} {(floor(ub/4)-2*floor(ub/8))*vdd} {t3} {(floor(ub/4)-2*floor(ub/8))*vdd} {t3+15p} {(floor(uc/4)-2*floor(uc/8))*vdd})
rqc6 qcs6 qca6 {100*kr}
xqc6 qca6 qc6 vdd vss lbuf
vqc7 qcs7 0 pwl(0 {(floor(ua/8)-2*floor(ua/16))*vdd} {t1} {(floor(ua/8)-2*floor(ua/16))*vdd} {t1+15p} {(floor(ub/8)-2*floor(ub/16))*vdd} {t3} {(floor(ub/8)-2*floor(ub/16))*vdd} {t3+15p} {(floor(uc/8)-2*floor(uc/16))*vdd})
rqc7 qcs7 qca7 {100*kr}
xqc7 qca7 qc7 vdd vss lbuf
vldt ldts 0 pwl(0 0 {t2} 0 {t2+15p} {vdd} {t4} {vdd} {t4+15p} 0)
rldt ldts ldta {100*kr}
xldt ldta ldt vdd vss lbuf
vqen qens 0 {qen0*vdd}
rqen qens qena {100*kr}
xqen qena qen vdd vss lbuf
vqtrim qtrims 0 {qtrim0*vdd}
rqtrim qtrims qtrima {100*kr}
xqtrim qtrima qtrim vdd vss lbuf

* LINE AND LATCHES
xq pm ldt qen qtrim qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 hp1 ckq x vdd vss qline
xsm pm hp1 cko vdd vss srl
* cko drives the clock tree, whose end goes to the feedback receiver
xtree cko ckt vdd vss tree
xrxf ckt ckfb vdd vss rx
xlfb ckfb vdd vss gload
xlckq ckq vdd vss gload
xlx x vdd vss gload

* START
.ic v(xq.xs1.xr.xb0.qs)={qb0*vdd} v(xq.xs1.xr.xb0.qsb)={(1-qb0)*vdd}
.ic v(xq.xs1.xr.xb1.qs)={qb1*vdd} v(xq.xs1.xr.xb1.qsb)={(1-qb1)*vdd}
.ic v(xq.xs1.xr.xb2.qs)={qb2*vdd} v(xq.xs1.xr.xb2.qsb)={(1-qb2)*vdd}
.ic v(xq.xs1.xr.xb3.qs)={qb3*vdd} v(xq.xs1.xr.xb3.qsb)={(1-qb3)*vdd}
.ic v(xq.xs1.xr.xb4.qs)={qb4*vdd} v(xq.xs1.xr.xb4.qsb)={(1-qb4)*vdd}
.ic v(xq.xs1.xr.xb5.qs)={qb5*vdd} v(xq.xs1.xr.xb5.qsb)={(1-qb5)*vdd}
.ic v(xq.xs1.xr.xb6.qs)={qb6*vdd} v(xq.xs1.xr.xb6.qsb)={(1-qb6)*vdd}
.ic v(xq.xs1.xr.xb7.qs)={qb7*vdd} v(xq.xs1.xr.xb7.qsb)={(1-qb7)*vdd}
.ic v(xq.xs1.xr.xf.qs)={ldt0*vdd} v(xq.xs1.xr.xf.qsb)={(1-ldt0)*vdd}
.ic v(xq.xs1.xr.gub)={vdd} v(xq.xs1.xr.gsb)={vdd} v(xq.xs1.xr.c3)={vdd} v(xq.xs1.xr.c5)={vdd} v(xq.xs1.xr.gu)=0 v(xq.xs1.xr.gs)=0 v(xq.xs1.xr.c2)=0 v(xq.xs1.xr.c4)=0 v(xq.xs1.xr.c6)=0
.ic v(xq.xs1.xm.na)={vdd} v(xq.xs1.xm.nb)={vdd} v(xq.xs1.xm.w1)={vdd} v(xq.xs1.xm.stop)={vdd}
.ic v(xq.xs1.z0)={vdd} v(xq.xs1.xu0.eb)={vdd} v(xq.xs1.z1)={vdd} v(xq.xs1.xu1.eb)={vdd} v(xq.xs1.z2)={vdd} v(xq.xs1.xu2.eb)={vdd} v(xq.xs1.z3)={vdd} v(xq.xs1.xu3.eb)={vdd}
.ic v(xq.xs1.z4)={vdd} v(xq.xs1.xu4.eb)={vdd} v(xq.xs1.z5)={vdd} v(xq.xs1.xu5.eb)={vdd} v(xq.xs1.z6)={vdd} v(xq.xs1.xu6.eb)={vdd} v(xq.xs1.z7)={vdd} v(xq.xs1.xu7.eb)={vdd}
.ic v(xq.xs1.z8)={vdd} v(xq.xs1.xu8.eb)={vdd} v(xq.xs1.z9)={vdd} v(xq.xs1.xu9.eb)={vdd} v(xq.xs1.z10)={vdd} v(xq.xs1.xu10.eb)={vdd} v(xq.xs1.z11)={vdd} v(xq.xs1.xu11.eb)={vdd}
.ic v(xq.xs1.z12)={vdd} v(xq.xs1.xu12.eb)={vdd} v(xq.xs1.z13)={vdd} v(xq.xs1.xu13.eb)={vdd} v(xq.xs1.z14)={vdd} v(xq.xs1.xu14.eb)={vdd} v(xq.xs1.z15)={vdd} v(xq.xs1.xu15.eb)={vdd}
.ic v(xq.xs2.xr.xb0.qs)={qb0*vdd} v(xq.xs2.xr.xb0.qsb)={(1-qb0)*vdd}
.ic v(xq.xs2.xr.xb1.qs)={qb1*vdd} v(xq.xs2.xr.xb1.qsb)={(1-qb1)*vdd}
.ic v(xq.xs2.xr.xb2.qs)={qb2*vdd} v(xq.xs2.xr.xb2.qsb)={(1-qb2)*vdd}
.ic v(xq.xs2.xr.xb3.qs)={qb3*vdd} v(xq.xs2.xr.xb3.qsb)={(1-qb3)*vdd}
.ic v(xq.xs2.xr.xb4.qs)={qb4*vdd} v(xq.xs2.xr.xb4.qsb)={(1-qb4)*vdd}
.ic v(xq.xs2.xr.xb5.qs)={qb5*vdd} v(xq.xs2.xr.xb5.qsb)={(1-qb5)*vdd}
.ic v(xq.xs2.xr.xb6.qs)={qb6*vdd} v(xq.xs2.xr.xb6.qsb)={(1-qb6)*vdd}
.ic v(xq.xs2.xr.xb7.qs)={qb7*vdd} v(xq.xs2.xr.xb7.qsb)={(1-qb7)*vdd}
.ic v(xq.xs2.xr.xf.qs)={ldt0*vdd} v(xq.xs2.xr.xf.qsb)={(1-ldt0)*vdd}
.ic v(xq.xs2.xr.gub)={vdd} v(xq.xs2.xr.gsb)={vdd} v(xq.xs2.xr.c3)={vdd} v(xq.xs2.xr.c5)={vdd} v(xq.xs2.xr.gu)=0 v(xq.xs2.xr.gs)=0 v(xq.xs2.xr.c2)=0 v(xq.xs2.xr.c4)=0 v(xq.xs2.xr.c6)=0
.ic v(xq.xs2.xm.na)={vdd} v(xq.xs2.xm.nb)={vdd} v(xq.xs2.xm.w1)={vdd} v(xq.xs2.xm.stop)={vdd}
.ic v(xq.xs2.z0)={vdd} v(xq.xs2.xu0.eb)={vdd} v(xq.xs2.z1)={vdd} v(xq.xs2.xu1.eb)={vdd} v(xq.xs2.z2)={vdd} v(xq.xs2.xu2.eb)={vdd} v(xq.xs2.z3)={vdd} v(xq.xs2.xu3.eb)={vdd}
.ic v(xq.xs2.z4)={vdd} v(xq.xs2.xu4.eb)={vdd} v(xq.xs2.z5)={vdd} v(xq.xs2.xu5.eb)={vdd} v(xq.xs2.z6)={vdd} v(xq.xs2.xu6.eb)={vdd} v(xq.xs2.z7)={vdd} v(xq.xs2.xu7.eb)={vdd}
.ic v(xq.xs2.z8)={vdd} v(xq.xs2.xu8.eb)={vdd} v(xq.xs2.z9)={vdd} v(xq.xs2.xu9.eb)={vdd} v(xq.xs2.z10)={vdd} v(xq.xs2.xu10.eb)={vdd} v(xq.xs2.z11)={vdd} v(xq.xs2.xu11.eb)={vdd}
.ic v(xq.xs2.z12)={vdd} v(xq.xs2.xu12.eb)={vdd} v(xq.xs2.z13)={vdd} v(xq.xs2.xu13.eb)={vdd} v(xq.xs2.z14)={vdd} v(xq.xs2.xu14.eb)={vdd} v(xq.xs2.z15)={vdd} v(xq.xs2.xu15.eb)={vdd}
.ic v(xmu.eb)={vdd} v(pmz)={vdd}
.ic v(xq.qp2b)={vdd} v(xq.hp2b)={vdd} v(xq.xst.qp1b)={vdd} v(xq.xst.hp1b)={vdd}
.ic v(xq.xst.x)={0*vdd} v(xq.xst.xb)={(1-0)*vdd} v(xq.xst.y)={1*vdd} v(xq.xst.yb)={(1-1)*vdd}

.options method=trap klu

.control
tran 1p $&lstop 0 1p uic
let vh = v(vdd)[0]/2

* SECTION DELAYS BY PERIOD
* Periods 1 and 2 run code A. Both sections load B in period 2, load it again in period 3,
* and must ignore the change to C in period 4 that comes without a toggle.
foreach k 1 2 3 4 5
  meas tran tpm when v(pm)=$&vh rise=$k from=$&tfirst
  meas tran tqp when v(xq.qp)=$&vh rise=1 from=$&tpm
  meas tran thp when v(xq.hp)=$&vh rise=1 from=$&tqp
  let q1 = (tqp - tpm)*1e12
  let q2 = (thp - tqp)*1e12
  echo "q1_period$k = $&q1"
  echo "q2_period$k = $&q2"
  set q1_$k = "$&q1"
  set q2_$k = "$&q2"
end
let load_step_ps = $q1_3 - $q1_2
let reload_step_ps = $q1_4 - $q1_3
let hold_step_ps = $q1_5 - $q1_4
let section_gap_ps = $q2_3 - $q1_3
echo "load_step_ps = $&load_step_ps"
echo "reload_step_ps = $&reload_step_ps"
echo "hold_step_ps = $&hold_step_ps"
echo "section_gap_ps = $&section_gap_ps"

* PULSE COUNT
* two pulses on each tap in every period, none lost or added across the loads
meas tran tend when v(pm)=$&vh rise=5 from=$&tfirst
let n = length(time)
let inside = (time[1,n-1] gt tfirst)*(time[1,n-1] lt tend)
let qs = v(xq.qp) gt vh
let hs = v(xq.hp) gt vh
let qup = (qs[1,n-1] - qs[0,n-2]) gt 0.5
let hup = (hs[1,n-1] - hs[0,n-2]) gt 0.5
let qp_pulses = mean(qup*inside)*(n-1)
let hp_pulses = mean(hup*inside)*(n-1)
echo "qp_pulses = $&qp_pulses"
echo "hp_pulses = $&hp_pulses"
.endc
.end
