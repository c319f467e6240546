quadrature line: section delay against code, quadrature tap and duty at 4 GHz
.param per=250p stretch=1 tck=80p units=0 steps=0 ldt0=0 qen0=1 qtrim0=1
.param qb0={floor(steps/1)-2*floor(steps/2)}
.param qb1={floor(steps/2)-2*floor(steps/4)}
.param qb2={floor(steps/4)-2*floor(steps/8)}
.param qb3={floor(steps/8)-2*floor(steps/16)}
.param qb4={floor(units/1)-2*floor(units/2)}
.param qb5={floor(units/2)-2*floor(units/4)}
.param qb6={floor(units/4)-2*floor(units/8)}
.param qb7={floor(units/8)-2*floor(units/16)}
.csparam tfirst={tck}
.csparam qstop={3*per+10p} qper={per}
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
* Every run starts from this state with uic: codes loaded, followers equal to ldt, both
* lines empty and the pass latches at the start of a period.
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
* SECTION DELAY AGAINST CODE
* First pass at half the frequency, so that even long codes do not wrap: pm to qp is S1, qp
* to hp is S2.
alterparam stretch = 2
foreach code 0 1 4 10
  if $code = 10
    alterparam units = 0
    alterparam steps = 10
    reset
    tran 1p 620p 0 1p uic
    let vh = v(vdd)[0]/2
  else
    alterparam units = $code
    alterparam steps = 0
    reset
    tran 1p 620p 0 1p uic
    let vh = v(vdd)[0]/2
  end
  meas tran tpm when v(pm)=$&vh rise=1 from=$&tfirst
  meas tran tqp when v(xq.qp)=$&vh rise=1 from=$&tpm
  meas tran thp when v(xq.hp)=$&vh rise=1 from=$&tqp
  let q1 = (tqp - tpm)*1e12
  let q2 = (thp - tqp)*1e12
  set q1_$code = "$&q1"
  set q2_$code = "$&q2"
  destroy all
end
let q_u_ps = ($q1_4 - $q1_1)/3
let q_s_ps = ($q1_10 - $q1_0)/10
let q_e_ps = $q1_1 - 2*q_u_ps
let q_first_unit_ps = $q1_1 - $q1_0
let q_nf = q_u_ps/q_s_ps
let q_mismatch_ps = $q2_0 - $q1_0
echo "q_e_ps = $&q_e_ps"
echo "q_u_ps = $&q_u_ps"
echo "q_s_ps = $&q_s_ps"
echo "q_nf = $&q_nf"
echo "q_first_unit_ps = $&q_first_unit_ps"
echo "q_mismatch_ps = $&q_mismatch_ps"
echo "q_code0_ps = $q1_0"
echo "q_units1_ps = $q1_1"
echo "q_units4_ps = $q1_4"
echo "q_steps10_ps = $q1_10"

* QUADRATURE AND DUTY
* The latch inputs add a fixed delay after each tap, so the section delay that puts ckq on
* T/4 is taken from the code 0 run. The three codes around it are run and the one nearest
* T/4 is kept. The steering needs the second pass of a period to end before the first pass
* of the next, so this part runs only where three section delays at code 0 fit in a period.
let fits = 3*$q1_0 lt 0.95e12*qper
echo "q_range_ok = $&fits"
if fits
  alterparam stretch = 1
  alterparam units = 0
  alterparam steps = 0
  reset
  tran 1p $&qstop 0 1p uic
  let vh = v(vdd)[0]/2
  meas tran tpm2 when v(pm)=$&vh rise=2 from=$&tfirst
  meas tran tpm3 when v(pm)=$&vh rise=3 from=$&tfirst
  meas tran tqp2 when v(xq.qp)=$&vh rise=1 from=$&tpm2
  meas tran thp2 when v(xq.hp)=$&vh rise=1 from=$&tqp2
  meas tran tqp3 when v(xq.qp)=$&vh rise=1 from=$&thp2
  meas tran tcr when v(cko)=$&vh rise=1 from=$&tpm2
  meas tran tcf when v(cko)=$&vh fall=1 from=$&tcr
  meas tran tqr when v(ckq)=$&vh rise=1 from=$&tpm2
  meas tran tqf when v(ckq)=$&vh fall=1 from=$&tqr
  meas tran txr when v(x)=$&vh rise=1 from=$&tcf
  meas tran wpm trig v(pm) val=$&vh rise=2 targ v(pm) val=$&vh fall=2
  let period = tpm3 - tpm2
  let qerr = (tqr - tcr - period/4)*1e12
  let herr = (tcf - tcr - period/2)*1e12
  let cduty = 100*(tcf - tcr)/period
  let qduty = 100*(tqf - tqr)/period
  let xlead = (tpm3 - txr)*1e12
  let qoff = (tqr - tqp2 - tcr + tpm2)*1e12
  let wpm = wpm*1e12
  let dlink = (thp2 - 2*tqp2 + tpm2)*1e12
  let drecirc = (tqp3 - thp2 - tqp2 + tpm2)*1e12
  let target = 1e12*period/4 - qoff
  let rest = target - q_e_ps - q_u_ps
  let bu = floor((rest - 2*q_s_ps)/q_u_ps)
  if bu < 0
    let bu = 0
  end
  if bu > 15
    let bu = 15
  end
  let bs = floor((rest - bu*q_u_ps)/q_s_ps + 0.5)
  if bs < 1
    let bs = 1
  end
  if bs > 14
    let bs = 14
  end
  echo "q_target_ps = $&target"
  echo "quad_offset_ps = $&qoff"
  set bu = "$&bu"
  set bs = "$&bs"
  set best = 1e9
  destroy all
  foreach step 0 1 2
    let cs = $bs - 1 + $step
    alterparam units = $bu
    alterparam steps = $&cs
    reset
    tran 1p $&qstop 0 1p uic
    let vh = v(vdd)[0]/2
    meas tran tpm2 when v(pm)=$&vh rise=2 from=$&tfirst
    meas tran tpm3 when v(pm)=$&vh rise=3 from=$&tfirst
    meas tran tqp2 when v(xq.qp)=$&vh rise=1 from=$&tpm2
    meas tran thp2 when v(xq.hp)=$&vh rise=1 from=$&tqp2
    meas tran tqp3 when v(xq.qp)=$&vh rise=1 from=$&thp2
    meas tran tcr when v(cko)=$&vh rise=1 from=$&tpm2
    meas tran tcf when v(cko)=$&vh fall=1 from=$&tcr
    meas tran tqr when v(ckq)=$&vh rise=1 from=$&tpm2
    meas tran tqf when v(ckq)=$&vh fall=1 from=$&tqr
    meas tran txr when v(x)=$&vh rise=1 from=$&tcf
    meas tran wpm trig v(pm) val=$&vh rise=2 targ v(pm) val=$&vh fall=2
    let period = tpm3 - tpm2
    let qerr = (tqr - tcr - period/4)*1e12
    let herr = (tcf - tcr - period/2)*1e12
    let cduty = 100*(tcf - tcr)/period
    let qduty = 100*(tqf - tqr)/period
    let xlead = (tpm3 - txr)*1e12
    let qoff = (tqr - tqp2 - tcr + tpm2)*1e12
    let wpm = wpm*1e12
    let dlink = (thp2 - 2*tqp2 + tpm2)*1e12
    let drecirc = (tqp3 - thp2 - tqp2 + tpm2)*1e12
    let aq = abs(qerr)
    if aq < $best
      set best = "$&aq"
      set b_cs = "$&cs"
      set b_qerr = "$&qerr"
      set b_herr = "$&herr"
      set b_cduty = "$&cduty"
      set b_qduty = "$&qduty"
      set b_xlead = "$&xlead"
      set b_wpm = "$&wpm"
      set b_dlink = "$&dlink"
      set b_drecirc = "$&drecirc"
    end
    destroy all
  end
  echo "best_units = $bu"
  echo "best_steps = $b_cs"
  echo "qp1_err_ps = $b_qerr"
  echo "hp1_err_ps = $b_herr"
  echo "cko_duty_pct = $b_cduty"
  echo "ckq_duty_pct = $b_qduty"
  echo "x_lead_ps = $b_xlead"
  echo "pm_width_ps = $b_wpm"
  echo "s2_minus_s1_ps = $b_dlink"
  echo "recirc_minus_s1_ps = $b_drecirc"
end
.endc
.end
