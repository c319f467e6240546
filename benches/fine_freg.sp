fine register: preset, one load for each ldt toggle, and hold
vdd vdd 0 {vdd}
vss vss 0 0

* PM
* 30 ps pulses every 250 ps through 100 ohm and two inverters. The fine stage's other three
* standard loads are on pm.
vpm pm_s 0 pulse(0 {vdd} 35p 15p 15p 15p 250p)
Rpm pm_s pm_a {100*kr}
xpm1 pm_a pm_b vdd vss fine_inv2
xpm2 pm_b pm vdd vss fine_inv4
xpml0 pm vdd vss gload
xpml1 pm vdd vss gload
xpml2 pm vdd vss gload

* CONTROLS AND CODE
* Every input is a source with 15 ps edges, 100 ohm and two inverters, as from lbuf.
vsamp samp_s 0 pwl(0 0 175p 0 190p {vdd} 425p {vdd} 440p 0 1425p 0 1440p {vdd} 1675p {vdd} 1690p 0)
Rsamp samp_s samp_a {100*kr}
xsamp1 samp_a samp_b vdd vss fine_inv2
xsamp2 samp_b samp vdd vss fine_inv2
vrst rst_s 0 pwl(0 0 120p 0 135p {vdd})
Rrst rst_s rst_a {100*kr}
xrst1 rst_a rst_b vdd vss fine_inv2
xrst2 rst_b rstn vdd vss fine_inv2
vldt ldt_s 0 pwl(0 0 675p 0 690p {vdd} 1175p {vdd} 1190p 0 1425p 0 1440p {vdd})
Rldt ldt_s ldt_a {100*kr}
xldt1 ldt_a ldt_b vdd vss fine_inv2
xldt2 ldt_b ldt vdd vss fine_inv2
vth0 th0_s 0 pwl(0 {vdd} 510p {vdd} 525p 0 1010p 0 1025p {vdd})
Rth0 th0_s th0_a {100*kr}
xth01 th0_a th0_b vdd vss fine_inv2
xth02 th0_b th0 vdd vss fine_inv2
vth1 th1_s 0 pwl(0 0 510p 0 525p {vdd} 1010p {vdd} 1025p 0)
Rth1 th1_s th1_a {100*kr}
xth11 th1_a th1_b vdd vss fine_inv2
xth12 th1_b th1 vdd vss fine_inv2
vth2 th2_s 0 pwl(0 0 1010p 0 1025p {vdd})
Rth2 th2_s th2_a {100*kr}
xth21 th2_a th2_b vdd vss fine_inv2
xth22 th2_b th2 vdd vss fine_inv2
vth3 th3_s 0 pwl(0 {vdd} 1010p {vdd} 1025p 0)
Rth3 th3_s th3_a {100*kr}
xth31 th3_a th3_b vdd vss fine_inv2
xth32 th3_b th3 vdd vss fine_inv2
vth4 th4_s 0 pwl(0 0 1010p 0 1025p {vdd})
Rth4 th4_s th4_a {100*kr}
xth41 th4_a th4_b vdd vss fine_inv2
xth42 th4_b th4 vdd vss fine_inv2
vth5 th5_s 0 pwl(0 0 510p 0 525p {vdd} 1010p {vdd} 1025p 0)
Rth5 th5_s th5_a {100*kr}
xth51 th5_a th5_b vdd vss fine_inv2
xth52 th5_b th5 vdd vss fine_inv2
vth6 th6_s 0 pwl(0 {vdd} 510p {vdd} 525p 0 1010p 0 1025p {vdd})
Rth6 th6_s th6_a {100*kr}
xth61 th6_a th6_b vdd vss fine_inv2
xth62 th6_b th6 vdd vss fine_inv2
vth7 th7_s 0 pwl(0 0 1010p 0 1025p {vdd})
Rth7 th7_s th7_a {100*kr}
xth71 th7_a th7_b vdd vss fine_inv2
xth72 th7_b th7 vdd vss fine_inv2
vth8 th8_s 0 pwl(0 0 510p 0 525p {vdd} 1010p {vdd} 1025p 0)
Rth8 th8_s th8_a {100*kr}
xth81 th8_a th8_b vdd vss fine_inv2
xth82 th8_b th8 vdd vss fine_inv2
vth9 th9_s 0 pwl(0 {vdd} 510p {vdd} 525p 0 1010p 0 1025p {vdd})
Rth9 th9_s th9_a {100*kr}
xth91 th9_a th9_b vdd vss fine_inv2
xth92 th9_b th9 vdd vss fine_inv2
vth10 th10_s 0 pwl(0 0 510p 0 525p {vdd} 1010p {vdd} 1025p 0)
Rth10 th10_s th10_a {100*kr}
xth101 th10_a th10_b vdd vss fine_inv2
xth102 th10_b th10 vdd vss fine_inv2
vth11 th11_s 0 pwl(0 0 1010p 0 1025p {vdd})
Rth11 th11_s th11_a {100*kr}
xth111 th11_a th11_b vdd vss fine_inv2
xth112 th11_b th11 vdd vss fine_inv2
vth12 th12_s 0 pwl(0 {vdd} 1010p {vdd} 1025p 0)
Rth12 th12_s th12_a {100*kr}
xth121 th12_a th12_b vdd vss fine_inv2
xth122 th12_b th12 vdd vss fine_inv2
vth13 th13_s 0 pwl(0 0 1010p 0 1025p {vdd})
Rth13 th13_s th13_a {100*kr}
xth131 th13_a th13_b vdd vss fine_inv2
xth132 th13_b th13 vdd vss fine_inv2
vth14 th14_s 0 pwl(0 0 510p 0 525p {vdd} 1010p {vdd} 1025p 0)
Rth14 th14_s th14_a {100*kr}
xth141 th14_a th14_b vdd vss fine_inv2
xth142 th14_b th14 vdd vss fine_inv2
vth15 th15_s 0 pwl(0 {vdd} 510p {vdd} 525p 0 1010p 0 1025p {vdd})
Rth15 th15_s th15_a {100*kr}
xth151 th15_a th15_b vdd vss fine_inv2
xth152 th15_b th15 vdd vss fine_inv2

* REGISTER AND ITS LOAD
xf pm samp ldt rstn th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss freg
xin vss fin vdd vss fine_inv2
xs fin l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 fout vdd vss fstage
xsl0 fout vdd vss gload
xsl1 fout vdd vss gload
xsl2 fout vdd vss gload
xsl3 fout vdd vss gload

.subckt fine_inv2 in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Co out vss {0.15f*kc}
.ends
.subckt fine_inv4 in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nn out in vss vss nmos_lvt l=20n nfin=4
Co out vss {0.15f*kc}
.ends

* START
* The run starts from zero node voltages, with code A in the bits and the follower powered
* up against ldt = 0, its write pulse idle. Without the reset the first pm would load th over
* code A. Reset ends at 130 ps, after the first pm.
.ic v(xf.xb0.qs)={vdd} v(xf.xb0.qsb)=0 v(xf.xb1.qs)=0 v(xf.xb1.qsb)={vdd} v(xf.xb2.qs)={vdd} v(xf.xb2.qsb)=0
.ic v(xf.xb3.qs)=0 v(xf.xb3.qsb)={vdd} v(xf.xb4.qs)=0 v(xf.xb4.qsb)={vdd} v(xf.xb5.qs)=0 v(xf.xb5.qsb)={vdd}
.ic v(xf.xb6.qs)=0 v(xf.xb6.qsb)={vdd} v(xf.xb7.qs)=0 v(xf.xb7.qsb)={vdd} v(xf.xb8.qs)=0 v(xf.xb8.qsb)={vdd}
.ic v(xf.xb9.qs)={vdd} v(xf.xb9.qsb)=0 v(xf.xb10.qs)=0 v(xf.xb10.qsb)={vdd} v(xf.xb11.qs)=0 v(xf.xb11.qsb)={vdd}
.ic v(xf.xb12.qs)=0 v(xf.xb12.qsb)={vdd} v(xf.xb13.qs)=0 v(xf.xb13.qsb)={vdd} v(xf.xb14.qs)=0 v(xf.xb14.qsb)={vdd}
.ic v(xf.xb15.qs)={vdd} v(xf.xb15.qsb)=0
.ic v(xf.pmb)={vdd} v(xf.pmd)=0 v(xf.ldb)={vdd} v(xf.sampb)={vdd} v(xf.sampd)=0 v(xf.m)=0 v(xf.mb)={vdd} v(xf.mf)=0 v(xf.s)=0
.ic v(xf.fol)={vdd} v(xf.sf)=0 v(xf.t1)=0 v(xf.t2)={vdd} v(xf.t3)=0 v(xf.t4)={vdd} v(xf.t5)=0 v(xf.t6)={vdd} v(xf.t7)=0
.ic v(xf.t8)={vdd} v(xf.wtb)={vdd} v(xf.wt)=0 v(xf.e1)={vdd} v(xf.e2)=0 v(xf.e3)={vdd} v(xf.e4)=0 v(xf.e5)={vdd} v(xf.e6)=0 v(xf.wsb)={vdd} v(xf.ws)=0
.ic v(l0)={vdd} v(l1)=0 v(l2)={vdd} v(l3)=0 v(l4)=0 v(l5)=0 v(l6)=0 v(l7)=0
.ic v(l8)=0 v(l9)={vdd} v(l10)=0 v(l11)=0 v(l12)=0 v(l13)=0 v(l14)=0 v(l15)={vdd}

.options method=trap
.tran 1p 2000p 0 1p uic

* MEASUREMENTS
* Each code is read 150 ps after its pm, against the code expected after that pm.
.meas tran c0_0 find v(l0) at=200p
.meas tran c0_1 find v(l1) at=200p
.meas tran c0_2 find v(l2) at=200p
.meas tran c0_3 find v(l3) at=200p
.meas tran c0_4 find v(l4) at=200p
.meas tran c0_5 find v(l5) at=200p
.meas tran c0_6 find v(l6) at=200p
.meas tran c0_7 find v(l7) at=200p
.meas tran c0_8 find v(l8) at=200p
.meas tran c0_9 find v(l9) at=200p
.meas tran c0_10 find v(l10) at=200p
.meas tran c0_11 find v(l11) at=200p
.meas tran c0_12 find v(l12) at=200p
.meas tran c0_13 find v(l13) at=200p
.meas tran c0_14 find v(l14) at=200p
.meas tran c0_15 find v(l15) at=200p
.meas tran c1_0 find v(l0) at=450p
.meas tran c1_1 find v(l1) at=450p
.meas tran c1_2 find v(l2) at=450p
.meas tran c1_3 find v(l3) at=450p
.meas tran c1_4 find v(l4) at=450p
.meas tran c1_5 find v(l5) at=450p
.meas tran c1_6 find v(l6) at=450p
.meas tran c1_7 find v(l7) at=450p
.meas tran c1_8 find v(l8) at=450p
.meas tran c1_9 find v(l9) at=450p
.meas tran c1_10 find v(l10) at=450p
.meas tran c1_11 find v(l11) at=450p
.meas tran c1_12 find v(l12) at=450p
.meas tran c1_13 find v(l13) at=450p
.meas tran c1_14 find v(l14) at=450p
.meas tran c1_15 find v(l15) at=450p
.meas tran c2_0 find v(l0) at=700p
.meas tran c2_1 find v(l1) at=700p
.meas tran c2_2 find v(l2) at=700p
.meas tran c2_3 find v(l3) at=700p
.meas tran c2_4 find v(l4) at=700p
.meas tran c2_5 find v(l5) at=700p
.meas tran c2_6 find v(l6) at=700p
.meas tran c2_7 find v(l7) at=700p
.meas tran c2_8 find v(l8) at=700p
.meas tran c2_9 find v(l9) at=700p
.meas tran c2_10 find v(l10) at=700p
.meas tran c2_11 find v(l11) at=700p
.meas tran c2_12 find v(l12) at=700p
.meas tran c2_13 find v(l13) at=700p
.meas tran c2_14 find v(l14) at=700p
.meas tran c2_15 find v(l15) at=700p
.meas tran c3_0 find v(l0) at=950p
.meas tran c3_1 find v(l1) at=950p
.meas tran c3_2 find v(l2) at=950p
.meas tran c3_3 find v(l3) at=950p
.meas tran c3_4 find v(l4) at=950p
.meas tran c3_5 find v(l5) at=950p
.meas tran c3_6 find v(l6) at=950p
.meas tran c3_7 find v(l7) at=950p
.meas tran c3_8 find v(l8) at=950p
.meas tran c3_9 find v(l9) at=950p
.meas tran c3_10 find v(l10) at=950p
.meas tran c3_11 find v(l11) at=950p
.meas tran c3_12 find v(l12) at=950p
.meas tran c3_13 find v(l13) at=950p
.meas tran c3_14 find v(l14) at=950p
.meas tran c3_15 find v(l15) at=950p
.meas tran c4_0 find v(l0) at=1200p
.meas tran c4_1 find v(l1) at=1200p
.meas tran c4_2 find v(l2) at=1200p
.meas tran c4_3 find v(l3) at=1200p
.meas tran c4_4 find v(l4) at=1200p
.meas tran c4_5 find v(l5) at=1200p
.meas tran c4_6 find v(l6) at=1200p
.meas tran c4_7 find v(l7) at=1200p
.meas tran c4_8 find v(l8) at=1200p
.meas tran c4_9 find v(l9) at=1200p
.meas tran c4_10 find v(l10) at=1200p
.meas tran c4_11 find v(l11) at=1200p
.meas tran c4_12 find v(l12) at=1200p
.meas tran c4_13 find v(l13) at=1200p
.meas tran c4_14 find v(l14) at=1200p
.meas tran c4_15 find v(l15) at=1200p
.meas tran c5_0 find v(l0) at=1450p
.meas tran c5_1 find v(l1) at=1450p
.meas tran c5_2 find v(l2) at=1450p
.meas tran c5_3 find v(l3) at=1450p
.meas tran c5_4 find v(l4) at=1450p
.meas tran c5_5 find v(l5) at=1450p
.meas tran c5_6 find v(l6) at=1450p
.meas tran c5_7 find v(l7) at=1450p
.meas tran c5_8 find v(l8) at=1450p
.meas tran c5_9 find v(l9) at=1450p
.meas tran c5_10 find v(l10) at=1450p
.meas tran c5_11 find v(l11) at=1450p
.meas tran c5_12 find v(l12) at=1450p
.meas tran c5_13 find v(l13) at=1450p
.meas tran c5_14 find v(l14) at=1450p
.meas tran c5_15 find v(l15) at=1450p
.meas tran c6_0 find v(l0) at=1700p
.meas tran c6_1 find v(l1) at=1700p
.meas tran c6_2 find v(l2) at=1700p
.meas tran c6_3 find v(l3) at=1700p
.meas tran c6_4 find v(l4) at=1700p
.meas tran c6_5 find v(l5) at=1700p
.meas tran c6_6 find v(l6) at=1700p
.meas tran c6_7 find v(l7) at=1700p
.meas tran c6_8 find v(l8) at=1700p
.meas tran c6_9 find v(l9) at=1700p
.meas tran c6_10 find v(l10) at=1700p
.meas tran c6_11 find v(l11) at=1700p
.meas tran c6_12 find v(l12) at=1700p
.meas tran c6_13 find v(l13) at=1700p
.meas tran c6_14 find v(l14) at=1700p
.meas tran c6_15 find v(l15) at=1700p
.meas tran c7_0 find v(l0) at=1950p
.meas tran c7_1 find v(l1) at=1950p
.meas tran c7_2 find v(l2) at=1950p
.meas tran c7_3 find v(l3) at=1950p
.meas tran c7_4 find v(l4) at=1950p
.meas tran c7_5 find v(l5) at=1950p
.meas tran c7_6 find v(l6) at=1950p
.meas tran c7_7 find v(l7) at=1950p
.meas tran c7_8 find v(l8) at=1950p
.meas tran c7_9 find v(l9) at=1950p
.meas tran c7_10 find v(l10) at=1950p
.meas tran c7_11 find v(l11) at=1950p
.meas tran c7_12 find v(l12) at=1950p
.meas tran c7_13 find v(l13) at=1950p
.meas tran c7_14 find v(l14) at=1950p
.meas tran c7_15 find v(l15) at=1950p
.meas tran e_hold_a param='abs((1+sgn(c0_0-vdd/2))/2-1) + abs((1+sgn(c0_1-vdd/2))/2-0) + abs((1+sgn(c0_2-vdd/2))/2-1) + abs((1+sgn(c0_3-vdd/2))/2-0) + abs((1+sgn(c0_4-vdd/2))/2-0) + abs((1+sgn(c0_5-vdd/2))/2-0) + abs((1+sgn(c0_6-vdd/2))/2-0) + abs((1+sgn(c0_7-vdd/2))/2-0) + abs((1+sgn(c0_8-vdd/2))/2-0) + abs((1+sgn(c0_9-vdd/2))/2-1) + abs((1+sgn(c0_10-vdd/2))/2-0) + abs((1+sgn(c0_11-vdd/2))/2-0) + abs((1+sgn(c0_12-vdd/2))/2-0) + abs((1+sgn(c0_13-vdd/2))/2-0) + abs((1+sgn(c0_14-vdd/2))/2-0) + abs((1+sgn(c0_15-vdd/2))/2-1)'
.meas tran e_samp param='abs((1+sgn(c1_0-vdd/2))/2-1) + abs((1+sgn(c1_1-vdd/2))/2-1) + abs((1+sgn(c1_2-vdd/2))/2-1) + abs((1+sgn(c1_3-vdd/2))/2-1) + abs((1+sgn(c1_4-vdd/2))/2-1) + abs((1+sgn(c1_5-vdd/2))/2-1) + abs((1+sgn(c1_6-vdd/2))/2-1) + abs((1+sgn(c1_7-vdd/2))/2-1) + abs((1+sgn(c1_8-vdd/2))/2-0) + abs((1+sgn(c1_9-vdd/2))/2-0) + abs((1+sgn(c1_10-vdd/2))/2-0) + abs((1+sgn(c1_11-vdd/2))/2-0) + abs((1+sgn(c1_12-vdd/2))/2-0) + abs((1+sgn(c1_13-vdd/2))/2-0) + abs((1+sgn(c1_14-vdd/2))/2-0) + abs((1+sgn(c1_15-vdd/2))/2-0)'
.meas tran e_hold_th param='abs((1+sgn(c2_0-vdd/2))/2-1) + abs((1+sgn(c2_1-vdd/2))/2-1) + abs((1+sgn(c2_2-vdd/2))/2-1) + abs((1+sgn(c2_3-vdd/2))/2-1) + abs((1+sgn(c2_4-vdd/2))/2-1) + abs((1+sgn(c2_5-vdd/2))/2-1) + abs((1+sgn(c2_6-vdd/2))/2-1) + abs((1+sgn(c2_7-vdd/2))/2-1) + abs((1+sgn(c2_8-vdd/2))/2-0) + abs((1+sgn(c2_9-vdd/2))/2-0) + abs((1+sgn(c2_10-vdd/2))/2-0) + abs((1+sgn(c2_11-vdd/2))/2-0) + abs((1+sgn(c2_12-vdd/2))/2-0) + abs((1+sgn(c2_13-vdd/2))/2-0) + abs((1+sgn(c2_14-vdd/2))/2-0) + abs((1+sgn(c2_15-vdd/2))/2-0)'
.meas tran e_load_b param='abs((1+sgn(c3_0-vdd/2))/2-0) + abs((1+sgn(c3_1-vdd/2))/2-1) + abs((1+sgn(c3_2-vdd/2))/2-0) + abs((1+sgn(c3_3-vdd/2))/2-1) + abs((1+sgn(c3_4-vdd/2))/2-0) + abs((1+sgn(c3_5-vdd/2))/2-1) + abs((1+sgn(c3_6-vdd/2))/2-0) + abs((1+sgn(c3_7-vdd/2))/2-0) + abs((1+sgn(c3_8-vdd/2))/2-1) + abs((1+sgn(c3_9-vdd/2))/2-0) + abs((1+sgn(c3_10-vdd/2))/2-1) + abs((1+sgn(c3_11-vdd/2))/2-0) + abs((1+sgn(c3_12-vdd/2))/2-1) + abs((1+sgn(c3_13-vdd/2))/2-0) + abs((1+sgn(c3_14-vdd/2))/2-1) + abs((1+sgn(c3_15-vdd/2))/2-0)'
.meas tran e_hold_b param='abs((1+sgn(c4_0-vdd/2))/2-0) + abs((1+sgn(c4_1-vdd/2))/2-1) + abs((1+sgn(c4_2-vdd/2))/2-0) + abs((1+sgn(c4_3-vdd/2))/2-1) + abs((1+sgn(c4_4-vdd/2))/2-0) + abs((1+sgn(c4_5-vdd/2))/2-1) + abs((1+sgn(c4_6-vdd/2))/2-0) + abs((1+sgn(c4_7-vdd/2))/2-0) + abs((1+sgn(c4_8-vdd/2))/2-1) + abs((1+sgn(c4_9-vdd/2))/2-0) + abs((1+sgn(c4_10-vdd/2))/2-1) + abs((1+sgn(c4_11-vdd/2))/2-0) + abs((1+sgn(c4_12-vdd/2))/2-1) + abs((1+sgn(c4_13-vdd/2))/2-0) + abs((1+sgn(c4_14-vdd/2))/2-1) + abs((1+sgn(c4_15-vdd/2))/2-0)'
.meas tran e_load_c param='abs((1+sgn(c5_0-vdd/2))/2-1) + abs((1+sgn(c5_1-vdd/2))/2-0) + abs((1+sgn(c5_2-vdd/2))/2-1) + abs((1+sgn(c5_3-vdd/2))/2-0) + abs((1+sgn(c5_4-vdd/2))/2-1) + abs((1+sgn(c5_5-vdd/2))/2-0) + abs((1+sgn(c5_6-vdd/2))/2-1) + abs((1+sgn(c5_7-vdd/2))/2-1) + abs((1+sgn(c5_8-vdd/2))/2-0) + abs((1+sgn(c5_9-vdd/2))/2-1) + abs((1+sgn(c5_10-vdd/2))/2-0) + abs((1+sgn(c5_11-vdd/2))/2-1) + abs((1+sgn(c5_12-vdd/2))/2-0) + abs((1+sgn(c5_13-vdd/2))/2-1) + abs((1+sgn(c5_14-vdd/2))/2-0) + abs((1+sgn(c5_15-vdd/2))/2-1)'
.meas tran e_samp_ldt param='abs((1+sgn(c6_0-vdd/2))/2-1) + abs((1+sgn(c6_1-vdd/2))/2-1) + abs((1+sgn(c6_2-vdd/2))/2-1) + abs((1+sgn(c6_3-vdd/2))/2-1) + abs((1+sgn(c6_4-vdd/2))/2-1) + abs((1+sgn(c6_5-vdd/2))/2-1) + abs((1+sgn(c6_6-vdd/2))/2-1) + abs((1+sgn(c6_7-vdd/2))/2-1) + abs((1+sgn(c6_8-vdd/2))/2-0) + abs((1+sgn(c6_9-vdd/2))/2-0) + abs((1+sgn(c6_10-vdd/2))/2-0) + abs((1+sgn(c6_11-vdd/2))/2-0) + abs((1+sgn(c6_12-vdd/2))/2-0) + abs((1+sgn(c6_13-vdd/2))/2-0) + abs((1+sgn(c6_14-vdd/2))/2-0) + abs((1+sgn(c6_15-vdd/2))/2-0)'
.meas tran e_hold_ldt param='abs((1+sgn(c7_0-vdd/2))/2-1) + abs((1+sgn(c7_1-vdd/2))/2-1) + abs((1+sgn(c7_2-vdd/2))/2-1) + abs((1+sgn(c7_3-vdd/2))/2-1) + abs((1+sgn(c7_4-vdd/2))/2-1) + abs((1+sgn(c7_5-vdd/2))/2-1) + abs((1+sgn(c7_6-vdd/2))/2-1) + abs((1+sgn(c7_7-vdd/2))/2-1) + abs((1+sgn(c7_8-vdd/2))/2-0) + abs((1+sgn(c7_9-vdd/2))/2-0) + abs((1+sgn(c7_10-vdd/2))/2-0) + abs((1+sgn(c7_11-vdd/2))/2-0) + abs((1+sgn(c7_12-vdd/2))/2-0) + abs((1+sgn(c7_13-vdd/2))/2-0) + abs((1+sgn(c7_14-vdd/2))/2-0) + abs((1+sgn(c7_15-vdd/2))/2-0)'
.meas tran freg_samp_errors param='e_samp+e_samp_ldt'
.meas tran freg_load_errors param='e_load_b+e_load_c'
.meas tran freg_hold_errors param='e_hold_a+e_hold_th+e_hold_b+e_hold_ldt'
* Preset and load times, from the trailing edge of pm to the first code line that changes
.meas tran tpm1 when v(pm)={vdd/2} fall=1 td=300p
.meas tran tset when v(l15)={vdd/2} fall=1 td=300p
.meas tran tpm3 when v(pm)={vdd/2} fall=1 td=800p
.meas tran tload when v(l8)={vdd/2} rise=1 td=800p
.meas tran freg_preset_ps param='(tset-tpm1)*1e12'
.meas tran freg_load_ps param='(tload-tpm3)*1e12'
.end
