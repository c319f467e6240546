.subckt freg pm samp ldt rstn th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss

* INPUTS
Nppm pmb pm vdd vdd pmos_lvt l=20n nfin=2  $ standard clock input
Nnpm pmb pm vss vss nmos_lvt l=20n nfin=2  $ standard clock input
Npck pmd pmb vdd vdd pmos_lvt l=20n nfin=2  $ six flop gates and the preset delay
Nnck pmd pmb vss vss nmos_lvt l=20n nfin=2  $ six flop gates and the preset delay
Npld ldb ldt vdd vdd pmos_lvt l=20n nfin=2  $ standard input
Nnld ldb ldt vss vss nmos_lvt l=20n nfin=2  $ standard input
Npsa sampb samp vdd vdd pmos_lvt l=20n nfin=2  $ standard input
Nnsa sampb samp vss vss nmos_lvt l=20n nfin=2  $ standard input
Npsb sampd sampb vdd vdd pmos_lvt l=20n nfin=1  $ one gate
Nnsb sampd sampb vss vss nmos_lvt l=20n nfin=1  $ one gate
Nprs rst rstn vdd vdd pmos_lvt l=20n nfin=1  $ one clear gate pair
Nnrs rst rstn vss vss nmos_lvt l=20n nfin=1  $ one clear gate pair
Cpmb pmb vss {0.15f*kc}
Cpmd pmd vss {0.15f*kc}
Cldb ldb vss {0.15f*kc}
Csampb sampb vss {0.15f*kc}
Csampd sampd vss {0.15f*kc}
Crst rst vss {0.15f*kc}

* FOLLOWER FLOP
* The master is open while pm is high and the slave while pm is low, so fol takes ldt on the
* trailing edge of pm. Reset clears fol to match ldt, which reset clears in rtm, so the first
* toggle after reset gives the first load. It pulls mb low and sf high, and whichever latch
* is closed sets s through its own feedback: pm can sit high for the mirror line's settling
* time after power-up, although run is held off.
Nnm1 ldb pmd m vss nmos_lvt l=20n nfin=1  $ off the load path
Npm1 ldb pmb m vdd pmos_lvt l=20n nfin=1  $ off the load path
Npm2 mr m vdd vdd pmos_lvt l=20n nfin=2  $ two-high stack, off the load path
Npr mb rst mr vdd pmos_lvt l=20n nfin=2  $ two-high stack, off the load path
Nnm2 mb m vss vss nmos_lvt l=20n nfin=1  $ off the load path
Nnr mb rst vss vss nmos_lvt l=20n nfin=1  $ clear pull-down
Npm3 mf mb vdd vdd pmos_lvt l=20n nfin=1  $ off the load path
Nnm3 mf mb vss vss nmos_lvt l=20n nfin=1  $ off the load path
Nnm4 mf pmb m vss nmos_lvt l=20n nfin=1  $ off the load path
Npm4 mf pmd m vdd pmos_lvt l=20n nfin=1  $ off the load path
Nns1 m pmb s vss nmos_lvt l=20n nfin=2  $ on the load path
Nps1 m pmd s vdd pmos_lvt l=20n nfin=2  $ on the load path
Nps2 fol s vdd vdd pmos_lvt l=20n nfin=2  $ on the load path, five gates
Nns2 fol s vss vss nmos_lvt l=20n nfin=2  $ on the load path, five gates
Nps3 sf fol vdd vdd pmos_lvt l=20n nfin=1  $ feedback only
Npr3 sf rstn vdd vdd pmos_lvt l=20n nfin=1  $ feedback only, clear pull-up
Nns3 sf fol sr vss nmos_lvt l=20n nfin=2  $ two-high stack, feedback only
Nnr3 sr rstn vss vss nmos_lvt l=20n nfin=2  $ two-high stack, feedback only
Nns4 sf pmd s vss nmos_lvt l=20n nfin=1  $ feedback only
Nps4 sf pmb s vdd pmos_lvt l=20n nfin=1  $ feedback only
Cm m vss {0.15f*kc}
Cmb mb vss {0.15f*kc}
Cmr mr vss {0.15f*kc}
Cmf mf vss {0.15f*kc}
Cs s vss {0.15f*kc}
Cfol fol vss {0.15f*kc}
Csf sf vss {0.15f*kc}
Csr sr vss {0.15f*kc}

* LOAD PULSE
* wtb is low for seven to nine gate delays after every change of fol, so each toggle of ldt
* gives exactly one load. The pulse must outlast the write of a bit through its own two
* inverters, or the feedback restores the old value. Reset holds wtb high, so clearing fol
* loads nothing and the code is left as it was.
Npt1 t1 fol vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt1 t1 fol vss vss nmos_lvt l=20n nfin=1  $ delay element
Npt2 t2 t1 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt2 t2 t1 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npt3 t3 t2 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt3 t3 t2 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npt4 t4 t3 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt4 t4 t3 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npt5 t5 t4 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt5 t5 t4 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npt6 t6 t5 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt6 t6 t5 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npt7 t7 t6 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt7 t7 t6 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npt8 t8 t7 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nnt8 t8 t7 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npx1 xm fol vdd vdd pmos_lvt l=20n nfin=2  $ pull-up of wtb
Npx2 xm t7 vdd vdd pmos_lvt l=20n nfin=2  $ pull-up of wtb
Npx3 wtb s xm vdd pmos_lvt l=20n nfin=2  $ pull-up of wtb
Npx4 wtb t8 xm vdd pmos_lvt l=20n nfin=2  $ pull-up of wtb
Npx5 wtb sampb vdd vdd pmos_lvt l=20n nfin=2  $ pull-up of wtb
Npx6 wtb rstn vdd vdd pmos_lvt l=20n nfin=2  $ pull-up of wtb
Nnx1 xk fol xa vss nmos_lvt l=20n nfin=4  $ four-high stack into sixteen write gates
Nnx2 xa t7 vss vss nmos_lvt l=20n nfin=4  $ four-high stack into sixteen write gates
Nnx3 xk s xb vss nmos_lvt l=20n nfin=4  $ four-high stack into sixteen write gates
Nnx4 xb t8 vss vss nmos_lvt l=20n nfin=4  $ four-high stack into sixteen write gates
Nnx5 xr sampb xk vss nmos_lvt l=20n nfin=4  $ no th load while samp presets
Nnx6 wtb rstn xr vss nmos_lvt l=20n nfin=4  $ no th load while reset clears fol
Npwt wt wtb vdd vdd pmos_lvt l=20n nfin=4  $ sixteen write gates
Nnwt wt wtb vss vss nmos_lvt l=20n nfin=4  $ sixteen write gates
Ct1 t1 vss {0.15f*kc}
Ct2 t2 vss {0.15f*kc}
Ct3 t3 vss {0.15f*kc}
Ct4 t4 vss {0.15f*kc}
Ct5 t5 vss {0.15f*kc}
Ct6 t6 vss {0.15f*kc}
Ct7 t7 vss {0.15f*kc}
Ct8 t8 vss {0.15f*kc}
Cxm xm vss {0.15f*kc}
Cxk xk vss {0.15f*kc}
Cxr xr vss {0.15f*kc}
Cxa xa vss {0.15f*kc}
Cxb xb vss {0.15f*kc}
Cwtb wtb vss {0.15f*kc}
Cwt wt vss {0.15f*kc}

* PRESET PULSE
* ws is high for five gate delays, starting three after the trailing edge of pm, while samp
* is high.
Npe1 e1 pmd vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nne1 e1 pmd vss vss nmos_lvt l=20n nfin=1  $ delay element
Npe2 e2 e1 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nne2 e2 e1 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npe3 e3 e2 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nne3 e3 e2 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npe4 e4 e3 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nne4 e4 e3 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npe5 e5 e4 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nne5 e5 e4 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npe6 e6 e5 vdd vdd pmos_lvt l=20n nfin=1  $ delay element
Nne6 e6 e5 vss vss nmos_lvt l=20n nfin=1  $ delay element
Npp1 wsb e1 vdd vdd pmos_lvt l=20n nfin=2  $ pull-up of wsb
Npp2 wsb e6 vdd vdd pmos_lvt l=20n nfin=2  $ pull-up of wsb
Npp3 wsb sampd vdd vdd pmos_lvt l=20n nfin=2  $ pull-up of wsb
Nnp1 wsb e1 wa vss nmos_lvt l=20n nfin=3  $ three-high stack
Nnp2 wa e6 wb vss nmos_lvt l=20n nfin=3  $ three-high stack
Nnp3 wb sampd vss vss nmos_lvt l=20n nfin=3  $ three-high stack
Npws ws wsb vdd vdd pmos_lvt l=20n nfin=4  $ sixteen preset gates
Nnws ws wsb vss vss nmos_lvt l=20n nfin=4  $ sixteen preset gates
Ce1 e1 vss {0.15f*kc}
Ce2 e2 vss {0.15f*kc}
Ce3 e3 vss {0.15f*kc}
Ce4 e4 vss {0.15f*kc}
Ce5 e5 vss {0.15f*kc}
Ce6 e6 vss {0.15f*kc}
Cwsb wsb vss {0.15f*kc}
Cwa wa vss {0.15f*kc}
Cwb wb vss {0.15f*kc}
Cws ws vss {0.15f*kc}

* CODE BITS
* A preset gives l0 to l7 on and l8 to l15 off, the centre code 8.
xb0 th0 wt wtb ws l0 vdd vss freg_one
xb1 th1 wt wtb ws l1 vdd vss freg_one
xb2 th2 wt wtb ws l2 vdd vss freg_one
xb3 th3 wt wtb ws l3 vdd vss freg_one
xb4 th4 wt wtb ws l4 vdd vss freg_one
xb5 th5 wt wtb ws l5 vdd vss freg_one
xb6 th6 wt wtb ws l6 vdd vss freg_one
xb7 th7 wt wtb ws l7 vdd vss freg_one
xb8 th8 wt wtb ws l8 vdd vss freg_zero
xb9 th9 wt wtb ws l9 vdd vss freg_zero
xb10 th10 wt wtb ws l10 vdd vss freg_zero
xb11 th11 wt wtb ws l11 vdd vss freg_zero
xb12 th12 wt wtb ws l12 vdd vss freg_zero
xb13 th13 wt wtb ws l13 vdd vss freg_zero
xb14 th14 wt wtb ws l14 vdd vss freg_zero
xb15 th15 wt wtb ws l15 vdd vss freg_zero
.ends

* BIT
* qs is written from th while wt is high, with the feedback from l open. l is the stored value,
* driven back into qs through the feedback gate. th is a transmission-gate input and loads its
* driver less than a standard input.
.subckt freg_one th wt wtb ws l vdd vss
Nnw th wt qs vss nmos_lvt l=20n nfin=1  $ write gate, no fight
Npw th wtb qs vdd pmos_lvt l=20n nfin=1  $ write gate, no fight
Npa qsb qs vdd vdd pmos_lvt l=20n nfin=1  $ one gate and the preset
Nna qsb qs vss vss nmos_lvt l=20n nfin=1  $ one gate and the preset
Npl l qsb vdd vdd pmos_lvt l=20n nfin=1  $ one fine-stage load
Nnl l qsb vss vss nmos_lvt l=20n nfin=1  $ one fine-stage load
Nnf l wtb qs vss nmos_lvt l=20n nfin=1  $ feedback gate
Npf l wt qs vdd pmos_lvt l=20n nfin=1  $ feedback gate
Nset qsb ws vss vss nmos_lvt l=20n nfin=2  $ overrides the pmos on qsb
Cqs qs vss {0.15f*kc}
Cqsb qsb vss {0.15f*kc}
Cl l vss {0.15f*kc}
.ends

.subckt freg_zero th wt wtb ws l vdd vss
Nnw th wt qs vss nmos_lvt l=20n nfin=1  $ write gate, no fight
Npw th wtb qs vdd pmos_lvt l=20n nfin=1  $ write gate, no fight
Npa qsb qs vdd vdd pmos_lvt l=20n nfin=1  $ one gate and the preset
Nna qsb qs vss vss nmos_lvt l=20n nfin=1  $ one gate and the preset
Npl l qsb vdd vdd pmos_lvt l=20n nfin=1  $ one fine-stage load
Nnl l qsb vss vss nmos_lvt l=20n nfin=1  $ one fine-stage load
Nnf l wtb qs vss nmos_lvt l=20n nfin=1  $ feedback gate
Npf l wt qs vdd pmos_lvt l=20n nfin=1  $ feedback gate
Nset qs ws vss vss nmos_lvt l=20n nfin=2  $ overrides the feedback pmos
Cqs qs vss {0.15f*kc}
Cqsb qsb vss {0.15f*kc}
Cl l vss {0.15f*kc}
.ends
