Output path from ckin to the tree end, two copies for charge kicks
* Copy a takes the kicks and copy b stays quiet, so both copies share every time point and
* the kick's shift of the tree end is read without the solver's own error. The mirror line
* (nline), the kicks and the list of vectors (VECTORS) are written per run.
.param per={1/freq}
.csparam per={1/freq}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam saved={tsave}

vdd vdd 0 {vdd}
vddt vddt 0 {vdd}

* PATH
.subckt npath ck_src fbin vdd vddt vss
rck ck_src ckin {100*kr}
vrun run_src vss {vdd}
xlbr run_src run vdd vss lbuf
von on_src vss {vdd}
ron on_src on {100*kr}
voff off_src vss 0
roff off_src off {100*kr}
vpass pass_src vss 0
xlbp pass_src pass vdd vss lbuf

* latch reset, moved to pm + T/2 by the control block
vrst rst_src vss pulse(0 {vdd} 0 10p 10p 30p {per})
rrst rst_src rst_in {100*kr}
Crst rst_in vss {0.15f*kc}
xlbs rst_in rst vdd vss lbuf
xrstl rst vdd vss gload
vl0 l0_src vss {(fine>0)?vdd:0}
rl0 l0_src l0 {100*kr}
vl1 l1_src vss {(fine>1)?vdd:0}
rl1 l1_src l1 {100*kr}
vl2 l2_src vss {(fine>2)?vdd:0}
rl2 l2_src l2 {100*kr}
vl3 l3_src vss {(fine>3)?vdd:0}
rl3 l3_src l3 {100*kr}
vl4 l4_src vss {(fine>4)?vdd:0}
rl4 l4_src l4 {100*kr}
vl5 l5_src vss {(fine>5)?vdd:0}
rl5 l5_src l5 {100*kr}
vl6 l6_src vss {(fine>6)?vdd:0}
rl6 l6_src l6 {100*kr}
vl7 l7_src vss {(fine>7)?vdd:0}
rl7 l7_src l7 {100*kr}
vl8 l8_src vss {(fine>8)?vdd:0}
rl8 l8_src l8 {100*kr}
vl9 l9_src vss {(fine>9)?vdd:0}
rl9 l9_src l9 {100*kr}
vl10 l10_src vss {(fine>10)?vdd:0}
rl10 l10_src l10 {100*kr}
vl11 l11_src vss {(fine>11)?vdd:0}
rl11 l11_src l11 {100*kr}
vl12 l12_src vss {(fine>12)?vdd:0}
rl12 l12_src l12 {100*kr}
vl13 l13_src vss {(fine>13)?vdd:0}
rl13 l13_src l13 {100*kr}
vl14 l14_src vss {(fine>14)?vdd:0}
rl14 l14_src l14 {100*kr}
vl15 l15_src vss {(fine>15)?vdd:0}
rl15 l15_src l15 {100*kr}

xrx ckin ckr vdd vss rx
xckl1 ckr vdd vss gload
xckl2 ckr vdd vss gload
xckl3 ckr vdd vss gload
xpg ckr run pass p0 pr vdd vss pgen
xsb p0 sck vdd vss sbuf
xsl sck vdd vss sload
xrl p0 on off mout vdd vss nline
xfs mout l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 pm vdd vss fstage
xpml1 pm vdd vss gload
xpml2 pm vdd vss gload
xpml3 pm vdd vss gload
xsr pm rst cko vdd vss srl
xtree cko fbin vddt vss tree
xrxf fbin ckfb vdd vss rx
xfbl1 ckfb vdd vss gload
xfbl2 ckfb vdd vss gload
xfbl3 ckfb vdd vss gload

* pr low outside a pass, with the replica's receiver and its loads
xrxr pr rep_ck vdd vss rx
xrepl1 rep_ck vdd vss gload
xrepl2 rep_ck vdd vss gload
xrepl3 rep_ck vdd vss gload
xrepl4 rep_ck vdd vss gload
.ends npath

* SOURCES
vcka cka 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})
vckb ckb 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})
xa cka fbina vdd vddt 0 npath
xb ckb fbinb vdd vddt 0 npath

.options method=trap klu
.tran 1p {tstop} {tsave} 1p uic
.control
set wr_vecnames

* RESET PLACEMENT
* As in the output path bench: a short run finds pm on the quiet copy, and the run proper has
* the reset pulse moved to pm + T/2.
let start = 2 * per
let stop = 4 * per
tran 2p $&stop 0 2p uic
meas tran place_pm when v(xb.pm)=$&half rise=1 td=$&start
meas tran place_pm_end when v(xb.pm)=$&half fall=1 td=$&place_pm
let back = place_pm - per
meas tran place_rst when v(xb.rst)=$&half rise=1 td=$&back
let moved = place_pm + per / 2 - place_rst
let moved = moved - per * floor(moved / per)
let width = place_pm_end - place_pm - 10p
alter @v.xa.vrst[pulse] = [ 0 $&supply $&moved 10p 10p $&width $&per ]
alter @v.xb.vrst[pulse] = [ 0 $&supply $&moved 10p 10p $&width $&per ]

run
meas tran pm_at when v(xb.pm)=$&half rise=1 td=$&saved
meas tran rst_at when v(xb.rst)=$&half rise=1 td=$&pm_at
let reset_error_ps = (rst_at - pm_at - per / 2) * 1e12
echo "reset_error_ps = $&reset_error_ps"
if abs(reset_error_ps) > 3e10 * per
  echo "Error: the latch reset is $&reset_error_ps ps from pm + T/2"
end
wrdata noise_path.dat VECTORS
rusage time
.endc
.end
