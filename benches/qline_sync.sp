quadrature line: pass steering from every start state with hp2 on pm, trim latch and enables
.param per=250p stretch=1 tck=80p units=0 steps=2 ldt0=0 qen0=1 qtrim0=1 x0=0 y0=1
.param qb0={floor(steps/1)-2*floor(steps/2)}
.param qb1={floor(steps/2)-2*floor(steps/4)}
.param qb2={floor(steps/4)-2*floor(steps/8)}
.param qb3={floor(steps/8)-2*floor(steps/16)}
.param qb4={floor(units/1)-2*floor(units/2)}
.param qb5={floor(units/2)-2*floor(units/4)}
.param qb6={floor(units/4)-2*floor(units/8)}
.param qb7={floor(units/8)-2*floor(units/16)}
.csparam tfirst={tck}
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
* x0 and y0 choose the pass latch state; 0 and 1 is the state at the start of a period.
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
.ic v(xq.xst.x)={x0*vdd} v(xq.xst.xb)={(1-x0)*vdd} v(xq.xst.y)={y0*vdd} v(xq.xst.yb)={(1-y0)*vdd}

.options method=trap klu

.control
* SECTION DELAY
* The period is then set to four section delays, so that the second hp meets the next pm.
tran 1p 460p 0 1p uic
let vh = v(vdd)[0]/2
meas tran tpm when v(pm)=$&vh rise=1 from=$&tfirst
meas tran tqp when v(xq.qp)=$&vh rise=1 from=$&tpm
meas tran thp when v(xq.hp)=$&vh rise=1 from=$&tqp
let q = (thp - tpm)/2
let qps = q*1e12
echo "q_ps = $&qps"
let per = 4*q
set per = "$&per"
let tstop = 4.2*per
set tstop = "$&tstop"
destroy all

* PASS STEERING FROM EVERY START STATE
* The first run starts right; the three wrong starts must give the same edges from the
* second period on.
alterparam per = $per
foreach start 01 11 00 10
  if $start = 01
    alterparam x0 = 0
    alterparam y0 = 1
  end
  if $start = 11
    alterparam x0 = 1
    alterparam y0 = 1
  end
  if $start = 00
    alterparam x0 = 0
    alterparam y0 = 0
  end
  if $start = 10
    alterparam x0 = 1
    alterparam y0 = 0
  end
  reset
  tran 1p $tstop 0 1p uic
  let vh = v(vdd)[0]/2
  meas tran tpm3 when v(pm)=$&vh rise=3 from=$&tfirst
  let tstart = tpm3 - 60e-12
  meas tran thp2 when v(xq.hp)=$&vh rise=1 from=$&tstart
  meas tran tpm when v(pm)=$&vh rise=2 from=$&tfirst
  meas tran tcf when v(cko)=$&vh fall=1 from=$&tpm
  meas tran tqr when v(ckq)=$&vh rise=1 from=$&tpm
  meas tran tqf when v(ckq)=$&vh fall=1 from=$&tqr
  let e1 = (tcf - tpm)*1e12
  let e2 = (tqr - tpm)*1e12
  let e3 = (tqf - tpm)*1e12
  if $start = 01
    set ra2 = "$&e1"
    set rb2 = "$&e2"
    set rc2 = "$&e3"
  end
  let dev = abs(e1 - $ra2) + abs(e2 - $rb2) + abs(e3 - $rc2)
  echo "resync_p2_ps_$start = $&dev"
  meas tran tpm when v(pm)=$&vh rise=3 from=$&tfirst
  meas tran tcf when v(cko)=$&vh fall=1 from=$&tpm
  meas tran tqr when v(ckq)=$&vh rise=1 from=$&tpm
  meas tran tqf when v(ckq)=$&vh fall=1 from=$&tqr
  let e1 = (tcf - tpm)*1e12
  let e2 = (tqr - tpm)*1e12
  let e3 = (tqf - tpm)*1e12
  if $start = 01
    set ra3 = "$&e1"
    set rb3 = "$&e2"
    set rc3 = "$&e3"
  end
  let dev = abs(e1 - $ra3) + abs(e2 - $rb3) + abs(e3 - $rc3)
  echo "resync_p3_ps_$start = $&dev"
  if $start = 01
    let hpm = (thp2 - tpm3)*1e12
    echo "hp2_to_pm_ps = $&hpm"
  end
  destroy all
end

* TRIM LATCH
* The trim path lags hp2 by four quadrature set paths, so x is high at pm only when the period
* exceeds four section delays by more than that. One run on each side.
alterparam x0 = 0
alterparam y0 = 1
foreach side 1 -1
  let p = $per + 30e-12 + $side*40e-12
  set pv = "$&p"
  alterparam per = $pv
  reset
  tran 1p $tstop 0 1p uic
  let vh = v(vdd)[0]/2
  meas tran tpm2 when v(pm)=$&vh rise=2 from=$&tfirst
  meas tran tpm3 when v(pm)=$&vh rise=3 from=$&tfirst
  meas tran xat find v(x) at=$&tpm3
  let thalf = tpm2 + $pv/2
  meas tran txr when v(x)=$&vh rise=1 from=$&thalf
  let xlead = (tpm3 - txr)*1e12
  let xhi = xat gt vh
  if $side = 1
    echo "x_long_period = $&xhi"
    echo "x_lead_long_ps = $&xlead"
  else
    echo "x_short_period = $&xhi"
    echo "x_lead_short_ps = $&xlead"
  end
  destroy all
end

* QUADRATURE AND TRIM DISABLED
* ckq and x stay low while the line keeps resetting the main latch.
alterparam per = $per
alterparam qen0 = 0
alterparam qtrim0 = 0
reset
tran 1p $tstop 0 1p uic
let vh = v(vdd)[0]/2
meas tran tpm2 when v(pm)=$&vh rise=2 from=$&tfirst
meas tran ckq_max max v(ckq) from=$&tpm2
meas tran x_max max v(x) from=$&tpm2
meas tran tcr when v(cko)=$&vh rise=1 from=$&tpm2
meas tran tcf when v(cko)=$&vh fall=1 from=$&tcr
let cduty = 100*(tcf - tcr)/$per
echo "ckq_max_qen0 = $&ckq_max"
echo "x_max_qtrim0 = $&x_max"
echo "cko_duty_qen0_pct = $&cduty"
.endc
.end
