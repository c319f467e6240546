output path delay from ck_r to the received tree end
* steady pulses through the mirror line at entry code, fine code fine; the tree on its own supply
.param per={1/freq}
.csparam per={1/freq}
.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vddt vddt 0 {vdd}

* SOURCES
vck ck_src 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})
rck ck_src ckin {100*kr}
vrun run_src 0 {vdd}
xlbr run_src run vdd 0 lbuf
vpass pass_src 0 0
xlbp pass_src pass vdd 0 lbuf
ven0 en0_src 0 {(entry==0)?vdd:0}
ren0 en0_src en0 {100*kr}
ven1 en1_src 0 {(entry==1)?vdd:0}
ren1 en1_src en1 {100*kr}
ven2 en2_src 0 {(entry==2)?vdd:0}
ren2 en2_src en2 {100*kr}
ven3 en3_src 0 {(entry==3)?vdd:0}
ren3 en3_src en3 {100*kr}
ven4 en4_src 0 {(entry==4)?vdd:0}
ren4 en4_src en4 {100*kr}
ven5 en5_src 0 {(entry==5)?vdd:0}
ren5 en5_src en5 {100*kr}
ven6 en6_src 0 {(entry==6)?vdd:0}
ren6 en6_src en6 {100*kr}
ven7 en7_src 0 {(entry==7)?vdd:0}
ren7 en7_src en7 {100*kr}
ven8 en8_src 0 {(entry==8)?vdd:0}
ren8 en8_src en8 {100*kr}
ven9 en9_src 0 {(entry==9)?vdd:0}
ren9 en9_src en9 {100*kr}
ven10 en10_src 0 {(entry==10)?vdd:0}
ren10 en10_src en10 {100*kr}
ven11 en11_src 0 {(entry==11)?vdd:0}
ren11 en11_src en11 {100*kr}
ven12 en12_src 0 {(entry==12)?vdd:0}
ren12 en12_src en12 {100*kr}
ven13 en13_src 0 {(entry==13)?vdd:0}
ren13 en13_src en13 {100*kr}
ven14 en14_src 0 {(entry==14)?vdd:0}
ren14 en14_src en14 {100*kr}
ven15 en15_src 0 {(entry==15)?vdd:0}
ren15 en15_src en15 {100*kr}
ven16 en16_src 0 {(entry==16)?vdd:0}
ren16 en16_src en16 {100*kr}
ven17 en17_src 0 {(entry==17)?vdd:0}
ren17 en17_src en17 {100*kr}
ven18 en18_src 0 {(entry==18)?vdd:0}
ren18 en18_src en18 {100*kr}
ven19 en19_src 0 {(entry==19)?vdd:0}
ren19 en19_src en19 {100*kr}
ven20 en20_src 0 {(entry==20)?vdd:0}
ren20 en20_src en20 {100*kr}
ven21 en21_src 0 {(entry==21)?vdd:0}
ren21 en21_src en21 {100*kr}
ven22 en22_src 0 {(entry==22)?vdd:0}
ren22 en22_src en22 {100*kr}
ven23 en23_src 0 {(entry==23)?vdd:0}
ren23 en23_src en23 {100*kr}
ven24 en24_src 0 {(entry==24)?vdd:0}
ren24 en24_src en24 {100*kr}
ven25 en25_src 0 {(entry==25)?vdd:0}
ren25 en25_src en25 {100*kr}
ven26 en26_src 0 {(entry==26)?vdd:0}
ren26 en26_src en26 {100*kr}
ven27 en27_src 0 {(entry==27)?vdd:0}
ren27 en27_src en27 {100*kr}
ven28 en28_src 0 {(entry==28)?vdd:0}
ren28 en28_src en28 {100*kr}
ven29 en29_src 0 {(entry==29)?vdd:0}
ren29 en29_src en29 {100*kr}
ven30 en30_src 0 {(entry==30)?vdd:0}
ren30 en30_src en30 {100*kr}
ven31 en31_src 0 {(entry==31)?vdd:0}
ren31 en31_src en31 {100*kr}
vl0 l0_src 0 {(fine>0)?vdd:0}
rl0 l0_src l0 {100*kr}
vl1 l1_src 0 {(fine>1)?vdd:0}
rl1 l1_src l1 {100*kr}
vl2 l2_src 0 {(fine>2)?vdd:0}
rl2 l2_src l2 {100*kr}
vl3 l3_src 0 {(fine>3)?vdd:0}
rl3 l3_src l3 {100*kr}
vl4 l4_src 0 {(fine>4)?vdd:0}
rl4 l4_src l4 {100*kr}
vl5 l5_src 0 {(fine>5)?vdd:0}
rl5 l5_src l5 {100*kr}
vl6 l6_src 0 {(fine>6)?vdd:0}
rl6 l6_src l6 {100*kr}
vl7 l7_src 0 {(fine>7)?vdd:0}
rl7 l7_src l7 {100*kr}
vl8 l8_src 0 {(fine>8)?vdd:0}
rl8 l8_src l8 {100*kr}
vl9 l9_src 0 {(fine>9)?vdd:0}
rl9 l9_src l9 {100*kr}
vl10 l10_src 0 {(fine>10)?vdd:0}
rl10 l10_src l10 {100*kr}
vl11 l11_src 0 {(fine>11)?vdd:0}
rl11 l11_src l11 {100*kr}
vl12 l12_src 0 {(fine>12)?vdd:0}
rl12 l12_src l12 {100*kr}
vl13 l13_src 0 {(fine>13)?vdd:0}
rl13 l13_src l13 {100*kr}
vl14 l14_src 0 {(fine>14)?vdd:0}
rl14 l14_src l14 {100*kr}
vl15 l15_src 0 {(fine>15)?vdd:0}
rl15 l15_src l15 {100*kr}

* LATCH RESET
* In the core hp1 resets the latch half a period after pm and also drives the trim latch's
* reset input. Here a pulse as wide as pm does it through an lbuf, and the control block
* moves it to pm + T/2.
vrst rst_src 0 pulse(0 {vdd} 0 10p 10p 30p {per})
rrst rst_src rst_in {100*kr}
Crst rst_in 0 {0.15f*kc}
xlbs rst_in rst vdd 0 lbuf
xrstl rst vdd 0 gload

* PATH
xrx ckin ckr vdd 0 rx
xckl1 ckr vdd 0 gload
xckl2 ckr vdd 0 gload
xckl3 ckr vdd 0 gload
xpg ckr run pass p0 pr vdd 0 pgen
xsb p0 sck vdd 0 sbuf
xsl sck vdd 0 sload
xrl p0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 mout vdd 0 rline
xfs mout l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 pm vdd 0 fstage
xpml1 pm vdd 0 gload
xpml2 pm vdd 0 gload
xpml3 pm vdd 0 gload
xsr pm rst cko vdd 0 srl
xtree cko fbin vddt 0 tree
xrxf fbin ckfb vdd 0 rx
xfbl1 ckfb vdd 0 gload
xfbl2 ckfb vdd 0 gload
xfbl3 ckfb vdd 0 gload

* REPLICA INPUT
* pr stays low outside a measure pass, loaded as in the core: the replica's receiver (15 fins
* on pr, 33 with pgen's own half load) and the four standard inputs on its output.
xrxr pr rep_ck vdd 0 rx
xrepl1 rep_ck vdd 0 gload
xrepl2 rep_ck vdd 0 gload
xrepl3 rep_ck vdd 0 gload
xrepl4 rep_ck vdd 0 gload

.options method=trap klu
.tran 1p {9.5*per} 0 1p uic

.control
* RESET PLACEMENT
* A source cannot follow pm, so a short run from the same start finds pm and the run proper
* moves the reset pulse to pm + T/2. pm keeps its delay to within 0.01 ps from the first
* pulse that gets through the line, and the reset does not act on it. The 2 ps step is close
* enough for a placement that the run proper checks.
let start = 2 * per
let stop = 4 * per
tran 2p $&stop 0 2p uic
meas tran place_pm when v(pm)=$&half rise=1 td=$&start
meas tran place_pm_end when v(pm)=$&half fall=1 td=$&place_pm
let back = place_pm - per
meas tran place_rst when v(rst)=$&half rise=1 td=$&back
let moved = place_pm + per / 2 - place_rst
let moved = moved - per * floor(moved / per)
let width = place_pm_end - place_pm - 10p
alter @vrst[pulse] = [ 0 $&supply $&moved 10p 10p $&width $&per ]

* DELAY
* The delay is taken in the ninth cycle, once the line has flushed its power-up state; the
* tree end of the pulse made at ck_r edge 8 is the only one between edges 8.5 and 9.5.
run
let after = 8 * per
meas tran tck when v(ckr)=$&half rise=8
meas tran tfb when v(ckfb)=$&half rise=1 td=$&after
let path_delay = tfb - tck
echo "path_delay = $&path_delay"

* RESET CHECK
* The quadrature trim holds the core's reset within 3 % of a period of pm + T/2.
let before = 7 * per
meas tran pm_at when v(pm)=$&half rise=1 td=$&before
meas tran rst_at when v(rst)=$&half rise=1 td=$&pm_at
meas tran cko_up when v(cko)=$&half rise=1 td=$&pm_at
meas tran cko_down when v(cko)=$&half fall=1 td=$&cko_up
let reset_error_ps = (rst_at - pm_at - per / 2) * 1e12
let cko_duty_pct = (cko_down - cko_up) / per * 100
echo "reset_error_ps = $&reset_error_ps"
echo "cko_duty_pct = $&cko_duty_pct"
if abs(reset_error_ps) > 3e10 * per
  echo "Error: the latch reset is $&reset_error_ps ps from pm + T/2"
end
.endc
.end
