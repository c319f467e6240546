replica entry inverter: delay from p0 into a fine stage, against the mirror entry less the measure line entry
.options method=trap
vdd vdd 0 {vdd}
vss vss 0 0

.subckt rinv_drv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cout out vss {0.15f*kc}
.ends

* CLOCK AND CONTROLS
* One rising edge through 100 ohm and two inverters into both pulse generators.
vck cksrc 0 pulse(0 {vdd} 150p 15p 15p 600p 2n)
Rck cksrc cka {100*kr}
xck1 cka ckb vdd vss rinv_drv
xck2 ckb ck vdd vss rinv_drv
vhi hisrc 0 0
Rhi hisrc hia {100*kr}
xhi hia hi vdd vss rinv_drv
vlo losrc 0 {vdd}
Rlo losrc loa {100*kr}
xlo loa lo vdd vss rinv_drv

* REPLICA ENTRY
* pgen with the p0 dummy, as in the replica, and the fine stage with its three spare loads on.
xpgr ck hi lo p0r prr vdd vss pgen
xprlr prr vdd vss gload
xplr p0r vdd vss pload
xdut p0r zr vdd vss rinv
xfsr zr hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo pmr vdd vss fstage
xpmr1 pmr vdd vss gload
xpmr2 pmr vdd vss gload
xpmr3 pmr vdd vss gload

* MIRROR ENTRY AT CODE 0 AND MEASURE LINE ENTRY
* p0 carries the whole mirror line and sbuf, and sbuf drives the measure line as the replica's
* own sbuf does in the core.
xpgm ck hi lo p0m prm vdd vss pgen
xprlm prm vdd vss gload
xr p0m hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo zm vdd vss rline
xfsm zm hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo pmm vdd vss fstage
xpmm1 pmm vdd vss gload
xpmm2 pmm vdd vss gload
xpmm3 pmm vdd vss gload
xsb p0m sck vdd vss sbuf
xsl sck vdd vss sload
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

* INITIAL STATE
* The fine stage has no operating point, so the run starts from this state, with the lines
* and pulses at rest. Every other node settles before ck rises at 150 ps.
.ic v(p0r)=0 v(xpgr.p0b)={vdd} v(p0m)=0 v(xpgm.p0b)={vdd} v(sck)=0
.ic v(zr)={vdd} v(zm)={vdd} v(pmr)=0 v(pmm)=0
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

.tran 1p 500p 0 1p uic

.control
run
let half = v(vdd)[0] / 2
meas tran tp0r when v(p0r)=$&half rise=1 td=120p
meas tran tzr when v(zr)=$&half fall=1 td=120p
meas tran tzr_end when v(zr)=$&half rise=1 td=120p
meas tran tpmr when v(pmr)=$&half rise=1 td=120p
meas tran tp0m when v(p0m)=$&half rise=1 td=120p
meas tran tzm when v(zm)=$&half fall=1 td=120p
meas tran tpmm when v(pmm)=$&half rise=1 td=120p
meas tran tsck when v(sck)=$&half rise=1 td=120p
meas tran tt0 when v(t0)=$&half rise=1 td=120p

* RINV
let value = (tzr - tp0r) * 1e12
set rinv = "$&value"
echo "rinv_delay_ps = $&value"
let value = (tzr_end - tzr) * 1e12
echo "rinv_out_width_ps = $&value"

* ENTRIES
let value = (tzm - tp0m) * 1e12
set mirror = "$&value"
echo "entry_mirror_ps = $&value"
let value = (tt0 - tsck) * 1e12
set measure = "$&value"
echo "entry_mline_ps = $&value"
let value = $mirror - $measure
echo "entry_mirror_minus_mline_ps = $&value"
let value = $rinv - $mirror + $measure
echo "replica_entry_error_ps = $&value"

* FROM P0 TO PM
* The replica's p0 against the core's, and the whole entry with the fine stage.
let value = (tp0r - tp0m) * 1e12
echo "p0_replica_minus_core_ps = $&value"
let value = ((tpmr - tp0r) - (tpmm - tp0m) + (tt0 - tsck)) * 1e12
echo "replica_pm_error_ps = $&value"
.endc
.end
