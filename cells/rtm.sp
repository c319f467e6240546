.subckt rtm ckr pdi qdi stby rstn meas_req run_req upd ckdiv pd_late qd_late run pass samp ldt stby_sync pass_done vdd vss
* CLOCK PHASES
* ckn is ck through one strong stage, so the two phases are skewed by that stage alone.
Npck ckrb ckr vdd vdd pmos_lvt l=20n nfin=2      $ standard clock input
Nnck ckrb ckr vss vss nmos_lvt l=20n nfin=2      $ standard clock input
Cckrb ckrb vss {0.15f*kc}
Npt ck ckrb vdd vdd pmos_lvt l=20n nfin=6        $ 12 flops, 3 latches, 2 gates and ckn
Nnt ck ckrb vss vss nmos_lvt l=20n nfin=6        $ 12 flops, 3 latches, 2 gates and ckn
Cck ck vss {0.15f*kc}
Npn ckn ck vdd vdd pmos_lvt l=20n nfin=8         $ fast stage keeps the phase skew under clock-to-q
Nnn ckn ck vss vss nmos_lvt l=20n nfin=8         $ fast stage keeps the phase skew under clock-to-q
Cckn ckn vss {0.15f*kc}

* RESET
* rst is rstn inverted, for the clear of six flops and the load enable.
Nprs rst rstn vdd vdd pmos_lvt l=20n nfin=2      $ seven gate pairs, not timing critical
Nnrs rst rstn vss vss nmos_lvt l=20n nfin=2      $ seven gate pairs, not timing critical
Crst rst vss {0.15f*kc}

* DIVIDER
* Three-bit up counter. The bits are the qb outputs, so reset clears them and ckdiv = bit 2.
* The multiplexers and ckdiv take buffered copies, and the flop outputs drive gates only.
* A select switch fed straight from a flop output shares charge with it, which made ckdiv
* dip by 18 % of the supply.
xd0 d0 q0 b0 m0 ck ckn rstn vdd vss rtm_ffr
xd1 d1 q1 b1 m1 ck ckn rstn vdd vss rtm_ffr
xd2 d2 q2 b2 m2 ck ckn rstn vdd vss rtm_ffr

* bit 0 toggles every cycle
Npd0 d0 q0 vdd vdd pmos_lvt l=20n nfin=1         $ one flop input
Nnd0 d0 q0 vss vss nmos_lvt l=20n nfin=1         $ one flop input
Cd0 d0 vss {0.15f*kc}

* multiplexer copies
Npb1c b1c q1 vdd vdd pmos_lvt l=20n nfin=1       $ one select switch
Nnb1c b1c q1 vss vss nmos_lvt l=20n nfin=1       $ one select switch
Npq1c q1c b1 vdd vdd pmos_lvt l=20n nfin=1       $ one select switch
Nnq1c q1c b1 vss vss nmos_lvt l=20n nfin=1       $ one select switch
Npb2c b2c q2 vdd vdd pmos_lvt l=20n nfin=1       $ one select switch
Nnb2c b2c q2 vss vss nmos_lvt l=20n nfin=1       $ one select switch
Npq2c q2c b2 vdd vdd pmos_lvt l=20n nfin=1       $ one select switch
Nnq2c q2c b2 vss vss nmos_lvt l=20n nfin=1       $ one select switch
Cb1c b1c vss {0.15f*kc}
Cq1c q1c vss {0.15f*kc}
Cb2c b2c vss {0.15f*kc}
Cq2c q2c vss {0.15f*kc}

* ckdiv driver
Npck2 ckdiv q2 vdd vdd pmos_lvt l=20n nfin=2     $ one standard input and the bridge
Nnck2 ckdiv q2 vss vss nmos_lvt l=20n nfin=2     $ one standard input and the bridge
Cckdiv ckdiv vss {0.15f*kc}

* bit 1 toggles when bit 0 is set
Npa1 d1 q0 b1c vdd pmos_lvt l=20n nfin=1         $ select switch, light load
Nna1 d1 b0 b1c vss nmos_lvt l=20n nfin=1         $ select switch, light load
Npb1 d1 b0 q1c vdd pmos_lvt l=20n nfin=1         $ select switch, light load
Nnb1 d1 q0 q1c vss nmos_lvt l=20n nfin=1         $ select switch, light load
Cd1 d1 vss {0.15f*kc}

* bit 2 toggles when bits 0 and 1 are set
Npc1 c01 q0 cp vdd pmos_lvt l=20n nfin=1         $ drives two select gates
Npc2 cp q1 vdd vdd pmos_lvt l=20n nfin=1         $ drives two select gates
Nnc1 c01 q0 vss vss nmos_lvt l=20n nfin=1        $ drives two select gates
Nnc2 c01 q1 vss vss nmos_lvt l=20n nfin=1        $ drives two select gates
Ccp cp vss {0.15f*kc}
Cc01 c01 vss {0.15f*kc}
Npcb c01b c01 vdd vdd pmos_lvt l=20n nfin=1      $ drives two select gates
Nncb c01b c01 vss vss nmos_lvt l=20n nfin=1      $ drives two select gates
Cc01b c01b vss {0.15f*kc}
Npa2 d2 c01b b2c vdd pmos_lvt l=20n nfin=1       $ select switch, light load
Nna2 d2 c01 b2c vss nmos_lvt l=20n nfin=1        $ select switch, light load
Npb2 d2 c01 q2c vdd pmos_lvt l=20n nfin=1        $ select switch, light load
Nnb2 d2 c01b q2c vss nmos_lvt l=20n nfin=1       $ select switch, light load
Cd2 d2 vss {0.15f*kc}

* DECISION CAPTURE
* xpc is open while ck is high in count 1 and xqc in count 2, each closing on that falling edge
* on a gate of its own. The masters m0 and m1 show bits 0 and 1 of a count from the falling
* edge before it to the falling edge inside it, so neither gate can pulse at the rising edge
* that ends its count, before the count has moved on. Where a gate takes a flop output (q1, q2)
* that output holds across the rising edges at which the masters already select the count.
* During reset the divider holds count 0 and its masters count 1, so xpc follows pdi on every
* high phase of ck until reset ends.
Npm0 m0b m0 vdd vdd pmos_lvt l=20n nfin=1        $ three gate pairs
Nnm0 m0b m0 vss vss nmos_lvt l=20n nfin=1        $ three gate pairs
Cm0b m0b vss {0.15f*kc}

* count 1 gate
Npgp1 gpb ck vdd vdd pmos_lvt l=20n nfin=1       $ opening edge is not critical
Npgp2 gpb m0 vdd vdd pmos_lvt l=20n nfin=1       $ opening edge is not critical
Npgp3 gpb q1 vdd vdd pmos_lvt l=20n nfin=1       $ opening edge is not critical
Npgp4 gpb q2 vdd vdd pmos_lvt l=20n nfin=1       $ opening edge is not critical
Nngp1 gpb ck gp1 vss nmos_lvt l=20n nfin=2       $ four-high stack
Nngp2 gp1 m0 gp2 vss nmos_lvt l=20n nfin=2       $ four-high stack
Nngp3 gp2 q1 gp3 vss nmos_lvt l=20n nfin=2       $ four-high stack
Nngp4 gp3 q2 vss vss nmos_lvt l=20n nfin=2       $ four-high stack
Cgpb gpb vss {0.15f*kc}
Cgp1 gp1 vss {0.15f*kc}
Cgp2 gp2 vss {0.15f*kc}
Cgp3 gp3 vss {0.15f*kc}
Npgpi gp gpb vdd vdd pmos_lvt l=20n nfin=1       $ drives one latch's switches
Nngpi gp gpb vss vss nmos_lvt l=20n nfin=1       $ drives one latch's switches
Cgp gp vss {0.15f*kc}
xpc pdi pd_late pdb gp gpb vdd vss rtm_lat

* count 2 gate
Npgq1 gqb ck vdd vdd pmos_lvt l=20n nfin=1       $ opening edge is not critical
Npgq2 gqb m0b vdd vdd pmos_lvt l=20n nfin=1      $ opening edge is not critical
Npgq3 gqb m1 vdd vdd pmos_lvt l=20n nfin=1       $ opening edge is not critical
Npgq4 gqb q2 vdd vdd pmos_lvt l=20n nfin=1       $ opening edge is not critical
Nngq1 gqb ck gq1 vss nmos_lvt l=20n nfin=2       $ four-high stack
Nngq2 gq1 m0b gq2 vss nmos_lvt l=20n nfin=2      $ four-high stack
Nngq3 gq2 m1 gq3 vss nmos_lvt l=20n nfin=2       $ four-high stack
Nngq4 gq3 q2 vss vss nmos_lvt l=20n nfin=2       $ four-high stack
Cgqb gqb vss {0.15f*kc}
Cgq1 gq1 vss {0.15f*kc}
Cgq2 gq2 vss {0.15f*kc}
Cgq3 gq3 vss {0.15f*kc}
Npgqi gq gqb vdd vdd pmos_lvt l=20n nfin=1       $ drives one latch's switches
Nngqi gq gqb vss vss nmos_lvt l=20n nfin=1       $ drives one latch's switches
Cgq gq vss {0.15f*kc}
xqc qdi qd_late qdb gq gqb vdd vss rtm_lat

* LOAD ENABLE
* load is high from the rise that starts count 5 to the falling edge in count 6 and during
* reset, so the upd and meas_req flops take their inputs on the rise that starts
* count 6 and hold them on every other rise. The flop outputs (b2, q1, b0) select count 5 and
* move only while ck is high, when the masters are closed, so load is settled long before the
* masters open. The masters (m2, m1, m0b) then select count 6 from the falling edge in count 5
* and keep load high across that rise. Enabling from the masters alone left too little of the
* half cycle after the fall in count 5 with every wire load doubled at ss.
Nple1 lep rst vdd vdd pmos_lvt l=20n nfin=2      $ three-high stack
Nple2 lem b2 lep vdd pmos_lvt l=20n nfin=2       $ three-high stack
Nple3 lem q1 lep vdd pmos_lvt l=20n nfin=2       $ three-high stack
Nple4 lem b0 lep vdd pmos_lvt l=20n nfin=2       $ three-high stack
Nple5 loadb m2 lem vdd pmos_lvt l=20n nfin=2     $ three-high stack
Nple6 loadb m1 lem vdd pmos_lvt l=20n nfin=2     $ three-high stack
Nple7 loadb m0b lem vdd pmos_lvt l=20n nfin=2    $ three-high stack
Nnle1 loadb b2 lf1 vss nmos_lvt l=20n nfin=2     $ three-high stack
Nnle2 lf1 q1 lf2 vss nmos_lvt l=20n nfin=2       $ three-high stack
Nnle3 lf2 b0 vss vss nmos_lvt l=20n nfin=2       $ three-high stack
Nnle4 loadb m2 le1 vss nmos_lvt l=20n nfin=2     $ three-high stack
Nnle5 le1 m1 le2 vss nmos_lvt l=20n nfin=2       $ three-high stack
Nnle6 le2 m0b vss vss nmos_lvt l=20n nfin=2      $ three-high stack
Nnle7 loadb rst vss vss nmos_lvt l=20n nfin=1    $ reset term, not timing critical
Clep lep vss {0.15f*kc}
Clem lem vss {0.15f*kc}
Clf1 lf1 vss {0.15f*kc}
Clf2 lf2 vss {0.15f*kc}
Cle1 le1 vss {0.15f*kc}
Cle2 le2 vss {0.15f*kc}
Cloadb loadb vss {0.15f*kc}
Npld load loadb vdd vdd pmos_lvt l=20n nfin=2    $ four switch gates
Nnld load loadb vss vss nmos_lvt l=20n nfin=2    $ four switch gates
Cload load vss {0.15f*kc}

* STANDBY AND MEASURE REQUEST SYNCHRONISERS
* meas_req is taken on the rise that starts count 6 only. s3 and r3 keep the previous values
* for the edge detectors, taken on the falling edge. Reset clears both chains, so whatever
* state they power up in, no stby_sync fall or r2 rise is left to start a pass once reset
* ends. The latches follow within half a cycle.
xs1 stby s1 s1b ck ckn rst vdd vss rtm_ffc
xs2 s1 ss s2b ck ckn rst vdd vss rtm_ffc
xs3 ss s3 s3b ckn ck vdd vss rtm_lat
Nnml mx load meas_req vss nmos_lvt l=20n nfin=1  $ minimum switch
Npml mx loadb meas_req vdd pmos_lvt l=20n nfin=1 $ minimum switch
Nnmh mx loadb r2 vss nmos_lvt l=20n nfin=1       $ minimum switch
Npmh mx load r2 vdd pmos_lvt l=20n nfin=1        $ minimum switch
Cmx mx vss {0.15f*kc}
xm1 mx r2 r2b ck ckn rst vdd vss rtm_ffc
xm3 r2 r3 r3b ckn ck vdd vss rtm_lat

* PASS START
* stb is low from a rising edge of r2 or a falling edge of ss to the next falling edge.
Npt1 stb r2 tp vdd pmos_lvt l=20n nfin=1         $ minimum, one flop input
Npt2 stb r3b tp vdd pmos_lvt l=20n nfin=1        $ minimum, one flop input
Npt3 tp s3 vdd vdd pmos_lvt l=20n nfin=1         $ minimum, one flop input
Npt4 tp s2b vdd vdd pmos_lvt l=20n nfin=1        $ minimum, one flop input
Nnt1 stb r2 tm vss nmos_lvt l=20n nfin=1         $ minimum, one flop input
Nnt2 tm r3b vss vss nmos_lvt l=20n nfin=1        $ minimum, one flop input
Nnt3 stb s3 ts vss nmos_lvt l=20n nfin=1         $ minimum, one flop input
Nnt4 ts s2b vss vss nmos_lvt l=20n nfin=1        $ minimum, one flop input
Cstb stb vss {0.15f*kc}
Ctp tp vss {0.15f*kc}
Ctm tm vss {0.15f*kc}
Cts ts vss {0.15f*kc}

* RUN AND PASS
* Both are taken on the falling edge of ckr, so they are steady while ck is high and p0 forms.
* run_req stays on the falling edge: the logic raises it once, on its first edge after reset,
* and never drops it outside reset, so a late first rise only starts the run a cycle later.
Npr reqb run_req vdd vdd pmos_lvt l=20n nfin=1   $ minimum, one flop input
Nnr reqb run_req vss vss nmos_lvt l=20n nfin=1   $ minimum, one flop input
Creqb reqb vss {0.15f*kc}
xrun reqb ss runb run ckn ck rstn vdd vss rtm_ffg
xpass stb passb pass pm ckn ck rstn vdd vss rtm_ffr

* SAMPLE CYCLE
* y is pass moved to the next rising edge and samp follows one cycle later. The flop takes yb
* from the latch's second inverter, so that its input moves well after its master has closed.
xy passb yb y ck ckn vdd vss rtm_lat
xsamp yb sampb samp sm ck ckn rstn vdd vss rtm_ffr

* PASS DONE
* Set by samp and cleared by pass or reset. The output stays low until samp ends.
Npd1 dq sampb vdd vdd pmos_lvt l=20n nfin=1      $ minimum, latch node
Npd2 dq dqb vdd vdd pmos_lvt l=20n nfin=1        $ minimum, latch node
Nnd1 dq sampb dn vss nmos_lvt l=20n nfin=1       $ minimum, latch node
Nnd2 dn dqb vss vss nmos_lvt l=20n nfin=1        $ minimum, latch node
Cdq dq vss {0.15f*kc}
Cdn dn vss {0.15f*kc}
Npe1 dqb passb vdd vdd pmos_lvt l=20n nfin=1     $ minimum, latch node
Npe2 dqb rstn vdd vdd pmos_lvt l=20n nfin=1      $ minimum, latch node
Npe3 dqb dq vdd vdd pmos_lvt l=20n nfin=1        $ minimum, latch node
Nne1 dqb passb e1 vss nmos_lvt l=20n nfin=1      $ minimum, latch node
Nne2 e1 rstn e2 vss nmos_lvt l=20n nfin=1        $ minimum, latch node
Nne3 e2 dq vss vss nmos_lvt l=20n nfin=1         $ minimum, latch node
Cdqb dqb vss {0.15f*kc}
Ce1 e1 vss {0.15f*kc}
Ce2 e2 vss {0.15f*kc}
Npo1 po dqb vdd vdd pmos_lvt l=20n nfin=1        $ output stack, one switch pair
Npo2 done samp po vdd pmos_lvt l=20n nfin=1      $ output stack, one switch pair
Nno1 done dqb vss vss nmos_lvt l=20n nfin=1      $ output, one switch pair
Nno2 done samp vss vss nmos_lvt l=20n nfin=1     $ output, one switch pair
Cpo po vss {0.15f*kc}
Cdone done vss {0.15f*kc}

* OUTPUT RETIMING
* stby_sync and pass_done reach the logic through flops that hold on the rise that makes
* ckdiv and load on every other rise. The logic's registers clock about 100 ps after ckdiv,
* so a change on that rise would need that much hold delay, which the slow corner can't
* spare. A change on that rise reaches the logic on the next one, and the logic's next ckdiv
* edge sees it as before. keep is high from the rise that starts count 3 to the falling edge
* in count 4, decoded from the flop outputs in count 3 and the masters in count 4 as load
* is. In reset the divider holds count 0, so both flops load on every rise and their clears
* hold them low.
Npm1 m1b m1 vdd vdd pmos_lvt l=20n nfin=1        $ one gate pair
Nnm1 m1b m1 vss vss nmos_lvt l=20n nfin=1        $ one gate pair
Cm1b m1b vss {0.15f*kc}
Npke1 kem q2 vdd vdd pmos_lvt l=20n nfin=2       $ two-high stack
Npke2 kem b1 vdd vdd pmos_lvt l=20n nfin=2       $ two-high stack
Npke3 kem b0 vdd vdd pmos_lvt l=20n nfin=2       $ two-high stack
Npke4 keepb m2 kem vdd pmos_lvt l=20n nfin=2     $ two-high stack
Npke5 keepb m1b kem vdd pmos_lvt l=20n nfin=2    $ two-high stack
Npke6 keepb m0b kem vdd pmos_lvt l=20n nfin=2    $ two-high stack
Nnke1 keepb q2 kf1 vss nmos_lvt l=20n nfin=2     $ three-high stack
Nnke2 kf1 b1 kf2 vss nmos_lvt l=20n nfin=2       $ three-high stack
Nnke3 kf2 b0 vss vss nmos_lvt l=20n nfin=2       $ three-high stack
Nnke4 keepb m2 ke1 vss nmos_lvt l=20n nfin=2     $ three-high stack
Nnke5 ke1 m1b ke2 vss nmos_lvt l=20n nfin=2      $ three-high stack
Nnke6 ke2 m0b vss vss nmos_lvt l=20n nfin=2      $ three-high stack
Ckem kem vss {0.15f*kc}
Ckf1 kf1 vss {0.15f*kc}
Ckf2 kf2 vss {0.15f*kc}
Cke1 ke1 vss {0.15f*kc}
Cke2 ke2 vss {0.15f*kc}
Ckeepb keepb vss {0.15f*kc}
Npkp keep keepb vdd vdd pmos_lvt l=20n nfin=1    $ four switch gates
Nnkp keep keepb vss vss nmos_lvt l=20n nfin=1    $ four switch gates
Ckeep keep vss {0.15f*kc}

Nnsl sx keepb ss vss nmos_lvt l=20n nfin=1       $ minimum switch
Npsl sx keep ss vdd pmos_lvt l=20n nfin=1        $ minimum switch
Nnsh sx keep stby_sync vss nmos_lvt l=20n nfin=1 $ minimum switch
Npsh sx keepb stby_sync vdd pmos_lvt l=20n nfin=1 $ minimum switch
Csx sx vss {0.15f*kc}
xso sx stby_sync sob ck ckn rst vdd vss rtm_ffc

Nndl dx keepb done vss nmos_lvt l=20n nfin=1     $ minimum switch
Npdl dx keep done vdd pmos_lvt l=20n nfin=1      $ minimum switch
Nndh dx keep pass_done vss nmos_lvt l=20n nfin=1 $ minimum switch
Npdh dx keepb pass_done vdd pmos_lvt l=20n nfin=1 $ minimum switch
Cdx dx vss {0.15f*kc}
xdo dx pass_done dob ck ckn rst vdd vss rtm_ffc

* CODE LOAD
* upd is taken on the rise that starts count 6 only, so ldt moves on that rise. Reset clears
* ldt to match the logic's upd and the followers in the code registers.
Nnul ux load upd vss nmos_lvt l=20n nfin=1       $ minimum switch
Npul ux loadb upd vdd pmos_lvt l=20n nfin=1      $ minimum switch
Nnuh ux loadb u vss nmos_lvt l=20n nfin=1        $ minimum switch
Npuh ux load u vdd pmos_lvt l=20n nfin=1         $ minimum switch
Cux ux vss {0.15f*kc}
xl ux u ub ck ckn rst vdd vss rtm_ffc
Npl ldt ub vdd vdd pmos_lvt l=20n nfin=2         $ drives the code registers' ldt inputs
Nnl ldt ub vss vss nmos_lvt l=20n nfin=2         $ drives the code registers' ldt inputs
Cldt ldt vss {0.15f*kc}
.ends

* FLOP WITH CLEAR
* Static master-slave flop on shared phases; q follows d on the rising edge of ck, and rst
* high forces q low whatever the clock does. The slave's feedback then holds s high.
.subckt rtm_ffc d q qb ck ckn rst vdd vss
Nmn d ckn a vss nmos_lvt l=20n nfin=1            $ minimum switch
Nmp d ck a vdd pmos_lvt l=20n nfin=1             $ minimum switch
Npa b a vdd vdd pmos_lvt l=20n nfin=1            $ minimum, internal node
Nna b a vss vss nmos_lvt l=20n nfin=1            $ minimum, internal node
Npf c b vdd vdd pmos_lvt l=20n nfin=1            $ keeper
Nnf c b vss vss nmos_lvt l=20n nfin=1            $ keeper
Nfn c ck a vss nmos_lvt l=20n nfin=1             $ minimum switch
Nfp c ckn a vdd pmos_lvt l=20n nfin=1            $ minimum switch
Nsn b ck s vss nmos_lvt l=20n nfin=1             $ minimum switch
Nsp b ckn s vdd pmos_lvt l=20n nfin=1            $ minimum switch
Npq r s vdd vdd pmos_lvt l=20n nfin=2            $ two-high stack, one or two gate loads
Npr q rst r vdd pmos_lvt l=20n nfin=2            $ two-high stack, one or two gate loads
Nnq q s vss vss nmos_lvt l=20n nfin=1            $ one or two gate loads
Nnr q rst vss vss nmos_lvt l=20n nfin=1          $ clear pull-down
Npb qb q vdd vdd pmos_lvt l=20n nfin=1           $ keeper and one gate load
Nnb qb q vss vss nmos_lvt l=20n nfin=1           $ keeper and one gate load
Ngn qb ckn s vss nmos_lvt l=20n nfin=1           $ minimum switch
Ngp qb ck s vdd pmos_lvt l=20n nfin=1            $ minimum switch
Ca a vss {0.15f*kc}
Cb b vss {0.15f*kc}
Cc c vss {0.15f*kc}
Cs s vss {0.15f*kc}
Cr r vss {0.15f*kc}
Cq q vss {0.15f*kc}
Cqb qb vss {0.15f*kc}
.ends

* FLOP WITH RESET
* rstn low forces q high whatever the clock does; m is the master's output (not d).
.subckt rtm_ffr d q qb m ck ckn rstn vdd vss
Nmn d ckn a vss nmos_lvt l=20n nfin=1            $ minimum switch
Nmp d ck a vdd pmos_lvt l=20n nfin=1             $ minimum switch
Npa m a vdd vdd pmos_lvt l=20n nfin=1            $ minimum, internal node
Nna m a vss vss nmos_lvt l=20n nfin=1            $ minimum, internal node
Npf c m vdd vdd pmos_lvt l=20n nfin=1            $ keeper
Nnf c m vss vss nmos_lvt l=20n nfin=1            $ keeper
Nfn c ck a vss nmos_lvt l=20n nfin=1             $ minimum switch
Nfp c ckn a vdd pmos_lvt l=20n nfin=1            $ minimum switch
Nsn m ck s vss nmos_lvt l=20n nfin=1             $ minimum switch
Nsp m ckn s vdd pmos_lvt l=20n nfin=1            $ minimum switch
Npq q s vdd vdd pmos_lvt l=20n nfin=1            $ up to six gate loads
Npr q rstn vdd vdd pmos_lvt l=20n nfin=1         $ reset pull-up
Nnq q s r vss nmos_lvt l=20n nfin=2              $ two-high stack
Nnr r rstn vss vss nmos_lvt l=20n nfin=2         $ two-high stack
Npb qb q vdd vdd pmos_lvt l=20n nfin=1           $ keeper and a few gate loads
Nnb qb q vss vss nmos_lvt l=20n nfin=1           $ keeper and a few gate loads
Ngn qb ckn s vss nmos_lvt l=20n nfin=1           $ minimum switch
Ngp qb ck s vdd pmos_lvt l=20n nfin=1            $ minimum switch
Ca a vss {0.15f*kc}
Cm m vss {0.15f*kc}
Cc c vss {0.15f*kc}
Cs s vss {0.15f*kc}
Cq q vss {0.15f*kc}
Cr r vss {0.15f*kc}
Cqb qb vss {0.15f*kc}
.ends

* GATED FLOP FOR RUN
* q = d or x, taken on the rising edge of ck; rstn low forces q high.
.subckt rtm_ffg d x q qb ck ckn rstn vdd vss
Nmn d ckn a vss nmos_lvt l=20n nfin=1            $ minimum switch
Nmp d ck a vdd pmos_lvt l=20n nfin=1             $ minimum switch
Npa h a vdd vdd pmos_lvt l=20n nfin=2            $ two-high stack
Npx b x h vdd pmos_lvt l=20n nfin=2              $ two-high stack
Nna b a vss vss nmos_lvt l=20n nfin=1            $ minimum, internal node
Nnx b x vss vss nmos_lvt l=20n nfin=1            $ minimum, internal node
Npf c b vdd vdd pmos_lvt l=20n nfin=1            $ keeper
Nnf c b vss vss nmos_lvt l=20n nfin=1            $ keeper
Nfn c ck a vss nmos_lvt l=20n nfin=1             $ minimum switch
Nfp c ckn a vdd pmos_lvt l=20n nfin=1            $ minimum switch
Nsn b ck s vss nmos_lvt l=20n nfin=1             $ minimum switch
Nsp b ckn s vdd pmos_lvt l=20n nfin=1            $ minimum switch
Npq q s vdd vdd pmos_lvt l=20n nfin=1            $ one gate load
Npr q rstn vdd vdd pmos_lvt l=20n nfin=1         $ reset pull-up
Nnq q s r vss nmos_lvt l=20n nfin=2              $ two-high stack
Nnr r rstn vss vss nmos_lvt l=20n nfin=2         $ two-high stack
Npb qb q vdd vdd pmos_lvt l=20n nfin=1           $ keeper and the pgen run input
Nnb qb q vss vss nmos_lvt l=20n nfin=1           $ keeper and the pgen run input
Ngn qb ckn s vss nmos_lvt l=20n nfin=1           $ minimum switch
Ngp qb ck s vdd pmos_lvt l=20n nfin=1            $ minimum switch
Ca a vss {0.15f*kc}
Ch h vss {0.15f*kc}
Cb b vss {0.15f*kc}
Cc c vss {0.15f*kc}
Cs s vss {0.15f*kc}
Cq q vss {0.15f*kc}
Cr r vss {0.15f*kc}
Cqb qb vss {0.15f*kc}
.ends

* LATCH
* Static latch, open while en is high.
.subckt rtm_lat d q qb en enb vdd vss
Nmn d en a vss nmos_lvt l=20n nfin=1             $ minimum switch
Nmp d enb a vdd pmos_lvt l=20n nfin=1            $ minimum switch
Npa qb a vdd vdd pmos_lvt l=20n nfin=1           $ one or two gate loads
Nna qb a vss vss nmos_lvt l=20n nfin=1           $ one or two gate loads
Npq q qb vdd vdd pmos_lvt l=20n nfin=1           $ keeper and one gate load
Nnq q qb vss vss nmos_lvt l=20n nfin=1           $ keeper and one gate load
Nfn q enb a vss nmos_lvt l=20n nfin=1            $ minimum switch
Nfp q en a vdd pmos_lvt l=20n nfin=1             $ minimum switch
Ca a vss {0.15f*kc}
Cqb qb vss {0.15f*kc}
Cq q vss {0.15f*kc}
.ends
