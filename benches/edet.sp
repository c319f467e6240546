edge detector: samplers on the measure line, encoder, c register and decoder
* Pulses are placed so that a front sits at the given tap position at the sampling instant.
* A pulse that enters the line a cycle or more ahead of its sampling is given free cycles
* before it, which test the loads from cs. Cycle 19 holds three pulses, as a line that admits
* every p0 does at ss and 4 GHz.
* The measure line comes from the generated lines level, given to the run as an include.
* Line and clock timing of the case: unit delay, source to tap 0, clock source to sck, and the
* sampling instant after sck (edet_aperture.sp). The header's process (-1 ss, 0 tt, 1 ff) and
* celsius pick the devices, and kc picks the wires where a corner's devices run with the
* other corner's passives. The values other than the three corners' were measured by hand
* at the range crossings; the run prints its own timing, so a stale entry shows up.
.param per=250p
.param unit={process<0 ? (celsius<0 ? 14.45p : (kc<1 ? 15.31p : 16.95p)) : (process>0 ? (celsius>75 ? 11.02p : (kc>1 ? 9.32p : 8.52p)) : 11.77p)}
.param lead={process<0 ? (celsius<0 ? 38.4p : (kc<1 ? 39.6p : 42.4p)) : (process>0 ? (celsius>75 ? 30.4p : (kc>1 ? 26.4p : 25.0p)) : 32.0p)}
.param skew={process<0 ? (celsius<0 ? 43.2p : (kc<1 ? 45.5p : 46.0p)) : (process>0 ? (celsius>75 ? 38.5p : (kc>1 ? 34.7p : 33.6p)) : 38.5p)}
.param aperture={process<0 ? (celsius<0 ? 9.0p : (kc<1 ? 12.2p : 11.5p)) : (process>0 ? (celsius>75 ? 9.4p : (kc>1 ? 6.5p : 7.5p)) : 9.1p)}
.param tsck0={per/2+skew}
.csparam per_used={per}
.csparam unit_used={unit}
.csparam lead_used={lead}
.csparam skew_used={skew}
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
vline line_src 0 pwl(0 0
+ {tsck0+aperture+2*per-lead-3.5*unit-5p} 0 {tsck0+aperture+2*per-lead-3.5*unit+5p} {vdd} {tsck0+aperture+2*per-lead-3.5*unit+25p} {vdd} {tsck0+aperture+2*per-lead-3.5*unit+35p} 0
+ {tsck0+aperture+3*per-lead-7.5*unit-5p} 0 {tsck0+aperture+3*per-lead-7.5*unit+5p} {vdd} {tsck0+aperture+3*per-lead-7.5*unit+25p} {vdd} {tsck0+aperture+3*per-lead-7.5*unit+35p} 0
+ {tsck0+aperture+4*per-lead-8.5*unit-5p} 0 {tsck0+aperture+4*per-lead-8.5*unit+5p} {vdd} {tsck0+aperture+4*per-lead-8.5*unit+25p} {vdd} {tsck0+aperture+4*per-lead-8.5*unit+35p} 0
+ {tsck0+aperture+6*per-lead-15.5*unit-5p} 0 {tsck0+aperture+6*per-lead-15.5*unit+5p} {vdd} {tsck0+aperture+6*per-lead-15.5*unit+25p} {vdd} {tsck0+aperture+6*per-lead-15.5*unit+35p} 0
+ {tsck0+aperture+8*per-lead-16.5*unit-5p} 0 {tsck0+aperture+8*per-lead-16.5*unit+5p} {vdd} {tsck0+aperture+8*per-lead-16.5*unit+25p} {vdd} {tsck0+aperture+8*per-lead-16.5*unit+35p} 0
+ {tsck0+aperture+10*per-lead-23.5*unit-5p} 0 {tsck0+aperture+10*per-lead-23.5*unit+5p} {vdd} {tsck0+aperture+10*per-lead-23.5*unit+25p} {vdd} {tsck0+aperture+10*per-lead-23.5*unit+35p} 0
+ {tsck0+aperture+13*per-lead-30.5*unit-5p} 0 {tsck0+aperture+13*per-lead-30.5*unit+5p} {vdd} {tsck0+aperture+13*per-lead-30.5*unit+25p} {vdd} {tsck0+aperture+13*per-lead-30.5*unit+35p} 0
+ {tsck0+aperture+16*per-lead-34.0*unit-5p} 0 {tsck0+aperture+16*per-lead-34.0*unit+5p} {vdd} {tsck0+aperture+16*per-lead-34.0*unit+25p} {vdd} {tsck0+aperture+16*per-lead-34.0*unit+35p} 0
+ {tsck0+aperture+19*per-lead-28.6*unit-5p} 0 {tsck0+aperture+19*per-lead-28.6*unit+5p} {vdd} {tsck0+aperture+19*per-lead-28.6*unit+25p} {vdd} {tsck0+aperture+19*per-lead-28.6*unit+35p} 0
+ {tsck0+aperture+19*per-lead-16.7*unit-5p} 0 {tsck0+aperture+19*per-lead-16.7*unit+5p} {vdd} {tsck0+aperture+19*per-lead-16.7*unit+25p} {vdd} {tsck0+aperture+19*per-lead-16.7*unit+35p} 0
+ {tsck0+aperture+19*per-lead-4.8*unit-5p} 0 {tsck0+aperture+19*per-lead-4.8*unit+5p} {vdd} {tsck0+aperture+19*per-lead-4.8*unit+25p} {vdd} {tsck0+aperture+19*per-lead-4.8*unit+35p} 0
+ )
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
* samp is high in the sample cycles. ldt toggles in cycles 5, 9, 12 and 14, cld is low in
* cycle 9, and cs changes from 22 to 9 in cycle 7. Every change follows a rising edge.
vsamp samp_src 0 pwl(0 {0*vdd}
+ {per/2+1*per+5p} {0*vdd} {per/2+1*per+15p} {1*vdd}
+ {per/2+5*per+5p} {1*vdd} {per/2+5*per+15p} {0*vdd}
+ {per/2+6*per+5p} {0*vdd} {per/2+6*per+15p} {1*vdd}
+ {per/2+7*per+5p} {1*vdd} {per/2+7*per+15p} {0*vdd}
+ {per/2+8*per+5p} {0*vdd} {per/2+8*per+15p} {1*vdd}
+ {per/2+9*per+5p} {1*vdd} {per/2+9*per+15p} {0*vdd}
+ {per/2+10*per+5p} {0*vdd} {per/2+10*per+15p} {1*vdd}
+ {per/2+11*per+5p} {1*vdd} {per/2+11*per+15p} {0*vdd}
+ {per/2+13*per+5p} {0*vdd} {per/2+13*per+15p} {1*vdd}
+ {per/2+14*per+5p} {1*vdd} {per/2+14*per+15p} {0*vdd}
+ {per/2+16*per+5p} {0*vdd} {per/2+16*per+15p} {1*vdd}
+ {per/2+17*per+5p} {1*vdd} {per/2+17*per+15p} {0*vdd}
+ {per/2+19*per+5p} {0*vdd} {per/2+19*per+15p} {1*vdd}
+ {per/2+20*per+5p} {1*vdd} {per/2+20*per+15p} {0*vdd}
+ {per/2+21*per+5p} {0*vdd} {per/2+21*per+15p} {1*vdd}
+ {per/2+22*per+5p} {1*vdd} {per/2+22*per+15p} {0*vdd}
+ )
vldt ldt_src 0 pwl(0 {0*vdd}
+ {per/2+5*per+5p} {0*vdd} {per/2+5*per+15p} {1*vdd}
+ {per/2+9*per+5p} {1*vdd} {per/2+9*per+15p} {0*vdd}
+ {per/2+12*per+5p} {0*vdd} {per/2+12*per+15p} {1*vdd}
+ {per/2+14*per+5p} {1*vdd} {per/2+14*per+15p} {0*vdd}
+ )
vcld cld_src 0 pwl(0 {1*vdd}
+ {per/2+9*per+5p} {1*vdd} {per/2+9*per+15p} {0*vdd}
+ {per/2+10*per+5p} {0*vdd} {per/2+10*per+15p} {1*vdd}
+ )
vcs0 cs0_src 0 pwl(0 {0*vdd}
+ {per/2+7*per+5p} {0*vdd} {per/2+7*per+15p} {1*vdd}
+ )
vcs1 cs1_src 0 pwl(0 {1*vdd}
+ {per/2+7*per+5p} {1*vdd} {per/2+7*per+15p} {0*vdd}
+ )
vcs2 cs2_src 0 pwl(0 {1*vdd}
+ {per/2+7*per+5p} {1*vdd} {per/2+7*per+15p} {0*vdd}
+ )
vcs3 cs3_src 0 pwl(0 {0*vdd}
+ {per/2+7*per+5p} {0*vdd} {per/2+7*per+15p} {1*vdd}
+ )
vcs4 cs4_src 0 pwl(0 {1*vdd}
+ {per/2+7*per+5p} {1*vdd} {per/2+7*per+15p} {0*vdd}
+ )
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

* Start from c = 5, ovf = 0 and the follower at ldt = 0. The run starts from these
* values (uic) because the operating point of the whole cell does not converge at ff.
.ic v(xed.ckb0)={vdd} v(xed.ck1)=0 v(xed.ckb1)={vdd} v(xed.pre)={vdd} v(xed.gck)={vdd}
+ v(xed.gckb)=0 v(xed.load)=0 v(xed.nload)={vdd} v(xed.xc0.qs)={1*vdd} v(xed.xc0.qsb)={0*vdd}
+ v(xed.xc1.qs)={0*vdd} v(xed.xc1.qsb)={1*vdd} v(xed.xc2.qs)={1*vdd} v(xed.xc2.qsb)={0*vdd}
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
.tran 1p {per/2+23*per} 0 1p uic
.control
run
let vh = v(vdd)[0]/2
let aperture_s = v(aperture_ps)[0]*1e-12
let lo = 0.4*vh
let hi = 1.6*vh
let fails = 0
let settle = 0
let margin = 1
let cexp = 5
let enlast = 0
let enroom = 1
let ovfexp = 0
let declo = -1000
let dechi = 1000
let decbad = 0

* TIMING
* The first sck edge, and the first pulse at tap 0 and tap 31, against the placement's
* timing. A front placed at tap position p lands off it by the placement error, in units.
meas tran tsck1 when v(sck)=$&vh rise=1 td=100p
meas tran tsrc when v(line_src)=$&vh rise=1
meas tran ttap0 when v(t0)=$&vh rise=1 td=$&tsrc
meas tran ttap31 when v(t31)=$&vh rise=1 td=$&tsrc
let skew_meas = tsck1 - per_used/2
let lead_meas = ttap0 - tsrc
let unit_meas = (ttap31 - ttap0)/31
let drift = (skew_meas - skew_used) - (lead_meas - lead_used)
let err_near = abs(drift - 3.5*(unit_meas - unit_used))/unit_meas
let err_far = abs(drift - 34*(unit_meas - unit_used))/unit_meas
let placement = err_near
if err_far gt err_near
  let placement = err_far
end
let unit_ps = unit_meas*1e12
let lead_ps = lead_meas*1e12
let skew_ps = skew_meas*1e12
let aperture_used_ps = aperture_s*1e12
echo "line_unit_ps = $&unit_ps"
echo "line_lead_ps = $&lead_ps"
echo "sck_skew_ps = $&skew_ps"
echo "aperture_used_ps = $&aperture_used_ps"
echo "placement_error_units = $&placement"

* SBUF
meas tran dsamp trig v(p0) val=$&vh rise=1 td=600p targ v(sck) val=$&vh rise=1 td=600p
meas tran drep trig v(p0) val=$&vh rise=1 td=600p targ v(sck_rep) val=$&vh rise=1 td=600p
let dsamp_ps = dsamp*1e12
let sload_ps = (drep - dsamp)*1e12
echo "sbuf_delay_ps = $&dsamp_ps"
echo "sload_mismatch_ps = $&sload_ps"

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  let kk = $k
  let amb = 0
  let sampled = (kk eq 1) or (kk eq 2) or (kk eq 3) or (kk eq 4) or (kk eq 6) or (kk eq 8) or (kk eq 10) or (kk eq 13) or (kk eq 16) or (kk eq 19) or (kk eq 21)
  if sampled
*   expected front from the tap levels at the rising edge of sck
    let tfrom = 125e-12 + kk*250e-12
    meas tran ts when v(sck)=$&vh rise=1 td=$&tfrom
    let tfrom = tfrom + 60e-12
    meas tran tf when v(ckr)=$&vh fall=1 td=$&tfrom
    let tsa = ts + aperture_s
    meas tran vn find v(t31) at=$&tsa
    let front = -1
    foreach j 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
      meas tran vj find v(t$j) at=$&tsa
      if (vj gt vh) and (vn lt vh)
        let front = $j
        let amb = ((vj lt hi) or (vn gt lo))
      end
      let vn = vj
    end
    if front ge 0
      let cexp = front
      let ovfexp = 0
    else
      let ovfexp = 1
    end

*   settling of the encoder outputs between sck and the falling edge of ckr
    let win = (time gt ts) and (time lt tf)
    let tend = tf - 2e-12
    let last = 0
    foreach node encb0 encb1 encb2 encb3 encb4 valid
      meas tran vf find v(xed.$node) at=$&tend
      let away = ((v(xed.$node) - vh)*(vf - vh)) lt 0
      let tl = vecmax(away*win*time)
      if tl gt last
        let last = tl
      end
    end
    if last gt ts
      let st = last - ts
      let st_ps = st*1e12
      echo "settle_case$k = $&st_ps"
      if st gt settle
        let settle = st
      end
      let room = tf - last
      if room lt margin
        let margin = room
      end
    end
  end
  if kk eq 5
    let cexp = 22
  end
  if kk eq 12
    let cexp = 9
  end
  if kk eq 14
    let cexp = 9
  end

* register and decoder read just before the next p0, and the last en edge before it
  let tr = 125e-12 + (kk+1)*250e-12 + 5e-12
  let tfall = 125e-12 + kk*250e-12 + 60e-12
  meas tran tck when v(ckr)=$&vh fall=1 td=$&tfall
  let wen = (time gt tck) and (time lt tr)
  meas tran tp0 when v(p0)=$&vh rise=1 td=$&tck
  let elast = tck
  let cval = 0
  let bit = 1
  foreach b 0 1 2 3 4
    meas tran vb find v(c$b) at=$&tr
    if vb gt vh
      let cval = cval + bit
    end
    let bit = 2*bit
  end
  meas tran vo find v(ovf) at=$&tr
  let oval = vo gt vh
  let ecount = 0
  let eindex = -1
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran ve find v(en$j) at=$&tr
    let away = ((v(en$j) - vh)*(ve - vh)) lt 0
    let te = vecmax(away*wen*time)
    if te gt elast
      let elast = te
    end
    if ve gt vh
      let ecount = ecount + 1
      let eindex = $j
    end
  end
  if (elast - tck) gt enlast
    let enlast = elast - tck
  end
  if (tp0 - elast) lt enroom
    let enroom = tp0 - elast
  end
  let bad = (oval ne ovfexp) or (abs(cval - cexp) gt amb) or (ecount ne 1) or (eindex ne cval)
  if bad
    let fails = fails + 1
  end
  echo "c_case$k = $&cval"
  echo "cexp_case$k = $&cexp"
  echo "ovf_case$k = $&oval"

* Decision delays after sck that give the loaded code: tap c rose before the decision and
* tap c+1 after it, both at mid-swing. A code whose tap did not rise near sck is unread.
  if sampled
    if (front ge 0) and (oval eq 0) and (cval lt 31)
      let cnext = cval + 1
      let tfrom = ts - 40e-12
      let near = (time gt tfrom) and (time lt (ts + 60e-12))
      let up = near*(v(t$&cval) gt vh)
      let trc = vecmin(up*time + (1 - up))
      let up = near*(time gt trc)*(v(t$&cnext) gt vh)
      let trn = vecmin(up*time + (1 - up))
*     the first samples above mid-swing, then the crossings between them and 2 ps before
      if (trc gt (tfrom + 2e-12)) and (trn gt (trc + 2e-12)) and (trn lt 1)
        let tfrom = trc - 2e-12
        meas tran trc when v(t$&cval)=$&vh rise=1 td=$&tfrom
        let tfrom = trn - 2e-12
        meas tran trn when v(t$&cnext)=$&vh rise=1 td=$&tfrom
        let dlo = (trc - ts)*1e12
        let dhi = (trn - ts)*1e12
        echo "decision_lo_case$k = $&dlo"
        echo "decision_hi_case$k = $&dhi"
        if dlo gt declo
          let declo = dlo
        end
        if dhi lt dechi
          let dechi = dhi
        end
      else
        let decbad = decbad + 1
      end
    end
  end
* a front on a tap edge may land one tap either side; follow the register from here
  if amb
    let cexp = cval
  end
end

let settle_ps = settle*1e12
let en_ps = enlast*1e12
let enroom_ps = enroom*1e12
echo "edet_en_after_ckr_ps = $&en_ps"
echo "edet_en_margin_ps = $&enroom_ps"
let margin_ps = margin*1e12
echo "edet_settle_ps = $&settle_ps"
echo "edet_margin_ps = $&margin_ps"
echo "edet_decision_lo_ps = $&declo"
echo "edet_decision_hi_ps = $&dechi"
echo "edet_decision_unread = $&decbad"
echo "edet_fail = $&fails"
.endc
.end
