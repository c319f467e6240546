edge detector sampling instant: a front swept across tap 10 in 1 ps steps
* One pulse enters the line each cycle, 1 ps earlier against sck than the one before, so the
* time from sck to the rise of tap 10 falls from 8 ps after the nominal sampling instant to
* 7 ps before it.
* The measure line comes from the generated lines level, given to the run as an include.
* Line and clock timing at this corner: unit delay, source to tap 0, clock source to sck,
* and the sampling instant after sck (edet_aperture.sp).
.param per=250p
.param unit={kr>1.1 ? 16.95p : (kr<0.9 ? 8.52p : 11.77p)}
.param lead={kr>1.1 ? 42.4p : (kr<0.9 ? 25.0p : 32.0p)}
.param skew={kr>1.1 ? 46.0p : (kr<0.9 ? 33.6p : 38.5p)}
.param aperture={kr>1.1 ? 11.5p : (kr<0.9 ? 7.5p : 9.1p)}
.param tsck0={per/2+skew}
* carries the sampling instant into the checks below
vap aperture_ps 0 {aperture*1e12}

vdd vdd 0 {vdd}

* CLOCK
vck ck_src 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})
rck ck_src ck_in {100*kr}
Npc1 ck_mid ck_in vdd vdd pmos_lvt l=20n nfin=2
Nnc1 ck_mid ck_in 0 0 nmos_lvt l=20n nfin=2
Cck_mid ck_mid 0 {0.15f*kc}
Npc2 ckr ck_mid vdd vdd pmos_lvt l=20n nfin=6
Nnc2 ckr ck_mid 0 0 nmos_lvt l=20n nfin=6
Cckr ckr 0 {0.15f*kc}
xckl1 ckr vdd 0 gload
xckl2 ckr vdd 0 gload

* P0 AND SCK
* p0 rises 8 ps after ckr like pgen's and carries the mirror line's entry gates.
vp0 p0_src 0 pulse(0 {vdd} {per/2+8p} 10p 10p 20p {per})
rp0 p0_src p0_in {100*kr}
Npp1 p0_mid p0_in vdd vdd pmos_lvt l=20n nfin=2
Nnp1 p0_mid p0_in 0 0 nmos_lvt l=20n nfin=2
Cp0_mid p0_mid 0 {0.15f*kc}
Npp2 p0 p0_mid vdd vdd pmos_lvt l=20n nfin=12
Nnp2 p0 p0_mid 0 0 nmos_lvt l=20n nfin=12
Cp0 p0 0 {0.15f*kc}
xp0l p0 vdd 0 pload
xsb p0 sck vdd 0 sbuf
* a second copy loaded by sload, as in the replica
xsbr p0 sck_rep vdd 0 sbuf
xslr sck_rep vdd 0 sload

* LINE
* The line is driven like the replica's output, by an sbuf loaded with sload.
vline line_src 0 pulse(0 {vdd} {tsck0+per+aperture+8p-lead-10*unit-5p} 10p 10p 20p {per-1p})
rline line_src line_in {100*kr}
Npl1 line_mid line_in vdd vdd pmos_lvt l=20n nfin=2
Nnl1 line_mid line_in 0 0 nmos_lvt l=20n nfin=2
Cline_mid line_mid 0 {0.15f*kc}
Npl2 line_drv line_mid vdd vdd pmos_lvt l=20n nfin=2
Nnl2 line_drv line_mid 0 0 nmos_lvt l=20n nfin=2
Cline_drv line_drv 0 {0.15f*kc}
xlineb line_drv lin vdd 0 sbuf
xlinel lin vdd 0 sload
xml lin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 mline

* CONTROLS
* samp stays high, so every cycle loads c.
vsamp samp_src 0 {vdd}
vldt ldt_src 0 0
vcld cld_src 0 0
vcs0 cs0_src 0 0
vcs1 cs1_src 0 0
vcs2 cs2_src 0 0
vcs3 cs3_src 0 0
vcs4 cs4_src 0 0
rsamp samp_src samp_in {100*kr}
xlb_samp samp_in samp vdd 0 lbuf
rldt ldt_src ldt_in {100*kr}
xlb_ldt ldt_in ldt vdd 0 lbuf
rcld cld_src cld_in {100*kr}
xlb_cld cld_in cld vdd 0 lbuf
rcs0 cs0_src cs0_in {100*kr}
xlb_cs0 cs0_in cs0 vdd 0 lbuf
rcs1 cs1_src cs1_in {100*kr}
xlb_cs1 cs1_in cs1 vdd 0 lbuf
rcs2 cs2_src cs2_in {100*kr}
xlb_cs2 cs2_in cs2 vdd 0 lbuf
rcs3 cs3_src cs3_in {100*kr}
xlb_cs3 cs3_in cs3 vdd 0 lbuf
rcs4 cs4_src cs4_in {100*kr}
xlb_cs4 cs4_in cs4 vdd 0 lbuf

* EDGE DETECTOR AND ITS LOADS
xed t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ sck ckr samp ldt cld cs0 cs1 cs2 cs3 cs4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ c0 c1 c2 c3 c4 ovf vdd 0 edet
xenl0 en0 vdd 0 tapload
xenl1 en1 vdd 0 tapload
xenl2 en2 vdd 0 tapload
xenl3 en3 vdd 0 tapload
xenl4 en4 vdd 0 tapload
xenl5 en5 vdd 0 tapload
xenl6 en6 vdd 0 tapload
xenl7 en7 vdd 0 tapload
xenl8 en8 vdd 0 tapload
xenl9 en9 vdd 0 tapload
xenl10 en10 vdd 0 tapload
xenl11 en11 vdd 0 tapload
xenl12 en12 vdd 0 tapload
xenl13 en13 vdd 0 tapload
xenl14 en14 vdd 0 tapload
xenl15 en15 vdd 0 tapload
xenl16 en16 vdd 0 tapload
xenl17 en17 vdd 0 tapload
xenl18 en18 vdd 0 tapload
xenl19 en19 vdd 0 tapload
xenl20 en20 vdd 0 tapload
xenl21 en21 vdd 0 tapload
xenl22 en22 vdd 0 tapload
xenl23 en23 vdd 0 tapload
xenl24 en24 vdd 0 tapload
xenl25 en25 vdd 0 tapload
xenl26 en26 vdd 0 tapload
xenl27 en27 vdd 0 tapload
xenl28 en28 vdd 0 tapload
xenl29 en29 vdd 0 tapload
xenl30 en30 vdd 0 tapload
xenl31 en31 vdd 0 tapload
xcl0 c0 vdd 0 gload
xcl1 c1 vdd 0 gload
xcl2 c2 vdd 0 gload
xcl3 c3 vdd 0 gload
xcl4 c4 vdd 0 gload
xovl ovf vdd 0 gload

* Start from c = 0, ovf = 0 and the follower at ldt = 0. The run starts from these
* values (uic) because the operating point of the whole cell does not converge at ff.
.ic v(xed.ckb0)={vdd} v(xed.ck1)=0 v(xed.ckb1)={vdd} v(xed.pre)={vdd} v(xed.gck)={vdd}
+ v(xed.gckb)=0 v(xed.load)=0 v(xed.nload)={vdd} v(xed.xc0.qs)={0*vdd} v(xed.xc0.qsb)={1*vdd}
+ v(xed.xc1.qs)={0*vdd} v(xed.xc1.qsb)={1*vdd} v(xed.xc2.qs)={0*vdd} v(xed.xc2.qsb)={1*vdd}
+ v(xed.xc3.qs)={0*vdd} v(xed.xc3.qsb)={1*vdd} v(xed.xc4.qs)={0*vdd} v(xed.xc4.qsb)={1*vdd}
+ v(xed.xovf.qs)={0*vdd} v(xed.xovf.qsb)={1*vdd} v(xed.xovf.mb)={0*vdd} v(xed.xovf.m)={1*vdd}
+ v(xed.xfol.qs)={0*vdd} v(xed.xfol.qsb)={1*vdd} v(xed.xfol.mb)={0*vdd} v(xed.xfol.m)={1*vdd}
+ v(xed.y0)={vdd} v(xed.yb0)=0 v(xed.xs0.r)=0 v(xed.y1)={vdd} v(xed.yb1)=0 v(xed.xs1.r)=0
+ v(xed.y2)={vdd} v(xed.yb2)=0 v(xed.xs2.r)=0 v(xed.y3)={vdd} v(xed.yb3)=0 v(xed.xs3.r)=0
+ v(xed.y4)={vdd} v(xed.yb4)=0 v(xed.xs4.r)=0 v(xed.y5)={vdd} v(xed.yb5)=0 v(xed.xs5.r)=0
+ v(xed.y6)={vdd} v(xed.yb6)=0 v(xed.xs6.r)=0 v(xed.y7)={vdd} v(xed.yb7)=0 v(xed.xs7.r)=0
+ v(xed.y8)={vdd} v(xed.yb8)=0 v(xed.xs8.r)=0 v(xed.y9)={vdd} v(xed.yb9)=0 v(xed.xs9.r)=0
+ v(xed.y10)={vdd} v(xed.yb10)=0 v(xed.xs10.r)=0 v(xed.y11)={vdd} v(xed.yb11)=0 v(xed.xs11.r)=0
+ v(xed.y12)={vdd} v(xed.yb12)=0 v(xed.xs12.r)=0 v(xed.y13)={vdd} v(xed.yb13)=0 v(xed.xs13.r)=0
+ v(xed.y14)={vdd} v(xed.yb14)=0 v(xed.xs14.r)=0 v(xed.y15)={vdd} v(xed.yb15)=0 v(xed.xs15.r)=0
+ v(xed.y16)={vdd} v(xed.yb16)=0 v(xed.xs16.r)=0 v(xed.y17)={vdd} v(xed.yb17)=0 v(xed.xs17.r)=0
+ v(xed.y18)={vdd} v(xed.yb18)=0 v(xed.xs18.r)=0 v(xed.y19)={vdd} v(xed.yb19)=0 v(xed.xs19.r)=0
+ v(xed.y20)={vdd} v(xed.yb20)=0 v(xed.xs20.r)=0 v(xed.y21)={vdd} v(xed.yb21)=0 v(xed.xs21.r)=0
+ v(xed.y22)={vdd} v(xed.yb22)=0 v(xed.xs22.r)=0 v(xed.y23)={vdd} v(xed.yb23)=0 v(xed.xs23.r)=0
+ v(xed.y24)={vdd} v(xed.yb24)=0 v(xed.xs24.r)=0 v(xed.y25)={vdd} v(xed.yb25)=0 v(xed.xs25.r)=0
+ v(xed.y26)={vdd} v(xed.yb26)=0 v(xed.xs26.r)=0 v(xed.y27)={vdd} v(xed.yb27)=0 v(xed.xs27.r)=0
+ v(xed.y28)={vdd} v(xed.yb28)=0 v(xed.xs28.r)=0 v(xed.y29)={vdd} v(xed.yb29)=0 v(xed.xs29.r)=0
+ v(xed.y30)={vdd} v(xed.yb30)=0 v(xed.xs30.r)=0 v(xed.y31)={vdd} v(xed.yb31)=0 v(xed.xs31.r)=0

.options method=trap
.tran 1p {per/2+18*per} 0 1p uic

.control
run
let vh = v(vdd)[0]/2
let seen = -1
let late = -1
let early = 1
let flips = 0
let odd = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let kk = $k
  let tfrom = 125e-12 + kk*250e-12
  meas tran ts when v(sck)=$&vh rise=1 td=$&tfrom
  let tfrom = ts - 100e-12
  meas tran tx when v(t10)=$&vh rise=1 td=$&tfrom
  let d = tx - ts
  let tr = ts + 200e-12
  let cval = 0
  let bit = 1
  foreach b 0 1 2 3 4
    meas tran vb find v(c$b) at=$&tr
    if vb gt vh
      let cval = cval + bit
    end
    let bit = 2*bit
  end
  if (cval ne 9) and (cval ne 10)
    let odd = odd + 1
  end
  let now = cval eq 10
  if now
    if d gt late
      let late = d
    end
  else
    if d lt early
      let early = d
    end
  end
  if (seen ge 0) and (now ne seen)
    let flips = flips + 1
  end
  let seen = now
  let d_ps = d*1e12
  echo "c_step$k = $&cval"
  echo "tap10_after_sck_ps_step$k = $&d_ps"
end

* tap 10 is seen exactly when it rises before the sampling instant, with one change of code
let aperture_ps = 0.5*(late + early)*1e12
let fail = (flips ne 1) or (odd gt 0) or (late gt early)
echo "edet_aperture_ps = $&aperture_ps"
echo "edet_aperture_fail = $&fail"
.endc
.end
