.subckt edet t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ sck ckr samp ldt cld cs0 cs1 cs2 cs3 cs4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ c0 c1 c2 c3 c4 ovf vdd vss

* CLOCK
Npck ckb0 ckr vdd vdd pmos_lvt l=20n nfin=2      $ standard clock input
Nnck ckb0 ckr vss vss nmos_lvt l=20n nfin=2      $ standard clock input
Cckb0 ckb0 vss {0.15f*kc}
Npc1 ck1 ckb0 vdd vdd pmos_lvt l=20n nfin=8      $ 32 sampler gates, two flops and ckb1
Nnc1 ck1 ckb0 vss vss nmos_lvt l=20n nfin=8      $ 32 sampler gates, two flops and ckb1
Cck1 ck1 vss {0.15f*kc}
Npc2 ckb1 ck1 vdd vdd pmos_lvt l=20n nfin=6      $ two flops, the clock gate and the pulse gate
Nnc2 ckb1 ck1 vss vss nmos_lvt l=20n nfin=6      $ two flops, the clock gate and the pulse gate
Cckb1 ckb1 vss {0.15f*kc}

* PRECHARGE PULSE
* pre is low for seven stage delays from the third stage after ckr falls. It starts after the
* c register has closed and ends long before the next rising edge, so it never meets sck.
Npd4 d4 ckb1 vdd vdd pmos_lvt l=20n nfin=1       $ delay stage
Nnd4 d4 ckb1 vss vss nmos_lvt l=20n nfin=1       $ delay stage
Cd4 d4 vss {0.15f*kc}
Npd5 d5 d4 vdd vdd pmos_lvt l=20n nfin=1         $ delay stage
Nnd5 d5 d4 vss vss nmos_lvt l=20n nfin=1         $ delay stage
Cd5 d5 vss {0.15f*kc}
Npd6 d6 d5 vdd vdd pmos_lvt l=20n nfin=1         $ delay stage
Nnd6 d6 d5 vss vss nmos_lvt l=20n nfin=1         $ delay stage
Cd6 d6 vss {0.15f*kc}
Npd7 d7 d6 vdd vdd pmos_lvt l=20n nfin=1         $ delay stage
Nnd7 d7 d6 vss vss nmos_lvt l=20n nfin=1         $ delay stage
Cd7 d7 vss {0.15f*kc}
Npd8 d8 d7 vdd vdd pmos_lvt l=20n nfin=1         $ delay stage
Nnd8 d8 d7 vss vss nmos_lvt l=20n nfin=1         $ delay stage
Cd8 d8 vss {0.15f*kc}
Npd9 d9 d8 vdd vdd pmos_lvt l=20n nfin=1         $ delay stage
Nnd9 d9 d8 vss vss nmos_lvt l=20n nfin=1         $ delay stage
Cd9 d9 vss {0.15f*kc}
Npd10 d10 d9 vdd vdd pmos_lvt l=20n nfin=2       $ delay stage, drives the pulse gate
Nnd10 d10 d9 vss vss nmos_lvt l=20n nfin=2       $ delay stage, drives the pulse gate
Cd10 d10 vss {0.15f*kc}
Nppa pre ckb1 vdd vdd pmos_lvt l=20n nfin=6      $ 68 precharge gates
Nppb pre d10 vdd vdd pmos_lvt l=20n nfin=6       $ 68 precharge gates
Nnpa pre ckb1 pres vss nmos_lvt l=20n nfin=12    $ 68 precharge gates through a two-high stack
Nnpb pres d10 vss vss nmos_lvt l=20n nfin=12     $ 68 precharge gates through a two-high stack
Cpre pre vss {0.15f*kc}
Cpres pres vss {0.15f*kc}

* SAMPLERS
* Each sampler is a clocked sense amplifier. x follows the tap while ckr is low and can only
* fall while ckr is high. pre charges y, r and the group footer node high. Once sck turns the
* footer on, the input side (through x) and a weaker reference side pull y and r down together
* until the cross-coupled pair drives one of them low, so a tap still low gives y low and a tap
* already high gives r low. A tap that rises during the decision cuts the input side off, and
* Nk then completes a fall of y that has already turned yb over. Once decided, the pair keeps
* x from moving y, which lets eight samplers share one footer. Note that the decision delay
* still grows with the number of samplers in the group that draw current through their input
* side, from about 8 ps to 12 ps at ss, so a front just past a group boundary is decided later.
xs0 t0 ck1 pre f0 y0 yb0 vdd vss edet_samp
xs1 t1 ck1 pre f0 y1 yb1 vdd vss edet_samp
xs2 t2 ck1 pre f0 y2 yb2 vdd vss edet_samp
xs3 t3 ck1 pre f0 y3 yb3 vdd vss edet_samp
xs4 t4 ck1 pre f0 y4 yb4 vdd vss edet_samp
xs5 t5 ck1 pre f0 y5 yb5 vdd vss edet_samp
xs6 t6 ck1 pre f0 y6 yb6 vdd vss edet_samp
xs7 t7 ck1 pre f0 y7 yb7 vdd vss edet_samp
xs8 t8 ck1 pre f1 y8 yb8 vdd vss edet_samp
xs9 t9 ck1 pre f1 y9 yb9 vdd vss edet_samp
xs10 t10 ck1 pre f1 y10 yb10 vdd vss edet_samp
xs11 t11 ck1 pre f1 y11 yb11 vdd vss edet_samp
xs12 t12 ck1 pre f1 y12 yb12 vdd vss edet_samp
xs13 t13 ck1 pre f1 y13 yb13 vdd vss edet_samp
xs14 t14 ck1 pre f1 y14 yb14 vdd vss edet_samp
xs15 t15 ck1 pre f1 y15 yb15 vdd vss edet_samp
xs16 t16 ck1 pre f2 y16 yb16 vdd vss edet_samp
xs17 t17 ck1 pre f2 y17 yb17 vdd vss edet_samp
xs18 t18 ck1 pre f2 y18 yb18 vdd vss edet_samp
xs19 t19 ck1 pre f2 y19 yb19 vdd vss edet_samp
xs20 t20 ck1 pre f2 y20 yb20 vdd vss edet_samp
xs21 t21 ck1 pre f2 y21 yb21 vdd vss edet_samp
xs22 t22 ck1 pre f2 y22 yb22 vdd vss edet_samp
xs23 t23 ck1 pre f2 y23 yb23 vdd vss edet_samp
xs24 t24 ck1 pre f3 y24 yb24 vdd vss edet_samp
xs25 t25 ck1 pre f3 y25 yb25 vdd vss edet_samp
xs26 t26 ck1 pre f3 y26 yb26 vdd vss edet_samp
xs27 t27 ck1 pre f3 y27 yb27 vdd vss edet_samp
xs28 t28 ck1 pre f3 y28 yb28 vdd vss edet_samp
xs29 t29 ck1 pre f3 y29 yb29 vdd vss edet_samp
xs30 t30 ck1 pre f3 y30 yb30 vdd vss edet_samp
xs31 t31 ck1 pre f3 y31 yb31 vdd vss edet_samp

* GROUP FOOTERS
Nf0 f0 sck vss vss nmos_lvt l=20n nfin=12        $ discharges eight samplers; sck load is copied in sload
Nf1 f1 sck vss vss nmos_lvt l=20n nfin=12        $ discharges eight samplers; sck load is copied in sload
Nf2 f2 sck vss vss nmos_lvt l=20n nfin=12        $ discharges eight samplers; sck load is copied in sload
Nf3 f3 sck vss vss nmos_lvt l=20n nfin=12        $ discharges eight samplers; sck load is copied in sload
Npf0 f0 pre vdd vdd pmos_lvt l=20n nfin=4        $ precharge, so y and r start at the supply
Npf1 f1 pre vdd vdd pmos_lvt l=20n nfin=4        $ precharge, so y and r start at the supply
Npf2 f2 pre vdd vdd pmos_lvt l=20n nfin=4        $ precharge, so y and r start at the supply
Npf3 f3 pre vdd vdd pmos_lvt l=20n nfin=4        $ precharge, so y and r start at the supply
Cf0 f0 vss {0.15f*kc}
Cf1 f1 vss {0.15f*kc}
Cf2 f2 vss {0.15f*kc}
Cf3 f3 vss {0.15f*kc}

* FRONTS
* ebj is low when tap j was seen high and tap j+1 low. There is no front at tap 31.
xe0 yb1 y0 eb0 vdd vss edet_nand2
xe1 yb2 y1 eb1 vdd vss edet_nand2
xe2 yb3 y2 eb2 vdd vss edet_nand2
xe3 yb4 y3 eb3 vdd vss edet_nand2
xe4 yb5 y4 eb4 vdd vss edet_nand2
xe5 yb6 y5 eb5 vdd vss edet_nand2
xe6 yb7 y6 eb6 vdd vss edet_nand2
xe7 yb8 y7 eb7 vdd vss edet_nand2
xe8 yb9 y8 eb8 vdd vss edet_nand2
xe9 yb10 y9 eb9 vdd vss edet_nand2
xe10 yb11 y10 eb10 vdd vss edet_nand2
xe11 yb12 y11 eb11 vdd vss edet_nand2
xe12 yb13 y12 eb12 vdd vss edet_nand2
xe13 yb14 y13 eb13 vdd vss edet_nand2
xe14 yb15 y14 eb14 vdd vss edet_nand2
xe15 yb16 y15 eb15 vdd vss edet_nand2
xe16 yb17 y16 eb16 vdd vss edet_nand2
xe17 yb18 y17 eb17 vdd vss edet_nand2
xe18 yb19 y18 eb18 vdd vss edet_nand2
xe19 yb20 y19 eb19 vdd vss edet_nand2
xe20 yb21 y20 eb20 vdd vss edet_nand2
xe21 yb22 y21 eb21 vdd vss edet_nand2
xe22 yb23 y22 eb22 vdd vss edet_nand2
xe23 yb24 y23 eb23 vdd vss edet_nand2
xe24 yb25 y24 eb24 vdd vss edet_nand2
xe25 yb26 y25 eb25 vdd vss edet_nand2
xe26 yb27 y26 eb26 vdd vss edet_nand2
xe27 yb28 y27 eb27 vdd vss edet_nand2
xe28 yb29 y28 eb28 vdd vss edet_nand2
xe29 yb30 y29 eb29 vdd vss edet_nand2
xe30 yb31 y30 eb30 vdd vss edet_nand2

* GROUPS
* Groups of eight taps. gNb0..gNb2 are the low code bits of a front in group N and gNe is
* high when group N holds no front. Pulses in the line are at least nine taps apart, so a
* group never holds two fronts.
xg0b0 eb1 eb3 eb5 eb7 g0b0 vdd vss edet_nand4
xg0b1 eb2 eb3 eb6 eb7 g0b1 vdd vss edet_nand4
xg0b2 eb4 eb5 eb6 eb7 g0b2 vdd vss edet_nand4
xg0lo eb0 eb1 eb2 eb3 g0lo vdd vss edet_nand4
xg0e g0lo g0b2 g0e vdd vss edet_nor2
xg1b0 eb9 eb11 eb13 eb15 g1b0 vdd vss edet_nand4
xg1b1 eb10 eb11 eb14 eb15 g1b1 vdd vss edet_nand4
xg1b2 eb12 eb13 eb14 eb15 g1b2 vdd vss edet_nand4
xg1lo eb8 eb9 eb10 eb11 g1lo vdd vss edet_nand4
xg1e g1lo g1b2 g1e vdd vss edet_nor2
xg2b0 eb17 eb19 eb21 eb23 g2b0 vdd vss edet_nand4
xg2b1 eb18 eb19 eb22 eb23 g2b1 vdd vss edet_nand4
xg2b2 eb20 eb21 eb22 eb23 g2b2 vdd vss edet_nand4
xg2lo eb16 eb17 eb18 eb19 g2lo vdd vss edet_nand4
xg2e g2lo g2b2 g2e vdd vss edet_nor2
xg3b0 eb25 eb27 eb29 g3b0 vdd vss edet_nand3
xg3b1 eb26 eb27 eb30 g3b1 vdd vss edet_nand3
xg3b2 eb28 eb29 eb30 g3b2 vdd vss edet_nand3
xg3lo eb24 eb25 eb26 eb27 g3lo vdd vss edet_nand4
xg3e g3lo g3b2 g3e vdd vss edet_nor2

* PRIORITY
* The group nearest the input wins: c = gN for the first N whose gNe is low.
xp0 g0b0 g0e g1b0 g1e g2b0 g2e g3b0 encb0 vdd vss edet_prio
xp1 g0b1 g0e g1b1 g1e g2b1 g2e g3b1 encb1 vdd vss edet_prio
xp2 g0b2 g0e g1b2 g1e g2b2 g2e g3b2 encb2 vdd vss edet_prio
xp3 g0e g1lo g1b2 g2e g3lo g3b2 encb3 vdd vss edet_prio3
xp4 g0e g1e encb4 vdd vss edet_nand2d
xpv g0e g1e g2e g3e valid vdd vss edet_nand4

* CONTROL INPUTS
Npsi sampb samp vdd vdd pmos_lvt l=20n nfin=2    $ standard input
Nnsi sampb samp vss vss nmos_lvt l=20n nfin=2    $ standard input
Csampb sampb vss {0.15f*kc}
Nps sampi sampb vdd vdd pmos_lvt l=20n nfin=2    $ twelve select switches and the load gate
Nns sampi sampb vss vss nmos_lvt l=20n nfin=2    $ twelve select switches and the load gate
Csampi sampi vss {0.15f*kc}
Npli ldtb ldt vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nnli ldtb ldt vss vss nmos_lvt l=20n nfin=2      $ standard input
Cldtb ldtb vss {0.15f*kc}
Npl ldti ldtb vdd vdd pmos_lvt l=20n nfin=1      $ one compare switch
Nnl ldti ldtb vss vss nmos_lvt l=20n nfin=1      $ one compare switch
Cldti ldti vss {0.15f*kc}
Npci cldb cld vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nnci cldb cld vss vss nmos_lvt l=20n nfin=2      $ standard input
Ccldb cldb vss {0.15f*kc}
Npc cldi cldb vdd vdd pmos_lvt l=20n nfin=1      $ one gate input
Nnc cldi cldb vss vss nmos_lvt l=20n nfin=1      $ one gate input
Ccldi cldi vss {0.15f*kc}
Npi0 csb0 cs0 vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nni0 csb0 cs0 vss vss nmos_lvt l=20n nfin=2      $ standard input
Ccsb0 csb0 vss {0.15f*kc}
Npi1 csb1 cs1 vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nni1 csb1 cs1 vss vss nmos_lvt l=20n nfin=2      $ standard input
Ccsb1 csb1 vss {0.15f*kc}
Npi2 csb2 cs2 vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nni2 csb2 cs2 vss vss nmos_lvt l=20n nfin=2      $ standard input
Ccsb2 csb2 vss {0.15f*kc}
Npi3 csb3 cs3 vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nni3 csb3 cs3 vss vss nmos_lvt l=20n nfin=2      $ standard input
Ccsb3 csb3 vss {0.15f*kc}
Npi4 csb4 cs4 vdd vdd pmos_lvt l=20n nfin=2      $ standard input
Nni4 csb4 cs4 vss vss nmos_lvt l=20n nfin=2      $ standard input
Ccsb4 csb4 vss {0.15f*kc}

* LOAD CONDITION
* load = samp & valid | !samp & cld & (ldt != fol), not latched. gck falls after ckr falls, or
* when valid rises if the encoder is later than that, and rises again when the precharge
* clears valid or the follower takes the toggle. load rises at most once a cycle, so gck
* never pulses twice.
Nnx1 x folb ldti vss nmos_lvt l=20n nfin=1       $ compare switch
Npx1 x fol ldti vdd pmos_lvt l=20n nfin=1        $ compare switch
Nnx2 x fol ldtb vss nmos_lvt l=20n nfin=1        $ compare switch
Npx2 x folb ldtb vdd pmos_lvt l=20n nfin=1       $ compare switch
Cx x vss {0.15f*kc}
Nna1 nload valid la1 vss nmos_lvt l=20n nfin=2   $ fast fall on a front
Nna2 la1 sampi vss vss nmos_lvt l=20n nfin=2     $ fast fall on a front
Nna3 nload x la2 vss nmos_lvt l=20n nfin=1       $ ldt loads are not timing critical
Nna4 la2 cldi la3 vss nmos_lvt l=20n nfin=1      $ ldt loads are not timing critical
Nna5 la3 sampb vss vss nmos_lvt l=20n nfin=1     $ ldt loads are not timing critical
Npa1 la4 valid vdd vdd pmos_lvt l=20n nfin=1     $ rises only after the capture
Npa2 la4 sampi vdd vdd pmos_lvt l=20n nfin=1     $ rises only after the capture
Npa3 nload x la4 vdd pmos_lvt l=20n nfin=1       $ rises only after the capture
Npa4 nload cldi la4 vdd pmos_lvt l=20n nfin=1    $ rises only after the capture
Npa5 nload sampb la4 vdd pmos_lvt l=20n nfin=1   $ rises only after the capture
Cnload nload vss {0.15f*kc}
Cla1 la1 vss {0.15f*kc}
Cla2 la2 vss {0.15f*kc}
Cla3 la3 vss {0.15f*kc}
Cla4 la4 vss {0.15f*kc}
Npli2 load nload vdd vdd pmos_lvt l=20n nfin=2   $ one clock gate input
Nnli2 load nload vss vss nmos_lvt l=20n nfin=2   $ one clock gate input
Cload load vss {0.15f*kc}
Npg1 gck ckb0 vdd vdd pmos_lvt l=20n nfin=4      $ five flop clocks and gckb
Npg2 gck ckb1 vdd vdd pmos_lvt l=20n nfin=4      $ five flop clocks and gckb
Npg3 gck load vdd vdd pmos_lvt l=20n nfin=4      $ five flop clocks and gckb
Nng1 gck ckb0 gs1 vss nmos_lvt l=20n nfin=8      $ five flop clocks and gckb through a three-high stack
Nng2 gs1 ckb1 gs2 vss nmos_lvt l=20n nfin=8      $ five flop clocks and gckb through a three-high stack
Nng3 gs2 load vss vss nmos_lvt l=20n nfin=8      $ five flop clocks and gckb through a three-high stack
Cgck gck vss {0.15f*kc}
Cgs1 gs1 vss {0.15f*kc}
Cgs2 gs2 vss {0.15f*kc}
Npgb gckb gck vdd vdd pmos_lvt l=20n nfin=6      $ five flop clocks
Nngb gckb gck vss vss nmos_lvt l=20n nfin=6      $ five flop clocks
Cgckb gckb vss {0.15f*kc}

* C REGISTER
* The flop stores the complement of its d, so d carries the complement of the code.
Nsen0 dc0 sampi encb0 vss nmos_lvt l=20n nfin=1    $ select switch
Nsep0 dc0 sampb encb0 vdd pmos_lvt l=20n nfin=1    $ select switch
Nscn0 dc0 sampb csb0 vss nmos_lvt l=20n nfin=1     $ select switch
Nscp0 dc0 sampi csb0 vdd pmos_lvt l=20n nfin=1     $ select switch
Cdc0 dc0 vss {0.15f*kc}
xc0 dc0 gck gckb c0 cb0 vdd vss edet_flop
Nsen1 dc1 sampi encb1 vss nmos_lvt l=20n nfin=1    $ select switch
Nsep1 dc1 sampb encb1 vdd pmos_lvt l=20n nfin=1    $ select switch
Nscn1 dc1 sampb csb1 vss nmos_lvt l=20n nfin=1     $ select switch
Nscp1 dc1 sampi csb1 vdd pmos_lvt l=20n nfin=1     $ select switch
Cdc1 dc1 vss {0.15f*kc}
xc1 dc1 gck gckb c1 cb1 vdd vss edet_flop
Nsen2 dc2 sampi encb2 vss nmos_lvt l=20n nfin=1    $ select switch
Nsep2 dc2 sampb encb2 vdd pmos_lvt l=20n nfin=1    $ select switch
Nscn2 dc2 sampb csb2 vss nmos_lvt l=20n nfin=1     $ select switch
Nscp2 dc2 sampi csb2 vdd pmos_lvt l=20n nfin=1     $ select switch
Cdc2 dc2 vss {0.15f*kc}
xc2 dc2 gck gckb c2 cb2 vdd vss edet_flop
Nsen3 dc3 sampi encb3 vss nmos_lvt l=20n nfin=1    $ select switch
Nsep3 dc3 sampb encb3 vdd pmos_lvt l=20n nfin=1    $ select switch
Nscn3 dc3 sampb csb3 vss nmos_lvt l=20n nfin=1     $ select switch
Nscp3 dc3 sampi csb3 vdd pmos_lvt l=20n nfin=1     $ select switch
Cdc3 dc3 vss {0.15f*kc}
xc3 dc3 gck gckb c3 cb3 vdd vss edet_flop
Nsen4 dc4 sampi encb4 vss nmos_lvt l=20n nfin=1    $ select switch
Nsep4 dc4 sampb encb4 vdd pmos_lvt l=20n nfin=1    $ select switch
Nscn4 dc4 sampb csb4 vss nmos_lvt l=20n nfin=1     $ select switch
Nscp4 dc4 sampi csb4 vdd pmos_lvt l=20n nfin=1     $ select switch
Cdc4 dc4 vss {0.15f*kc}
xc4 dc4 gck gckb c4 cb4 vdd vss edet_flop

* OVERFLOW AND FOLLOWER
* ovf takes !valid on every falling edge with samp high and holds otherwise.
Nmo dov sampi valid vss nmos_lvt l=20n nfin=1    $ select switch
Npo dov sampb valid vdd pmos_lvt l=20n nfin=1    $ select switch
Nmh dov sampb ovfb vss nmos_lvt l=20n nfin=1     $ select switch, holds ovf
Nph dov sampi ovfb vdd pmos_lvt l=20n nfin=1     $ select switch, holds ovf
Cdov dov vss {0.15f*kc}
xovf dov ck1 ckb1 ovf ovfb vdd vss edet_flop
xfol ldtb ck1 ckb1 fol folb vdd vss edet_flop

* DECODER
* en j = a i & b k with j = 4k + i. The switch passes a i while b k is selected.
xa0 cb1 cb0 ab0 vdd vss edet_nand2d
xa1 cb1 c0 ab1 vdd vss edet_nand2d
xa2 c1 cb0 ab2 vdd vss edet_nand2d
xa3 c1 c0 ab3 vdd vss edet_nand2d
Npai0 a0 ab0 vdd vdd pmos_lvt l=20n nfin=3        $ eight switches and the selected en
Nnai0 a0 ab0 vss vss nmos_lvt l=20n nfin=2        $ eight switches
Ca0 a0 vss {0.15f*kc}
Npai1 a1 ab1 vdd vdd pmos_lvt l=20n nfin=3        $ eight switches and the selected en
Nnai1 a1 ab1 vss vss nmos_lvt l=20n nfin=2        $ eight switches
Ca1 a1 vss {0.15f*kc}
Npai2 a2 ab2 vdd vdd pmos_lvt l=20n nfin=3        $ eight switches and the selected en
Nnai2 a2 ab2 vss vss nmos_lvt l=20n nfin=2        $ eight switches
Ca2 a2 vss {0.15f*kc}
Npai3 a3 ab3 vdd vdd pmos_lvt l=20n nfin=3        $ eight switches and the selected en
Nnai3 a3 ab3 vss vss nmos_lvt l=20n nfin=2        $ eight switches
Ca3 a3 vss {0.15f*kc}
xb0 cb4 cb3 cb2 bb0 vdd vss edet_nand3d
xb1 cb4 cb3 c2 bb1 vdd vss edet_nand3d
xb2 cb4 c3 cb2 bb2 vdd vss edet_nand3d
xb3 cb4 c3 c2 bb3 vdd vss edet_nand3d
xb4 c4 cb3 cb2 bb4 vdd vss edet_nand3d
xb5 c4 cb3 c2 bb5 vdd vss edet_nand3d
xb6 c4 c3 cb2 bb6 vdd vss edet_nand3d
xb7 c4 c3 c2 bb7 vdd vss edet_nand3d
xen0 a0 ab0 bb0 en0 vdd vss edet_en
xen1 a1 ab1 bb0 en1 vdd vss edet_en
xen2 a2 ab2 bb0 en2 vdd vss edet_en
xen3 a3 ab3 bb0 en3 vdd vss edet_en
xen4 a0 ab0 bb1 en4 vdd vss edet_en
xen5 a1 ab1 bb1 en5 vdd vss edet_en
xen6 a2 ab2 bb1 en6 vdd vss edet_en
xen7 a3 ab3 bb1 en7 vdd vss edet_en
xen8 a0 ab0 bb2 en8 vdd vss edet_en
xen9 a1 ab1 bb2 en9 vdd vss edet_en
xen10 a2 ab2 bb2 en10 vdd vss edet_en
xen11 a3 ab3 bb2 en11 vdd vss edet_en
xen12 a0 ab0 bb3 en12 vdd vss edet_en
xen13 a1 ab1 bb3 en13 vdd vss edet_en
xen14 a2 ab2 bb3 en14 vdd vss edet_en
xen15 a3 ab3 bb3 en15 vdd vss edet_en
xen16 a0 ab0 bb4 en16 vdd vss edet_en
xen17 a1 ab1 bb4 en17 vdd vss edet_en
xen18 a2 ab2 bb4 en18 vdd vss edet_en
xen19 a3 ab3 bb4 en19 vdd vss edet_en
xen20 a0 ab0 bb5 en20 vdd vss edet_en
xen21 a1 ab1 bb5 en21 vdd vss edet_en
xen22 a2 ab2 bb5 en22 vdd vss edet_en
xen23 a3 ab3 bb5 en23 vdd vss edet_en
xen24 a0 ab0 bb6 en24 vdd vss edet_en
xen25 a1 ab1 bb6 en25 vdd vss edet_en
xen26 a2 ab2 bb6 en26 vdd vss edet_en
xen27 a3 ab3 bb6 en27 vdd vss edet_en
xen28 a0 ab0 bb7 en28 vdd vss edet_en
xen29 a1 ab1 bb7 en29 vdd vss edet_en
xen30 a2 ab2 bb7 en30 vdd vss edet_en
xen31 a3 ab3 bb7 en31 vdd vss edet_en
.ends edet

.subckt edet_samp t ck pre f y yb vdd vss
Np1 n1 t vdd vdd pmos_lvt l=20n nfin=1           $ data input, copied by tapload
Np2 x ck n1 vdd pmos_lvt l=20n nfin=1            $ x follows the tap only while ckr is low
Nn1 x t vss vss nmos_lvt l=20n nfin=1            $ data input, copied by tapload
Ni1 a x f vss nmos_lvt l=20n nfin=3              $ input, about twice the reference through the pair
Ni2 b vdd f vss nmos_lvt l=20n nfin=1            $ reference, pulls r down when x is low
Nl1 y r a vss nmos_lvt l=20n nfin=2              $ regenerative pair
Nl2 r y b vss nmos_lvt l=20n nfin=2              $ regenerative pair
Nl3 y r vdd vdd pmos_lvt l=20n nfin=1            $ regenerative pair, holds a high y
Nl4 r y vdd vdd pmos_lvt l=20n nfin=1            $ regenerative pair, holds a high r
Nk y yb f vss nmos_lvt l=20n nfin=1              $ finishes a fall of y that x cut off
Np3 y pre vdd vdd pmos_lvt l=20n nfin=2          $ precharge
Np4 r pre vdd vdd pmos_lvt l=20n nfin=2          $ precharge
Np5 yb y vdd vdd pmos_lvt l=20n nfin=2           $ one front gate and the finishing device
Nn5 yb y vss vss nmos_lvt l=20n nfin=1           $ falls only in the precharge
Np6 rd r vdd vdd pmos_lvt l=20n nfin=3           $ dummy, gives r the gate load of y
Nn6 rd r vss vss nmos_lvt l=20n nfin=3           $ dummy, gives r the gate load of y
Cn1 n1 vss {0.15f*kc}
Cx x vss {0.15f*kc}
Ca a vss {0.15f*kc}
Cb b vss {0.15f*kc}
Cy y vss {0.15f*kc}
Cr r vss {0.15f*kc}
Cyb yb vss {0.15f*kc}
Crd rd vss {0.15f*kc}
.ends edet_samp

.subckt edet_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1            $ rises only in the precharge
Npb y b vdd vdd pmos_lvt l=20n nfin=1            $ rises only in the precharge
Nna y a s vss nmos_lvt l=20n nfin=4              $ fast fall on a front, up to three loads
Nnb s b vss vss nmos_lvt l=20n nfin=2            $ fast fall on a front, up to three loads
Cy y vss {0.15f*kc}
Cs s vss {0.15f*kc}
.ends edet_nand2

.subckt edet_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=3            $ fast rise on a front
Npb y b vdd vdd pmos_lvt l=20n nfin=3            $ fast rise on a front
Npc y c vdd vdd pmos_lvt l=20n nfin=3            $ fast rise on a front
Nna y a s1 vss nmos_lvt l=20n nfin=2             $ three-high stack
Nnb s1 b s2 vss nmos_lvt l=20n nfin=2            $ three-high stack
Nnc s2 c vss vss nmos_lvt l=20n nfin=2           $ three-high stack
Cy y vss {0.15f*kc}
Cs1 s1 vss {0.15f*kc}
Cs2 s2 vss {0.15f*kc}
.ends edet_nand3

.subckt edet_nand4 a b c d y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=3            $ fast rise on a front
Npb y b vdd vdd pmos_lvt l=20n nfin=3            $ fast rise on a front
Npc y c vdd vdd pmos_lvt l=20n nfin=3            $ fast rise on a front
Npd y d vdd vdd pmos_lvt l=20n nfin=3            $ fast rise on a front
Nna y a s1 vss nmos_lvt l=20n nfin=2             $ four-high stack
Nnb s1 b s2 vss nmos_lvt l=20n nfin=2            $ four-high stack
Nnc s2 c s3 vss nmos_lvt l=20n nfin=2            $ four-high stack
Nnd s3 d vss vss nmos_lvt l=20n nfin=2           $ four-high stack
Cy y vss {0.15f*kc}
Cs1 s1 vss {0.15f*kc}
Cs2 s2 vss {0.15f*kc}
Cs3 s3 vss {0.15f*kc}
.ends edet_nand4

.subckt edet_nor2 a b y vdd vss
Npa s a vdd vdd pmos_lvt l=20n nfin=6            $ two-high stack, eight gate inputs
Npb y b s vdd pmos_lvt l=20n nfin=6              $ two-high stack, eight gate inputs
Nna y a vss vss nmos_lvt l=20n nfin=6            $ fast fall on a front, eight gate inputs
Nnb y b vss vss nmos_lvt l=20n nfin=6            $ fast fall on a front, eight gate inputs
Cy y vss {0.15f*kc}
Cs s vss {0.15f*kc}
.ends edet_nor2

* y = !(l0 | e0 & (l1 | e1 & (l2 | e2 & l3)))
.subckt edet_prio l0 e0 l1 e1 l2 e2 l3 y vdd vss
Nn0 y l0 vss vss nmos_lvt l=20n nfin=3           $ up to four-high paths, drives a select switch
Nn1 y e0 a1 vss nmos_lvt l=20n nfin=3            $ up to four-high paths, drives a select switch
Nn2 a1 l1 vss vss nmos_lvt l=20n nfin=2          $ up to four-high paths
Nn3 a1 e1 a2 vss nmos_lvt l=20n nfin=3           $ up to four-high paths, drives a select switch
Nn4 a2 l2 vss vss nmos_lvt l=20n nfin=2          $ up to four-high paths
Nn5 a2 e2 a3 vss nmos_lvt l=20n nfin=3           $ up to four-high paths, drives a select switch
Nn6 a3 l3 vss vss nmos_lvt l=20n nfin=2          $ up to four-high paths
Np0 b1 l0 vdd vdd pmos_lvt l=20n nfin=2          $ up to four-high paths
Np1 y e0 b1 vdd pmos_lvt l=20n nfin=3            $ up to four-high paths, drives a select switch
Np2 b2 l1 b1 vdd pmos_lvt l=20n nfin=3           $ up to four-high paths, drives a select switch
Np3 y e1 b2 vdd pmos_lvt l=20n nfin=3            $ up to four-high paths, drives a select switch
Np4 b3 l2 b2 vdd pmos_lvt l=20n nfin=3           $ up to four-high paths, drives a select switch
Np5 y e2 b3 vdd pmos_lvt l=20n nfin=3            $ up to four-high paths, drives a select switch
Np6 y l3 b3 vdd pmos_lvt l=20n nfin=3            $ up to four-high paths, drives a select switch
Cy y vss {0.15f*kc}
Ca1 a1 vss {0.15f*kc}
Ca2 a2 vss {0.15f*kc}
Ca3 a3 vss {0.15f*kc}
Cb1 b1 vss {0.15f*kc}
Cb2 b2 vss {0.15f*kc}
Cb3 b3 vss {0.15f*kc}
.ends edet_prio

* y = !(e0 & (l1a | l1b | e2 & (l3a | l3b))), bit 3 of the first group with a front
.subckt edet_prio3 e0 l1a l1b e2 l3a l3b y vdd vss
Nn0 y e0 a1 vss nmos_lvt l=20n nfin=3            $ up to three-high paths, drives a select switch
Nn1 a1 l1a vss vss nmos_lvt l=20n nfin=3         $ up to three-high paths, drives a select switch
Nn2 a1 l1b vss vss nmos_lvt l=20n nfin=3         $ up to three-high paths, drives a select switch
Nn3 a1 e2 a2 vss nmos_lvt l=20n nfin=3           $ up to three-high paths, drives a select switch
Nn4 a2 l3a vss vss nmos_lvt l=20n nfin=3         $ up to three-high paths, drives a select switch
Nn5 a2 l3b vss vss nmos_lvt l=20n nfin=3         $ up to three-high paths, drives a select switch
Np0 y e0 vdd vdd pmos_lvt l=20n nfin=3           $ up to four-high paths, drives a select switch
Np1 b1 l1a vdd vdd pmos_lvt l=20n nfin=3         $ up to four-high paths, drives a select switch
Np2 b2 l1b b1 vdd pmos_lvt l=20n nfin=3          $ up to four-high paths, drives a select switch
Np3 y e2 b2 vdd pmos_lvt l=20n nfin=3            $ up to four-high paths, drives a select switch
Np4 b3 l3a b2 vdd pmos_lvt l=20n nfin=3          $ up to four-high paths, drives a select switch
Np5 y l3b b3 vdd pmos_lvt l=20n nfin=3           $ up to four-high paths, drives a select switch
Cy y vss {0.15f*kc}
Ca1 a1 vss {0.15f*kc}
Ca2 a2 vss {0.15f*kc}
Cb1 b1 vss {0.15f*kc}
Cb2 b2 vss {0.15f*kc}
Cb3 b3 vss {0.15f*kc}
.ends edet_prio3

* Static flop on the falling edge of ck. qs holds the complement of d, qsb its complement.
.subckt edet_flop d ck ckb q qb vdd vss
Nnm m ck d vss nmos_lvt l=20n nfin=2             $ master switch, short setup
Npm m ckb d vdd pmos_lvt l=20n nfin=2            $ master switch, short setup
Npmi mb m vdd vdd pmos_lvt l=20n nfin=3          $ drives the slave through its switch
Nnmi mb m vss vss nmos_lvt l=20n nfin=3          $ drives the slave through its switch
Npmk1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1       $ master keeper
Npmk2 m ck mk1 vdd pmos_lvt l=20n nfin=1         $ master keeper
Nnmk2 m ckb mk2 vss nmos_lvt l=20n nfin=1        $ master keeper
Nnmk1 mk2 mb vss vss nmos_lvt l=20n nfin=1       $ master keeper
Nns qs ckb mb vss nmos_lvt l=20n nfin=2          $ slave switch, short clock to q
Nps qs ck mb vdd pmos_lvt l=20n nfin=2           $ slave switch, short clock to q
Npsi qsb qs vdd vdd pmos_lvt l=20n nfin=2        $ keeper and one output stage
Nnsi qsb qs vss vss nmos_lvt l=20n nfin=2        $ keeper and one output stage
Npsk1 sk1 qsb vdd vdd pmos_lvt l=20n nfin=1      $ slave keeper
Npsk2 qs ckb sk1 vdd pmos_lvt l=20n nfin=1       $ slave keeper
Nnsk2 qs ck sk2 vss nmos_lvt l=20n nfin=1        $ slave keeper
Nnsk1 sk2 qsb vss vss nmos_lvt l=20n nfin=1      $ slave keeper
Npq q qsb vdd vdd pmos_lvt l=20n nfin=4          $ one standard input and up to four decoder gates
Nnq q qsb vss vss nmos_lvt l=20n nfin=4          $ one standard input and up to four decoder gates
Npqb qb qs vdd vdd pmos_lvt l=20n nfin=4         $ up to four decoder gates
Nnqb qb qs vss vss nmos_lvt l=20n nfin=4         $ up to four decoder gates
Cm m vss {0.15f*kc}
Cmb mb vss {0.15f*kc}
Cmk1 mk1 vss {0.15f*kc}
Cmk2 mk2 vss {0.15f*kc}
Cqs qs vss {0.15f*kc}
Cqsb qsb vss {0.15f*kc}
Csk1 sk1 vss {0.15f*kc}
Csk2 sk2 vss {0.15f*kc}
Cq q vss {0.15f*kc}
Cqb qb vss {0.15f*kc}
.ends edet_flop

.subckt edet_nand2d a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2            $ eight pull-down gates and one inverter
Npb y b vdd vdd pmos_lvt l=20n nfin=2            $ eight pull-down gates and one inverter
Nna y a s vss nmos_lvt l=20n nfin=3              $ two-high stack
Nnb s b vss vss nmos_lvt l=20n nfin=3            $ two-high stack
Cy y vss {0.15f*kc}
Cs s vss {0.15f*kc}
.ends edet_nand2d

.subckt edet_nand3d a b c y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2            $ four switch gates and four pull-down gates
Npb y b vdd vdd pmos_lvt l=20n nfin=2            $ four switch gates and four pull-down gates
Npc y c vdd vdd pmos_lvt l=20n nfin=2            $ four switch gates and four pull-down gates
Nna y a s1 vss nmos_lvt l=20n nfin=3             $ three-high stack, fast select
Nnb s1 b s2 vss nmos_lvt l=20n nfin=3            $ three-high stack, fast select
Nnc s2 c vss vss nmos_lvt l=20n nfin=3           $ three-high stack, fast select
Cy y vss {0.15f*kc}
Cs1 s1 vss {0.15f*kc}
Cs2 s2 vss {0.15f*kc}
.ends edet_nand3d

* en = a while bb is low, else 0
.subckt edet_en a ab bb en vdd vss
Np en bb a vdd pmos_lvt l=20n nfin=2             $ one cunit en input, settles before p0
Nna en ab vss vss nmos_lvt l=20n nfin=1          $ one cunit en input
Nnb en bb vss vss nmos_lvt l=20n nfin=1          $ one cunit en input
Cen en vss {0.15f*kc}
.ends edet_en
