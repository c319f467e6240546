measure pass of the line: replica, measure line and edge detector
* front half of the core, ck_r to the c register, at frequency freq
.param per={1/freq}
.param tstart={per}

vdd vdd 0 {vdd}

* SOURCES
* reference clock with 15 ps edges through its source impedance
vck ck_src 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})
rck ck_src ckin {100*kr}
* reset released after two cycles, measure request after three
vrst rst_src 0 pwl(0 0 {tstart} 0 {tstart+15p} {vdd})
vmeas meas_src 0 pwl(0 0 {tstart+per/2} 0 {tstart+per/2+15p} {vdd})
xlbr rst_src rstn vdd 0 lbuf
xlbm meas_src meas vdd 0 lbuf
xlbu vdd run_req vdd 0 lbuf
xlbs 0 stby vdd 0 lbuf
xlbd 0 upd vdd 0 lbuf
xlbl 0 cld vdd 0 lbuf

* RECEIVER, PULSE AND REPLICA
xrx ckin ckr vdd 0 rx
xckl1 ckr vdd 0 gload
xckl2 ckr vdd 0 gload
xpg ckr run pass p0 pr vdd 0 pgen
xp0l p0 vdd 0 pload
xrep pr rep vdd 0 replica
xml rep t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 mline
xsb p0 sck vdd 0 sbuf

* EDGE DETECTOR AND ITS LOADS
xed t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 sck ckr samp ldt cld 0 0 0 0 0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 c0 c1 c2 c3 c4 ovf vdd 0 edet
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

* PASS SEQUENCE
xrtm ckr 0 0 stby rstn meas run_req upd ckdiv pd_late qd_late run pass samp ldt stby_sync pass_done vdd 0 rtm
xdl ckdiv vdd 0 gload
xpdl pd_late vdd 0 gload
xqdl qd_late vdd 0 gload
xssl stby_sync vdd 0 gload
xpsl pass_done vdd 0 gload

.options method=trap klu
* rtm takes meas_req only on the second rise after a ckdiv edge, and ckdiv first rises on the
* third or fourth rise after reset, as the release falls while ck is high or low. The pass
* therefore starts at 6 or 7 periods, and the run keeps 1.5 periods after the later load.
.tran 1p {tstart+9.5*per} 0 1p uic
.control
run
wrdata linecode.dat v(ckr) v(sck) v(samp) v(pass) v(pass_done) v(ovf) v(c0) v(c1) v(c2) v(c3) v(c4) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
.endc
.end
