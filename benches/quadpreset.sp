quadrature tap and duty at one code of the quadrature line
* pm from the reference clock through rx, pgen, one mirror entry and a fine stage with eight
* loads on, as in the core; the code is loaded by one ldt toggle, and the taps are read in
* periods 5 to 7, after the pass latches have settled. qen then falls at period 8, and the
* main clock's duty is read again in periods 9 to 11 with the quadrature clock off.
.param per={1/freq}
.param qb0={floor(steps/1)-2*floor(steps/2)}
.param qb1={floor(steps/2)-2*floor(steps/4)}
.param qb2={floor(steps/4)-2*floor(steps/8)}
.param qb3={floor(steps/8)-2*floor(steps/16)}
.param qb4={floor(units/1)-2*floor(units/2)}
.param qb5={floor(units/2)-2*floor(units/4)}
.param qb6={floor(units/4)-2*floor(units/8)}
.param qb7={floor(units/8)-2*floor(units/16)}

vdd vdd 0 {vdd}
vddt vddt 0 {vdd}

* PM
vck ck_src 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})
rck ck_src ckin {100*kr}
xrx ckin ckr vdd 0 rx
xckl1 ckr vdd 0 gload
xckl2 ckr vdd 0 gload
xckl3 ckr vdd 0 gload
vrun run_src 0 {vdd}
xlbr run_src run vdd 0 lbuf
xpg ckr run 0 p0 pr vdd 0 pgen
xp0l p0 vdd 0 pload
xprl pr vdd 0 gload
xentry vdd p0 vdd pmz pmt vdd 0 cunit
xpmt pmt vdd 0 tapload
xfs pmz vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 pm vdd 0 fstage
xpml1 pm vdd 0 gload
xpml2 pm vdd 0 gload

* CODE AND CONTROLS
vqc0 qc0_src 0 {qb0*vdd}
xlq0 qc0_src qc0 vdd 0 lbuf
vqc1 qc1_src 0 {qb1*vdd}
xlq1 qc1_src qc1 vdd 0 lbuf
vqc2 qc2_src 0 {qb2*vdd}
xlq2 qc2_src qc2 vdd 0 lbuf
vqc3 qc3_src 0 {qb3*vdd}
xlq3 qc3_src qc3 vdd 0 lbuf
vqc4 qc4_src 0 {qb4*vdd}
xlq4 qc4_src qc4 vdd 0 lbuf
vqc5 qc5_src 0 {qb5*vdd}
xlq5 qc5_src qc5 vdd 0 lbuf
vqc6 qc6_src 0 {qb6*vdd}
xlq6 qc6_src qc6 vdd 0 lbuf
vqc7 qc7_src 0 {qb7*vdd}
xlq7 qc7_src qc7 vdd 0 lbuf
vldt ldt_src 0 pwl(0 0 {1.25*per} 0 {1.25*per+15p} {vdd})
xlbl ldt_src ldt vdd 0 lbuf
vqen qen_src 0 pwl(0 {vdd} {8*per} {vdd} {8*per+15p} 0)
xlbe qen_src qen vdd 0 lbuf
vqtr qtr_src 0 {vdd}
xlbt qtr_src qtrim vdd 0 lbuf

* LINE, MAIN LATCH AND LOADS
xq pm ldt qen qtrim qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 hp1 ckq x vdd 0 qline
xsm pm hp1 cko vdd 0 srl
xtree cko fbin vddt 0 tree
xrxf fbin ckfb vdd 0 rx
xfbl ckfb vdd 0 gload
xckql ckq vdd 0 gload
xxl x vdd 0 gload

.options method=trap klu
.tran 1p {11.9*per} 0 1p uic
.meas tran tc when v(cko)={vdd/2} rise=1 td={5*per}
.meas tran tc2 when v(cko)={vdd/2} rise=2 td={5*per}
.meas tran tcf1 when v(cko)={vdd/2} fall=1 td={5*per}
.meas tran tcf2 when v(cko)={vdd/2} fall=2 td={5*per}
.meas tran tq1 when v(ckq)={vdd/2} rise=1 td={5*per}
.meas tran tq2 when v(ckq)={vdd/2} rise=2 td={5*per}
.meas tran tqf1 when v(ckq)={vdd/2} fall=1 td={5*per}
.meas tran tqf2 when v(ckq)={vdd/2} fall=2 td={5*per}
* each edge after the cko rise it belongs to
.meas tran tcf param='tcf1 > tc ? tcf1 : tcf2'
.meas tran tq param='tq1 > tc ? tq1 : tq2'
.meas tran tqf param='tqf1 > tq ? tqf1 : tqf2'
.meas tran quad_tap_err_ps param='((tq-tc) - (tc2-tc)/4)*1e12'
.meas tran half_err_ps param='((tcf-tc) - (tc2-tc)/2)*1e12'
.meas tran cko_duty_pct param='100*(tcf-tc)/(tc2-tc)'
.meas tran ckq_duty_pct param='100*(tqf-tq)/(tc2-tc)'
.meas tran to1 when v(cko)={vdd/2} rise=1 td={9*per}
.meas tran to2 when v(cko)={vdd/2} rise=2 td={9*per}
.meas tran tof1 when v(cko)={vdd/2} fall=1 td={9*per}
.meas tran tof2 when v(cko)={vdd/2} fall=2 td={9*per}
.meas tran tof param='tof1 > to1 ? tof1 : tof2'
.meas tran half_qoff_err_ps param='((tof-to1) - (to2-to1)/2)*1e12'
.meas tran cko_duty_qoff_pct param='100*(tof-to1)/(to2-to1)'
.meas tran ckq_max_qoff_v max v(ckq) from={9*per} to={11.9*per}
.end
