measure and mirror lines: unit delays, mirror delay against the entry code, pulse widths
.options method=trap
.param k=31
vdd vdd 0 {vdd}
vss vss 0 0

* DRIVER
.subckt lines_inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cout out vss {0.15f*kc}
.ends

* CLOCK AND PULSE
* One rising edge through 100 ohm and two inverters into pgen, which forms p0 as in the core.
vck cksrc 0 pulse(0 {vdd} 150p 15p 15p 600p 2n)
Rck cksrc cka {100*kr}
xck1 cka ckb vdd vss lines_inv
xck2 ckb ck vdd vss lines_inv
vrun runsrc 0 0
Rrun runsrc runa {100*kr}
xrun runa run vdd vss lines_inv
vpass passsrc 0 {vdd}
Rpass passsrc passa {100*kr}
xpass passa pass vdd vss lines_inv
xpg ck run pass p0 pr vdd vss pgen
xprl pr vdd vss gload

* SAMPLING-CLOCK BUFFER
* As in the replica, the sbuf copy with its dummy load feeds the measure line.
xsb p0 sck vdd vss sbuf
xsl sck vdd vss sload

* MEASURE LINE
xm sck t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss mline
xtl0 t0 vdd vss tapload
xtl1 t1 vdd vss tapload
xtl2 t2 vdd vss tapload
xtl3 t3 vdd vss tapload
xtl4 t4 vdd vss tapload
xtl5 t5 vdd vss tapload
xtl6 t6 vdd vss tapload
xtl7 t7 vdd vss tapload
xtl8 t8 vdd vss tapload
xtl9 t9 vdd vss tapload
xtl10 t10 vdd vss tapload
xtl11 t11 vdd vss tapload
xtl12 t12 vdd vss tapload
xtl13 t13 vdd vss tapload
xtl14 t14 vdd vss tapload
xtl15 t15 vdd vss tapload
xtl16 t16 vdd vss tapload
xtl17 t17 vdd vss tapload
xtl18 t18 vdd vss tapload
xtl19 t19 vdd vss tapload
xtl20 t20 vdd vss tapload
xtl21 t21 vdd vss tapload
xtl22 t22 vdd vss tapload
xtl23 t23 vdd vss tapload
xtl24 t24 vdd vss tapload
xtl25 t25 vdd vss tapload
xtl26 t26 vdd vss tapload
xtl27 t27 vdd vss tapload
xtl28 t28 vdd vss tapload
xtl29 t29 vdd vss tapload
xtl30 t30 vdd vss tapload
xtl31 t31 vdd vss tapload

* MIRROR LINE
* Entry code k selects the one enable that stays high. Every enable starts high and the others fall
* before p0 rises, as after a code load.
vsel0 sel0 0 pwl(0 0 60p 0 75p {(k==0) ? 0 : vdd})
Rsel0 sel0 sela0 {100*kr}
xen0 sela0 en0 vdd vss lines_inv
vsel1 sel1 0 pwl(0 0 60p 0 75p {(k==1) ? 0 : vdd})
Rsel1 sel1 sela1 {100*kr}
xen1 sela1 en1 vdd vss lines_inv
vsel2 sel2 0 pwl(0 0 60p 0 75p {(k==2) ? 0 : vdd})
Rsel2 sel2 sela2 {100*kr}
xen2 sela2 en2 vdd vss lines_inv
vsel3 sel3 0 pwl(0 0 60p 0 75p {(k==3) ? 0 : vdd})
Rsel3 sel3 sela3 {100*kr}
xen3 sela3 en3 vdd vss lines_inv
vsel4 sel4 0 pwl(0 0 60p 0 75p {(k==4) ? 0 : vdd})
Rsel4 sel4 sela4 {100*kr}
xen4 sela4 en4 vdd vss lines_inv
vsel5 sel5 0 pwl(0 0 60p 0 75p {(k==5) ? 0 : vdd})
Rsel5 sel5 sela5 {100*kr}
xen5 sela5 en5 vdd vss lines_inv
vsel6 sel6 0 pwl(0 0 60p 0 75p {(k==6) ? 0 : vdd})
Rsel6 sel6 sela6 {100*kr}
xen6 sela6 en6 vdd vss lines_inv
vsel7 sel7 0 pwl(0 0 60p 0 75p {(k==7) ? 0 : vdd})
Rsel7 sel7 sela7 {100*kr}
xen7 sela7 en7 vdd vss lines_inv
vsel8 sel8 0 pwl(0 0 60p 0 75p {(k==8) ? 0 : vdd})
Rsel8 sel8 sela8 {100*kr}
xen8 sela8 en8 vdd vss lines_inv
vsel9 sel9 0 pwl(0 0 60p 0 75p {(k==9) ? 0 : vdd})
Rsel9 sel9 sela9 {100*kr}
xen9 sela9 en9 vdd vss lines_inv
vsel10 sel10 0 pwl(0 0 60p 0 75p {(k==10) ? 0 : vdd})
Rsel10 sel10 sela10 {100*kr}
xen10 sela10 en10 vdd vss lines_inv
vsel11 sel11 0 pwl(0 0 60p 0 75p {(k==11) ? 0 : vdd})
Rsel11 sel11 sela11 {100*kr}
xen11 sela11 en11 vdd vss lines_inv
vsel12 sel12 0 pwl(0 0 60p 0 75p {(k==12) ? 0 : vdd})
Rsel12 sel12 sela12 {100*kr}
xen12 sela12 en12 vdd vss lines_inv
vsel13 sel13 0 pwl(0 0 60p 0 75p {(k==13) ? 0 : vdd})
Rsel13 sel13 sela13 {100*kr}
xen13 sela13 en13 vdd vss lines_inv
vsel14 sel14 0 pwl(0 0 60p 0 75p {(k==14) ? 0 : vdd})
Rsel14 sel14 sela14 {100*kr}
xen14 sela14 en14 vdd vss lines_inv
vsel15 sel15 0 pwl(0 0 60p 0 75p {(k==15) ? 0 : vdd})
Rsel15 sel15 sela15 {100*kr}
xen15 sela15 en15 vdd vss lines_inv
vsel16 sel16 0 pwl(0 0 60p 0 75p {(k==16) ? 0 : vdd})
Rsel16 sel16 sela16 {100*kr}
xen16 sela16 en16 vdd vss lines_inv
vsel17 sel17 0 pwl(0 0 60p 0 75p {(k==17) ? 0 : vdd})
Rsel17 sel17 sela17 {100*kr}
xen17 sela17 en17 vdd vss lines_inv
vsel18 sel18 0 pwl(0 0 60p 0 75p {(k==18) ? 0 : vdd})
Rsel18 sel18 sela18 {100*kr}
xen18 sela18 en18 vdd vss lines_inv
vsel19 sel19 0 pwl(0 0 60p 0 75p {(k==19) ? 0 : vdd})
Rsel19 sel19 sela19 {100*kr}
xen19 sela19 en19 vdd vss lines_inv
vsel20 sel20 0 pwl(0 0 60p 0 75p {(k==20) ? 0 : vdd})
Rsel20 sel20 sela20 {100*kr}
xen20 sela20 en20 vdd vss lines_inv
vsel21 sel21 0 pwl(0 0 60p 0 75p {(k==21) ? 0 : vdd})
Rsel21 sel21 sela21 {100*kr}
xen21 sela21 en21 vdd vss lines_inv
vsel22 sel22 0 pwl(0 0 60p 0 75p {(k==22) ? 0 : vdd})
Rsel22 sel22 sela22 {100*kr}
xen22 sela22 en22 vdd vss lines_inv
vsel23 sel23 0 pwl(0 0 60p 0 75p {(k==23) ? 0 : vdd})
Rsel23 sel23 sela23 {100*kr}
xen23 sela23 en23 vdd vss lines_inv
vsel24 sel24 0 pwl(0 0 60p 0 75p {(k==24) ? 0 : vdd})
Rsel24 sel24 sela24 {100*kr}
xen24 sela24 en24 vdd vss lines_inv
vsel25 sel25 0 pwl(0 0 60p 0 75p {(k==25) ? 0 : vdd})
Rsel25 sel25 sela25 {100*kr}
xen25 sela25 en25 vdd vss lines_inv
vsel26 sel26 0 pwl(0 0 60p 0 75p {(k==26) ? 0 : vdd})
Rsel26 sel26 sela26 {100*kr}
xen26 sela26 en26 vdd vss lines_inv
vsel27 sel27 0 pwl(0 0 60p 0 75p {(k==27) ? 0 : vdd})
Rsel27 sel27 sela27 {100*kr}
xen27 sela27 en27 vdd vss lines_inv
vsel28 sel28 0 pwl(0 0 60p 0 75p {(k==28) ? 0 : vdd})
Rsel28 sel28 sela28 {100*kr}
xen28 sela28 en28 vdd vss lines_inv
vsel29 sel29 0 pwl(0 0 60p 0 75p {(k==29) ? 0 : vdd})
Rsel29 sel29 sela29 {100*kr}
xen29 sela29 en29 vdd vss lines_inv
vsel30 sel30 0 pwl(0 0 60p 0 75p {(k==30) ? 0 : vdd})
Rsel30 sel30 sela30 {100*kr}
xen30 sela30 en30 vdd vss lines_inv
vsel31 sel31 0 pwl(0 0 60p 0 75p {(k==31) ? 0 : vdd})
Rsel31 sel31 sela31 {100*kr}
xen31 sela31 en31 vdd vss lines_inv
xr p0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 out vdd vss rline

* FINE STAGE
* The mirror output drives a fine stage at code 0, as in the core.
vlo losrc 0 {vdd}
Rlo losrc loa {100*kr}
xlo loa lo vdd vss lines_inv
xfs out lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo pm vdd vss fstage
xpm1 pm vdd vss gload
xpm2 pm vdd vss gload
xpm3 pm vdd vss gload

* INITIAL STATE
* The fine stage has no operating point, so the run starts from this state. The lines and p0
* start at rest, and every other node settles before ck rises at 150 ps.
.ic v(p0)=0 v(xpg.p0b)={vdd} v(sck)=0 v(out)={vdd} v(pm)=0
.ic v(t0)=0 v(xm.z0)={vdd} v(xm.xu0.eb)={vdd} v(xr.t0)=0 v(xr.xu0.eb)={vdd}
.ic v(t1)=0 v(xm.z1)={vdd} v(xm.xu1.eb)={vdd} v(xr.t1)=0 v(xr.xu1.eb)={vdd} v(xr.z1)={vdd}
.ic v(t2)=0 v(xm.z2)={vdd} v(xm.xu2.eb)={vdd} v(xr.t2)=0 v(xr.xu2.eb)={vdd} v(xr.z2)={vdd}
.ic v(t3)=0 v(xm.z3)={vdd} v(xm.xu3.eb)={vdd} v(xr.t3)=0 v(xr.xu3.eb)={vdd} v(xr.z3)={vdd}
.ic v(t4)=0 v(xm.z4)={vdd} v(xm.xu4.eb)={vdd} v(xr.t4)=0 v(xr.xu4.eb)={vdd} v(xr.z4)={vdd}
.ic v(t5)=0 v(xm.z5)={vdd} v(xm.xu5.eb)={vdd} v(xr.t5)=0 v(xr.xu5.eb)={vdd} v(xr.z5)={vdd}
.ic v(t6)=0 v(xm.z6)={vdd} v(xm.xu6.eb)={vdd} v(xr.t6)=0 v(xr.xu6.eb)={vdd} v(xr.z6)={vdd}
.ic v(t7)=0 v(xm.z7)={vdd} v(xm.xu7.eb)={vdd} v(xr.t7)=0 v(xr.xu7.eb)={vdd} v(xr.z7)={vdd}
.ic v(t8)=0 v(xm.z8)={vdd} v(xm.xu8.eb)={vdd} v(xr.t8)=0 v(xr.xu8.eb)={vdd} v(xr.z8)={vdd}
.ic v(t9)=0 v(xm.z9)={vdd} v(xm.xu9.eb)={vdd} v(xr.t9)=0 v(xr.xu9.eb)={vdd} v(xr.z9)={vdd}
.ic v(t10)=0 v(xm.z10)={vdd} v(xm.xu10.eb)={vdd} v(xr.t10)=0 v(xr.xu10.eb)={vdd} v(xr.z10)={vdd}
.ic v(t11)=0 v(xm.z11)={vdd} v(xm.xu11.eb)={vdd} v(xr.t11)=0 v(xr.xu11.eb)={vdd} v(xr.z11)={vdd}
.ic v(t12)=0 v(xm.z12)={vdd} v(xm.xu12.eb)={vdd} v(xr.t12)=0 v(xr.xu12.eb)={vdd} v(xr.z12)={vdd}
.ic v(t13)=0 v(xm.z13)={vdd} v(xm.xu13.eb)={vdd} v(xr.t13)=0 v(xr.xu13.eb)={vdd} v(xr.z13)={vdd}
.ic v(t14)=0 v(xm.z14)={vdd} v(xm.xu14.eb)={vdd} v(xr.t14)=0 v(xr.xu14.eb)={vdd} v(xr.z14)={vdd}
.ic v(t15)=0 v(xm.z15)={vdd} v(xm.xu15.eb)={vdd} v(xr.t15)=0 v(xr.xu15.eb)={vdd} v(xr.z15)={vdd}
.ic v(t16)=0 v(xm.z16)={vdd} v(xm.xu16.eb)={vdd} v(xr.t16)=0 v(xr.xu16.eb)={vdd} v(xr.z16)={vdd}
.ic v(t17)=0 v(xm.z17)={vdd} v(xm.xu17.eb)={vdd} v(xr.t17)=0 v(xr.xu17.eb)={vdd} v(xr.z17)={vdd}
.ic v(t18)=0 v(xm.z18)={vdd} v(xm.xu18.eb)={vdd} v(xr.t18)=0 v(xr.xu18.eb)={vdd} v(xr.z18)={vdd}
.ic v(t19)=0 v(xm.z19)={vdd} v(xm.xu19.eb)={vdd} v(xr.t19)=0 v(xr.xu19.eb)={vdd} v(xr.z19)={vdd}
.ic v(t20)=0 v(xm.z20)={vdd} v(xm.xu20.eb)={vdd} v(xr.t20)=0 v(xr.xu20.eb)={vdd} v(xr.z20)={vdd}
.ic v(t21)=0 v(xm.z21)={vdd} v(xm.xu21.eb)={vdd} v(xr.t21)=0 v(xr.xu21.eb)={vdd} v(xr.z21)={vdd}
.ic v(t22)=0 v(xm.z22)={vdd} v(xm.xu22.eb)={vdd} v(xr.t22)=0 v(xr.xu22.eb)={vdd} v(xr.z22)={vdd}
.ic v(t23)=0 v(xm.z23)={vdd} v(xm.xu23.eb)={vdd} v(xr.t23)=0 v(xr.xu23.eb)={vdd} v(xr.z23)={vdd}
.ic v(t24)=0 v(xm.z24)={vdd} v(xm.xu24.eb)={vdd} v(xr.t24)=0 v(xr.xu24.eb)={vdd} v(xr.z24)={vdd}
.ic v(t25)=0 v(xm.z25)={vdd} v(xm.xu25.eb)={vdd} v(xr.t25)=0 v(xr.xu25.eb)={vdd} v(xr.z25)={vdd}
.ic v(t26)=0 v(xm.z26)={vdd} v(xm.xu26.eb)={vdd} v(xr.t26)=0 v(xr.xu26.eb)={vdd} v(xr.z26)={vdd}
.ic v(t27)=0 v(xm.z27)={vdd} v(xm.xu27.eb)={vdd} v(xr.t27)=0 v(xr.xu27.eb)={vdd} v(xr.z27)={vdd}
.ic v(t28)=0 v(xm.z28)={vdd} v(xm.xu28.eb)={vdd} v(xr.t28)=0 v(xr.xu28.eb)={vdd} v(xr.z28)={vdd}
.ic v(t29)=0 v(xm.z29)={vdd} v(xm.xu29.eb)={vdd} v(xr.t29)=0 v(xr.xu29.eb)={vdd} v(xr.z29)={vdd}
.ic v(t30)=0 v(xm.z30)={vdd} v(xm.xu30.eb)={vdd} v(xr.t30)=0 v(xr.xu30.eb)={vdd} v(xr.z30)={vdd}
.ic v(t31)=0 v(xm.z31)={vdd} v(xm.xu31.eb)={vdd} v(xr.t31)=0 v(xr.xu31.eb)={vdd} v(xr.z31)={vdd}

.tran 1p 1000p 0 1p uic

.control
foreach code 31 20 10 1 0
  alterparam k=$code
  reset
  if $code = 31
    run
  else
    let stop = 300e-12 + $code * 25e-12
    tran 1p $&stop 0 1p uic
  end
  let half = v(vdd)[0] / 2

  * MIRROR DELAY AND OUTPUT WIDTH
  meas tran mirror_k$code trig v(p0) val=$&half rise=1 td=120p targ v(out) val=$&half fall=1 td=120p
  meas tran wout_k$code trig v(out) val=$&half fall=1 td=120p targ v(out) val=$&half rise=1 td=120p
  let value = mirror_k$code * 1e12
  set mirror$code = "$&value"
  echo "mirror_k{$code}_ps = $&value"
  let value = wout_k$code * 1e12
  echo "w_out_k{$code}_ps = $&value"

  if $code = 31
    * INPUT PULSES
    meas tran wp0 trig v(p0) val=$&half rise=1 td=120p targ v(p0) val=$&half fall=1 td=120p
    meas tran wsck trig v(sck) val=$&half rise=1 td=120p targ v(sck) val=$&half fall=1 td=120p
    meas tran wm1 trig v(t1) val=$&half rise=1 td=120p targ v(t1) val=$&half fall=1 td=120p
    meas tran wm31 trig v(t31) val=$&half rise=1 td=120p targ v(t31) val=$&half fall=1 td=120p
    let value = wp0 * 1e12
    echo "w_p0_ps = $&value"
    let value = wsck * 1e12
    echo "w_sck_ps = $&value"
    let value = wm1 * 1e12
    echo "w_mline_t1_ps = $&value"
    let value = wm31 * 1e12
    echo "w_mline_t31_ps = $&value"
    let value = (wm31 - wm1) / 30 * 1e12
    echo "w_growth_ps_per_unit = $&value"

    * TAP TIMES
    meas tran tsck when v(sck)=$&half rise=1 td=120p
    let tm = vector(32)
    let tr = vector(32)
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      meas tran tap_m$j when v(t$j)=$&half rise=1 td=120p
      meas tran tap_r$j when v(xr.t$j)=$&half rise=1 td=120p
      let tm[$j] = tap_m$j
      let tr[$j] = tap_r$j
    end

    * UNIT STEPS
    * The step out of the entry unit is short because Npb drives its tap harder than a zbin input
    * does. Every code has exactly one such step, so it is reported apart and left out of u.
    let sm = vector(30)
    let sr = vector(30)
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
      let sm[$j] = tm[$j + 2] - tm[$j + 1]
      let sr[$j] = tr[$j] - tr[$j + 1]
    end
    let um = mean(sm)
    let ur = mean(sr)
    let value = um * 1e12
    echo "u_mline_ps = $&value"
    let value = ur * 1e12
    echo "u_rline_ps = $&value"
    let value = 100 * (ur - um) / um
    echo "u_mismatch_pct = $&value"
    let value = (tm[0] - tsck) * 1e12
    set entrym = "$&value"
    echo "entry_mline_ps = $&value"
    let value = (tm[1] - tm[0]) * 1e12
    echo "entry_step_mline_ps = $&value"
    let value = (tr[30] - tr[31]) * 1e12
    echo "entry_step_rline_ps = $&value"
    let value = vecmax(abs(sm - um)) / um
    echo "dnl_mline_units = $&value"
    let dnlr = vecmax(abs(sr - ur)) / ur
    let value = dnlr
    echo "dnl_rline_units = $&value"
    set urline = "$&ur"
    set dnlrline = "$&dnlr"
  end
end

* MIRROR DELAY AGAINST CODE
* Each delay is compared with code 0 plus k mirror units.
let u = $urline * 1e12
let value = ($mirror31 - $mirror0) / 31
echo "mirror_slope_ps = $&value"
let err = vector(4)
let err[0] = ($mirror1 - $mirror0) / u - 1
let err[1] = ($mirror10 - $mirror0) / u - 10
let err[2] = ($mirror20 - $mirror0) / u - 20
let err[3] = ($mirror31 - $mirror0) / u - 31
let value = vecmax(abs(err))
echo "mirror_inl_units = $&value"
let dnl = abs(err[0])
if dnl < $dnlrline
  let dnl = $dnlrline
end
echo "mirror_dnl_units = $&dnl"

* ENTRY THAT THE REPLICA CARRIES
* The mirror's entry at code 0 less the measure line's own entry to tap 0.
let value = $mirror0 - $entrym
echo "entry_mirror_minus_mline_ps = $&value"
.endc
.end
