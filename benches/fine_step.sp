fine stage: code changes between pulses against fixed-code copies
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK SOURCE
vsrc src 0 pulse(0 {vdd} 50p 15p 15p 110p 250p)
Rsrc src a {100*kr}
xsa a b vdd vss fine_inv2
xsb b ckin vdd vss fine_inv2
xrx ckin ckr vdd vss rx
xckl ckr vdd vss gload

* STATIC CONTROLS
xhi vss hi vdd vss fine_inv1
xlo vdd lo vdd vss fine_inv1
xpg ckr hi lo p0 pr vdd vss pgen
xprl pr vdd vss gload

* MIRROR OUTPUTS
* Every copy has its own entry unit a and output unit b on p0. p0 carries fewer entry gates than
* in the core, which does not matter here because every copy sees the same p0.
xas hi p0 hi zas tas vdd vss cunit
xtas tas vdd vss tapload
xbs zas p0 lo is tbs vdd vss cunit
xtbs tbs vdd vss tapload
xar0 hi p0 hi zar0 tar0 vdd vss cunit
xtar0 tar0 vdd vss tapload
xbr0 zar0 p0 lo ir0 tbr0 vdd vss cunit
xtbr0 tbr0 vdd vss tapload
xar8 hi p0 hi zar8 tar8 vdd vss cunit
xtar8 tar8 vdd vss tapload
xbr8 zar8 p0 lo ir8 tbr8 vdd vss cunit
xtbr8 tbr8 vdd vss tapload
xar9 hi p0 hi zar9 tar9 vdd vss cunit
xtar9 tar9 vdd vss tapload
xbr9 zar9 p0 lo ir9 tbr9 vdd vss cunit
xtbr9 tbr9 vdd vss tapload
xar16 hi p0 hi zar16 tar16 vdd vss cunit
xtar16 tar16 vdd vss tapload
xbr16 zar16 p0 lo ir16 tbr16 vdd vss cunit
xtbr16 tbr16 vdd vss tapload

* SWITCHED COPY
* The code runs 0, 0, 16, 8, 9, 8, 0 over pulses 0 to 6. It changes 300 ps after each clock
* edge, after the trailing edge of pm and before the next pulse, as from the fine register.
* Each line is a source with 15 ps edges, 100 ohm and two inverters.
vl0 ls0 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl0 ls0 la0 {100*kr}
xl0a la0 lb0 vdd vss fine_inv2
xl0b lb0 l0 vdd vss fine_inv1
vl1 ls1 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl1 ls1 la1 {100*kr}
xl1a la1 lb1 vdd vss fine_inv2
xl1b lb1 l1 vdd vss fine_inv1
vl2 ls2 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl2 ls2 la2 {100*kr}
xl2a la2 lb2 vdd vss fine_inv2
xl2b lb2 l2 vdd vss fine_inv1
vl3 ls3 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl3 ls3 la3 {100*kr}
xl3a la3 lb3 vdd vss fine_inv2
xl3b lb3 l3 vdd vss fine_inv1
vl4 ls4 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl4 ls4 la4 {100*kr}
xl4a la4 lb4 vdd vss fine_inv2
xl4b lb4 l4 vdd vss fine_inv1
vl5 ls5 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl5 ls5 la5 {100*kr}
xl5a la5 lb5 vdd vss fine_inv2
xl5b lb5 l5 vdd vss fine_inv1
vl6 ls6 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl6 ls6 la6 {100*kr}
xl6a la6 lb6 vdd vss fine_inv2
xl6b lb6 l6 vdd vss fine_inv1
vl7 ls7 0 pwl(0 0 550p 0 565p {vdd} 1550p {vdd} 1565p 0)
Rl7 ls7 la7 {100*kr}
xl7a la7 lb7 vdd vss fine_inv2
xl7b lb7 l7 vdd vss fine_inv1
vl8 ls8 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0 1050p 0 1065p {vdd} 1300p {vdd} 1315p 0)
Rl8 ls8 la8 {100*kr}
xl8a la8 lb8 vdd vss fine_inv2
xl8b lb8 l8 vdd vss fine_inv1
vl9 ls9 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0)
Rl9 ls9 la9 {100*kr}
xl9a la9 lb9 vdd vss fine_inv2
xl9b lb9 l9 vdd vss fine_inv1
vl10 ls10 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0)
Rl10 ls10 la10 {100*kr}
xl10a la10 lb10 vdd vss fine_inv2
xl10b lb10 l10 vdd vss fine_inv1
vl11 ls11 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0)
Rl11 ls11 la11 {100*kr}
xl11a la11 lb11 vdd vss fine_inv2
xl11b lb11 l11 vdd vss fine_inv1
vl12 ls12 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0)
Rl12 ls12 la12 {100*kr}
xl12a la12 lb12 vdd vss fine_inv2
xl12b lb12 l12 vdd vss fine_inv1
vl13 ls13 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0)
Rl13 ls13 la13 {100*kr}
xl13a la13 lb13 vdd vss fine_inv2
xl13b lb13 l13 vdd vss fine_inv1
vl14 ls14 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0)
Rl14 ls14 la14 {100*kr}
xl14a la14 lb14 vdd vss fine_inv2
xl14b lb14 l14 vdd vss fine_inv1
vl15 ls15 0 pwl(0 0 550p 0 565p {vdd} 800p {vdd} 815p 0)
Rl15 ls15 la15 {100*kr}
xl15a la15 lb15 vdd vss fine_inv2
xl15b lb15 l15 vdd vss fine_inv1
xfs is l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 os vdd vss fstage
xgs0 os vdd vss gload
xgs1 os vdd vss gload
xgs2 os vdd vss gload
xgs3 os vdd vss gload

* FIXED-CODE COPIES
* Every code line has its own driver, as in the switched copy. A shared driver would move the
* delay by a few tenths of a ps through the gate coupling of the switches.
xdr0_0 vdd lr0_0 vdd vss fine_inv1
xdr0_1 vdd lr0_1 vdd vss fine_inv1
xdr0_2 vdd lr0_2 vdd vss fine_inv1
xdr0_3 vdd lr0_3 vdd vss fine_inv1
xdr0_4 vdd lr0_4 vdd vss fine_inv1
xdr0_5 vdd lr0_5 vdd vss fine_inv1
xdr0_6 vdd lr0_6 vdd vss fine_inv1
xdr0_7 vdd lr0_7 vdd vss fine_inv1
xdr0_8 vdd lr0_8 vdd vss fine_inv1
xdr0_9 vdd lr0_9 vdd vss fine_inv1
xdr0_10 vdd lr0_10 vdd vss fine_inv1
xdr0_11 vdd lr0_11 vdd vss fine_inv1
xdr0_12 vdd lr0_12 vdd vss fine_inv1
xdr0_13 vdd lr0_13 vdd vss fine_inv1
xdr0_14 vdd lr0_14 vdd vss fine_inv1
xdr0_15 vdd lr0_15 vdd vss fine_inv1
xfr0 ir0 lr0_0 lr0_1 lr0_2 lr0_3 lr0_4 lr0_5 lr0_6 lr0_7 lr0_8 lr0_9 lr0_10 lr0_11 lr0_12 lr0_13 lr0_14 lr0_15 or0 vdd vss fstage
xgr0_0 or0 vdd vss gload
xgr0_1 or0 vdd vss gload
xgr0_2 or0 vdd vss gload
xgr0_3 or0 vdd vss gload
xdr8_0 vss lr8_0 vdd vss fine_inv1
xdr8_1 vss lr8_1 vdd vss fine_inv1
xdr8_2 vss lr8_2 vdd vss fine_inv1
xdr8_3 vss lr8_3 vdd vss fine_inv1
xdr8_4 vss lr8_4 vdd vss fine_inv1
xdr8_5 vss lr8_5 vdd vss fine_inv1
xdr8_6 vss lr8_6 vdd vss fine_inv1
xdr8_7 vss lr8_7 vdd vss fine_inv1
xdr8_8 vdd lr8_8 vdd vss fine_inv1
xdr8_9 vdd lr8_9 vdd vss fine_inv1
xdr8_10 vdd lr8_10 vdd vss fine_inv1
xdr8_11 vdd lr8_11 vdd vss fine_inv1
xdr8_12 vdd lr8_12 vdd vss fine_inv1
xdr8_13 vdd lr8_13 vdd vss fine_inv1
xdr8_14 vdd lr8_14 vdd vss fine_inv1
xdr8_15 vdd lr8_15 vdd vss fine_inv1
xfr8 ir8 lr8_0 lr8_1 lr8_2 lr8_3 lr8_4 lr8_5 lr8_6 lr8_7 lr8_8 lr8_9 lr8_10 lr8_11 lr8_12 lr8_13 lr8_14 lr8_15 or8 vdd vss fstage
xgr8_0 or8 vdd vss gload
xgr8_1 or8 vdd vss gload
xgr8_2 or8 vdd vss gload
xgr8_3 or8 vdd vss gload
xdr9_0 vss lr9_0 vdd vss fine_inv1
xdr9_1 vss lr9_1 vdd vss fine_inv1
xdr9_2 vss lr9_2 vdd vss fine_inv1
xdr9_3 vss lr9_3 vdd vss fine_inv1
xdr9_4 vss lr9_4 vdd vss fine_inv1
xdr9_5 vss lr9_5 vdd vss fine_inv1
xdr9_6 vss lr9_6 vdd vss fine_inv1
xdr9_7 vss lr9_7 vdd vss fine_inv1
xdr9_8 vss lr9_8 vdd vss fine_inv1
xdr9_9 vdd lr9_9 vdd vss fine_inv1
xdr9_10 vdd lr9_10 vdd vss fine_inv1
xdr9_11 vdd lr9_11 vdd vss fine_inv1
xdr9_12 vdd lr9_12 vdd vss fine_inv1
xdr9_13 vdd lr9_13 vdd vss fine_inv1
xdr9_14 vdd lr9_14 vdd vss fine_inv1
xdr9_15 vdd lr9_15 vdd vss fine_inv1
xfr9 ir9 lr9_0 lr9_1 lr9_2 lr9_3 lr9_4 lr9_5 lr9_6 lr9_7 lr9_8 lr9_9 lr9_10 lr9_11 lr9_12 lr9_13 lr9_14 lr9_15 or9 vdd vss fstage
xgr9_0 or9 vdd vss gload
xgr9_1 or9 vdd vss gload
xgr9_2 or9 vdd vss gload
xgr9_3 or9 vdd vss gload
xdr16_0 vss lr16_0 vdd vss fine_inv1
xdr16_1 vss lr16_1 vdd vss fine_inv1
xdr16_2 vss lr16_2 vdd vss fine_inv1
xdr16_3 vss lr16_3 vdd vss fine_inv1
xdr16_4 vss lr16_4 vdd vss fine_inv1
xdr16_5 vss lr16_5 vdd vss fine_inv1
xdr16_6 vss lr16_6 vdd vss fine_inv1
xdr16_7 vss lr16_7 vdd vss fine_inv1
xdr16_8 vss lr16_8 vdd vss fine_inv1
xdr16_9 vss lr16_9 vdd vss fine_inv1
xdr16_10 vss lr16_10 vdd vss fine_inv1
xdr16_11 vss lr16_11 vdd vss fine_inv1
xdr16_12 vss lr16_12 vdd vss fine_inv1
xdr16_13 vss lr16_13 vdd vss fine_inv1
xdr16_14 vss lr16_14 vdd vss fine_inv1
xdr16_15 vss lr16_15 vdd vss fine_inv1
xfr16 ir16 lr16_0 lr16_1 lr16_2 lr16_3 lr16_4 lr16_5 lr16_6 lr16_7 lr16_8 lr16_9 lr16_10 lr16_11 lr16_12 lr16_13 lr16_14 lr16_15 or16 vdd vss fstage
xgr16_0 or16 vdd vss gload
xgr16_1 or16 vdd vss gload
xgr16_2 or16 vdd vss gload
xgr16_3 or16 vdd vss gload

.subckt fine_inv1 in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=1
Nn out in vss vss nmos_lvt l=20n nfin=1
Co out vss {0.15f*kc}
.ends
.subckt fine_inv2 in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Co out vss {0.15f*kc}
.ends

* The run starts from zero node voltages. The open loads of y in the switched copy are preset
* to the rest level of y, where they sit in steady operation.
.ic v(xfs.xl1.c)={vdd} v(xfs.xl3.c)={vdd} v(xfs.xl5.c)={vdd} v(xfs.xl7.c)={vdd} v(xfs.xl9.c)={vdd} v(xfs.xl11.c)={vdd} v(xfs.xl13.c)={vdd} v(xfs.xl15.c)={vdd}

.options method=trap
.tran 1p 1800p 0 1p uic

* MEASUREMENTS
* Pulse k enters the stage 100 to 150 ps after 250k ps. Pulse 0 is not measured.
.meas tran ds1 trig v(is) val={vdd/2} fall=1 td=250p targ v(os) val={vdd/2} rise=1 td=250p
.meas tran dr1 trig v(ir0) val={vdd/2} fall=1 td=250p targ v(or0) val={vdd/2} rise=1 td=250p
.meas tran ws1 trig v(os) val={vdd/2} rise=1 td=250p targ v(os) val={vdd/2} fall=1 td=250p
.meas tran wr1 trig v(or0) val={vdd/2} rise=1 td=250p targ v(or0) val={vdd/2} fall=1 td=250p
.meas tran e1 param='ds1-dr1'
.meas tran ew1 param='ws1-wr1'
.meas tran ds2 trig v(is) val={vdd/2} fall=1 td=500p targ v(os) val={vdd/2} rise=1 td=500p
.meas tran dr2 trig v(ir16) val={vdd/2} fall=1 td=500p targ v(or16) val={vdd/2} rise=1 td=500p
.meas tran ws2 trig v(os) val={vdd/2} rise=1 td=500p targ v(os) val={vdd/2} fall=1 td=500p
.meas tran wr2 trig v(or16) val={vdd/2} rise=1 td=500p targ v(or16) val={vdd/2} fall=1 td=500p
.meas tran e2 param='ds2-dr2'
.meas tran ew2 param='ws2-wr2'
.meas tran ds3 trig v(is) val={vdd/2} fall=1 td=750p targ v(os) val={vdd/2} rise=1 td=750p
.meas tran dr3 trig v(ir8) val={vdd/2} fall=1 td=750p targ v(or8) val={vdd/2} rise=1 td=750p
.meas tran ws3 trig v(os) val={vdd/2} rise=1 td=750p targ v(os) val={vdd/2} fall=1 td=750p
.meas tran wr3 trig v(or8) val={vdd/2} rise=1 td=750p targ v(or8) val={vdd/2} fall=1 td=750p
.meas tran e3 param='ds3-dr3'
.meas tran ew3 param='ws3-wr3'
.meas tran ds4 trig v(is) val={vdd/2} fall=1 td=1000p targ v(os) val={vdd/2} rise=1 td=1000p
.meas tran dr4 trig v(ir9) val={vdd/2} fall=1 td=1000p targ v(or9) val={vdd/2} rise=1 td=1000p
.meas tran ws4 trig v(os) val={vdd/2} rise=1 td=1000p targ v(os) val={vdd/2} fall=1 td=1000p
.meas tran wr4 trig v(or9) val={vdd/2} rise=1 td=1000p targ v(or9) val={vdd/2} fall=1 td=1000p
.meas tran e4 param='ds4-dr4'
.meas tran ew4 param='ws4-wr4'
.meas tran ds5 trig v(is) val={vdd/2} fall=1 td=1250p targ v(os) val={vdd/2} rise=1 td=1250p
.meas tran dr5 trig v(ir8) val={vdd/2} fall=1 td=1250p targ v(or8) val={vdd/2} rise=1 td=1250p
.meas tran ws5 trig v(os) val={vdd/2} rise=1 td=1250p targ v(os) val={vdd/2} fall=1 td=1250p
.meas tran wr5 trig v(or8) val={vdd/2} rise=1 td=1250p targ v(or8) val={vdd/2} fall=1 td=1250p
.meas tran e5 param='ds5-dr5'
.meas tran ew5 param='ws5-wr5'
.meas tran ds6 trig v(is) val={vdd/2} fall=1 td=1500p targ v(os) val={vdd/2} rise=1 td=1500p
.meas tran dr6 trig v(ir0) val={vdd/2} fall=1 td=1500p targ v(or0) val={vdd/2} rise=1 td=1500p
.meas tran ws6 trig v(os) val={vdd/2} rise=1 td=1500p targ v(os) val={vdd/2} fall=1 td=1500p
.meas tran wr6 trig v(or0) val={vdd/2} rise=1 td=1500p targ v(or0) val={vdd/2} fall=1 td=1500p
.meas tran e6 param='ds6-dr6'
.meas tran ew6 param='ws6-wr6'
* pm around every code change
.meas tran g1 max v(os) from=545p to=595p
.meas tran g2 max v(os) from=795p to=845p
.meas tran g3 max v(os) from=1045p to=1095p
.meas tran g4 max v(os) from=1295p to=1345p
.meas tran g5 max v(os) from=1545p to=1595p
.meas tran delay_error_ps param='1e12*max(max(max(max(max(abs(e1),abs(e2)),abs(e3)),abs(e4)),abs(e5)),abs(e6))'
.meas tran width_error_ps param='1e12*max(max(max(max(max(abs(ew1),abs(ew2)),abs(ew3)),abs(ew4)),abs(ew5)),abs(ew6))'
.meas tran glitch_fraction param='max(max(max(max(g1,g2),g3),g4),g5)/vdd'
.meas tran d0_ps param='1e12*ds1'
.meas tran span_ps param='1e12*(ds2-ds1)'
.meas tran step_8_9_ps param='1e12*(ds4-ds3)'
.end
