quadrature line at one code in the core's surroundings: trim decision, quadrature tap and duty
.param per={1/freq} tck=80p
.param qb0={floor(steps/1)-2*floor(steps/2)}
.param qb1={floor(steps/2)-2*floor(steps/4)}
.param qb2={floor(steps/4)-2*floor(steps/8)}
.param qb3={floor(steps/8)-2*floor(steps/16)}
.param qb4={floor(units/1)-2*floor(units/2)}
.param qb5={floor(units/2)-2*floor(units/4)}
.param qb6={floor(units/4)-2*floor(units/8)}
.param qb7={floor(units/8)-2*floor(units/16)}
.param ldt0=0
.csparam tfirst={tck} qper={1/freq} tend={tstop} qenm={qen0} section={section} nvotes={votes}
vdd vdd 0 {vdd}
vss vss 0 0

* PM
* ckin through its source impedance, rx, pgen, one mirror entry unit and the fine stage with
* eight loads on, each loaded as in the core. run rises while ck is low.
vck cks 0 pulse(0 {vdd} {tck} 15p 15p {per/2-15p} {per})
rck cks ckin {100*kr}
xrx ckin ckr vdd vss rx
xckl1 ckr vdd vss gload
xckl2 ckr vdd vss gload
xckl3 ckr vdd vss gload
vrun runs 0 pwl(0 0 30p 0 45p {vdd})
rrun runs runa {100*kr}
xrun runa run vdd vss lbuf
xpg ckr run vss p0 pr vdd vss pgen
xp0l p0 vdd vss pload
xprl pr vdd vss gload
xmu vdd p0 vdd pmz pmt vdd vss cunit
xmtl pmt vdd vss tapload
xfs pmz vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss pm vdd vss fstage
xfrl pm vdd vss gload

* CODE AND CONTROLS
* The registers are preset to the code below, and ldt stays equal to their followers.
vqc0 qcs0 0 {qb0*vdd}
rqc0 qcs0 qca0 {100*kr}
xqc0 qca0 qc0 vdd vss lbuf
vqc1 qcs1 0 {qb1*vdd}
rqc1 qcs1 qca1 {100*kr}
xqc1 qca1 qc1 vdd vss lbuf
vqc2 qcs2 0 {qb2*vdd}
rqc2 qcs2 qca2 {100*kr}
xqc2 qca2 qc2 vdd vss lbuf
vqc3 qcs3 0 {qb3*vdd}
rqc3 qcs3 qca3 {100*kr}
xqc3 qca3 qc3 vdd vss lbuf
vqc4 qcs4 0 {qb4*vdd}
rqc4 qcs4 qca4 {100*kr}
xqc4 qca4 qc4 vdd vss lbuf
vqc5 qcs5 0 {qb5*vdd}
rqc5 qcs5 qca5 {100*kr}
xqc5 qca5 qc5 vdd vss lbuf
vqc6 qcs6 0 {qb6*vdd}
rqc6 qcs6 qca6 {100*kr}
xqc6 qca6 qc6 vdd vss lbuf
vqc7 qcs7 0 {qb7*vdd}
rqc7 qcs7 qca7 {100*kr}
xqc7 qca7 qc7 vdd vss lbuf
vldt ldts 0 {ldt0*vdd}
rldt ldts ldta {100*kr}
xldt ldta ldt vdd vss lbuf
vqen qens 0 {qen0*vdd}
rqen qens qena {100*kr}
xqen qena qen vdd vss lbuf
vqtrim qtrims 0 {vdd}
rqtrim qtrims qtrima {100*kr}
xqtrim qtrima qtrim vdd vss lbuf

* LINE, LATCHES, TRIM DETECTOR AND LOADS
xq pm ldt qen qtrim qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 hp1 ckq x vdd vss qline
xsm pm hp1 cko vdd vss srl
xpdt pm x qdi vdd vss sapd
xqdl qdi vdd vss gload
xtree cko fbin vdd vss tree
xrxf fbin ckfb vdd vss rx
xfbl1 ckfb vdd vss gload
xfbl2 ckfb vdd vss gload
xfbl3 ckfb vdd vss gload
xckql ckq vdd vss gload

* START
* Codes loaded, followers equal to ldt, both lines empty and the pass latches at the start of
* a period, as after a load in the core.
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
.ic v(xq.qp2b)={vdd} v(xq.hp2b)={vdd} v(xq.xst.qp1b)={vdd} v(xq.xst.hp1b)={vdd}
.ic v(xq.xst.x)={0*vdd} v(xq.xst.xb)={(1-0)*vdd} v(xq.xst.y)={1*vdd} v(xq.xst.yb)={(1-1)*vdd}
.ic v(xmu.eb)={vdd} v(pmz)={vdd}

.options method=trap klu

.control
tran 1p $&tend 0 1p uic
rusage all
let vh = v(vdd)[0]/2
meas tran tpm1 when v(pm)=$&vh rise=1 from=$&tfirst

if section > 0.5
* SECTION AT THIS CODE
* The first pass only: pm to qp is S1, and x rises 4q plus the trim overhead after pm.
  meas tran tqp1 when v(xq.qp)=$&vh rise=1 from=$&tpm1
  let q_ps = (tqp1 - tpm1)*1e12
  echo "q_ps = $&q_ps"
  if section > 1.5
    meas tran txr1 when v(x)=$&vh rise=1 from=$&tqp1
    let x_ps = (txr1 - tpm1)*1e12
    echo "x_ps = $&x_ps"
  end
else
* DECISIONS
* The decision at pm 2 still carries the start from preset nodes, so votes are read from pm 3
* on, each half a period after the pm that samples x.
  meas tran tpm2 when v(pm)=$&vh rise=2 from=$&tfirst
  meas tran tpm3 when v(pm)=$&vh rise=3 from=$&tfirst
  meas tran tqp2 when v(xq.qp)=$&vh rise=1 from=$&tpm2
  let q_ps = (tqp2 - tpm2)*1e12
  echo "q_ps = $&q_ps"
  let tread = tpm3 + qper/2
  meas tran late3 find v(qdi) at=$&tread
  let vote = late3 gt vh
  echo "vote1 = $&vote"
  if nvotes > 1.5
    meas tran tpm4 when v(pm)=$&vh rise=4 from=$&tfirst
    let tread = tpm4 + qper/2
    meas tran late4 find v(qdi) at=$&tread
    let vote = late4 gt vh
    echo "vote2 = $&vote"
  end
  if nvotes > 2.5
    meas tran tpm5 when v(pm)=$&vh rise=5 from=$&tfirst
    let tread = tpm5 + qper/2
    meas tran late5 find v(qdi) at=$&tread
    let vote = late5 gt vh
    echo "vote3 = $&vote"
  end

* MAIN CLOCK IN PERIOD 2
  meas tran tcr when v(cko)=$&vh rise=1 from=$&tpm2
  meas tran tcf when v(cko)=$&vh fall=1 from=$&tcr
  meas tran tcr3 when v(cko)=$&vh rise=1 from=$&tpm3
  let period = tcr3 - tcr
  let half_err_ps = (tcf - tcr - period/2)*1e12
  let duty_pct = 100*(tcf - tcr)/period
  let period_ps = period*1e12
  echo "period_ps = $&period_ps"
  echo "half_err_ps = $&half_err_ps"
  echo "duty_pct = $&duty_pct"
  if qenm > 0.5
    meas tran tqr when v(ckq)=$&vh rise=1 from=$&tcr
    meas tran tcf2 when v(cko)=$&vh fall=1 from=$&tcr
    meas tran txr when v(x)=$&vh rise=1 from=$&tcf2
    let quad_err_ps = (tqr - tcr - period/4)*1e12
    let x_lead_ps = (tpm3 - txr)*1e12
    echo "quad_err_ps = $&quad_err_ps"
    echo "x_lead_ps = $&x_lead_ps"
  else
    meas tran ckq_max max v(ckq) from=$&tpm1 to=$&tend
    echo "ckq_max_v = $&ckq_max"
  end
end
.endc
.end
