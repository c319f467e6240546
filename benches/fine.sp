fine stage: delay from the mirror output to pm against the fine code
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK SOURCE
* A 4 GHz clock through 100 ohm and two inverters into the receiver and the pulse generator.
vsrc src 0 pulse(0 {vdd} 50p 15p 15p 110p 250p)
Rsrc src a {100*kr}
Npa b a vdd vdd pmos_lvt l=20n nfin=2
Nna b a vss vss nmos_lvt l=20n nfin=2
Cb b vss {0.15f*kc}
Npb ckin b vdd vdd pmos_lvt l=20n nfin=2
Nnb ckin b vss vss nmos_lvt l=20n nfin=2
Cckin ckin vss {0.15f*kc}
xrx ckin ckr vdd vss rx
xckl ckr vdd vss gload

* STATIC CONTROLS
xhi vss hi vdd vss fine_drv
xlo vdd lo vdd vss fine_drv
xpg ckr hi lo p0 pr vdd vss pgen
xprl pr vdd vss gload

* MIRROR OUTPUT
* Every copy enters at unit a and leaves through unit b, so p0 carries 35 entry gates as in the core.
* Copy 0 has unit m between them, and u is taken from a to m.
xa0 hi p0 hi za0 ta0 vdd vss cunit
xta0 ta0 vdd vss tapload
xm0 za0 p0 lo zm0 tm0 vdd vss cunit
xtm0 tm0 vdd vss tapload
xb0 zm0 p0 lo i0 tb0 vdd vss cunit
xtb0 tb0 vdd vss tapload
xa1 hi p0 hi za1 ta1 vdd vss cunit
xta1 ta1 vdd vss tapload
xb1 za1 p0 lo i1 tb1 vdd vss cunit
xtb1 tb1 vdd vss tapload
xa2 hi p0 hi za2 ta2 vdd vss cunit
xta2 ta2 vdd vss tapload
xb2 za2 p0 lo i2 tb2 vdd vss cunit
xtb2 tb2 vdd vss tapload
xa3 hi p0 hi za3 ta3 vdd vss cunit
xta3 ta3 vdd vss tapload
xb3 za3 p0 lo i3 tb3 vdd vss cunit
xtb3 tb3 vdd vss tapload
xa4 hi p0 hi za4 ta4 vdd vss cunit
xta4 ta4 vdd vss tapload
xb4 za4 p0 lo i4 tb4 vdd vss cunit
xtb4 tb4 vdd vss tapload
xa5 hi p0 hi za5 ta5 vdd vss cunit
xta5 ta5 vdd vss tapload
xb5 za5 p0 lo i5 tb5 vdd vss cunit
xtb5 tb5 vdd vss tapload
xa6 hi p0 hi za6 ta6 vdd vss cunit
xta6 ta6 vdd vss tapload
xb6 za6 p0 lo i6 tb6 vdd vss cunit
xtb6 tb6 vdd vss tapload
xa7 hi p0 hi za7 ta7 vdd vss cunit
xta7 ta7 vdd vss tapload
xb7 za7 p0 lo i7 tb7 vdd vss cunit
xtb7 tb7 vdd vss tapload
xa8 hi p0 hi za8 ta8 vdd vss cunit
xta8 ta8 vdd vss tapload
xb8 za8 p0 lo i8 tb8 vdd vss cunit
xtb8 tb8 vdd vss tapload
xa9 hi p0 hi za9 ta9 vdd vss cunit
xta9 ta9 vdd vss tapload
xb9 za9 p0 lo i9 tb9 vdd vss cunit
xtb9 tb9 vdd vss tapload
xa10 hi p0 hi za10 ta10 vdd vss cunit
xta10 ta10 vdd vss tapload
xb10 za10 p0 lo i10 tb10 vdd vss cunit
xtb10 tb10 vdd vss tapload
xa11 hi p0 hi za11 ta11 vdd vss cunit
xta11 ta11 vdd vss tapload
xb11 za11 p0 lo i11 tb11 vdd vss cunit
xtb11 tb11 vdd vss tapload
xa12 hi p0 hi za12 ta12 vdd vss cunit
xta12 ta12 vdd vss tapload
xb12 za12 p0 lo i12 tb12 vdd vss cunit
xtb12 tb12 vdd vss tapload
xa13 hi p0 hi za13 ta13 vdd vss cunit
xta13 ta13 vdd vss tapload
xb13 za13 p0 lo i13 tb13 vdd vss cunit
xtb13 tb13 vdd vss tapload
xa14 hi p0 hi za14 ta14 vdd vss cunit
xta14 ta14 vdd vss tapload
xb14 za14 p0 lo i14 tb14 vdd vss cunit
xtb14 tb14 vdd vss tapload
xa15 hi p0 hi za15 ta15 vdd vss cunit
xta15 ta15 vdd vss tapload
xb15 za15 p0 lo i15 tb15 vdd vss cunit
xtb15 tb15 vdd vss tapload
xa16 hi p0 hi za16 ta16 vdd vss cunit
xta16 ta16 vdd vss tapload
xb16 za16 p0 lo i16 tb16 vdd vss cunit
xtb16 tb16 vdd vss tapload

* FINE STAGES
* Copy k has its first k loads on. Every code line has its own driver, as from the register.
xd0_0 vdd l0_0 vdd vss fine_drv
xd0_1 vdd l0_1 vdd vss fine_drv
xd0_2 vdd l0_2 vdd vss fine_drv
xd0_3 vdd l0_3 vdd vss fine_drv
xd0_4 vdd l0_4 vdd vss fine_drv
xd0_5 vdd l0_5 vdd vss fine_drv
xd0_6 vdd l0_6 vdd vss fine_drv
xd0_7 vdd l0_7 vdd vss fine_drv
xd0_8 vdd l0_8 vdd vss fine_drv
xd0_9 vdd l0_9 vdd vss fine_drv
xd0_10 vdd l0_10 vdd vss fine_drv
xd0_11 vdd l0_11 vdd vss fine_drv
xd0_12 vdd l0_12 vdd vss fine_drv
xd0_13 vdd l0_13 vdd vss fine_drv
xd0_14 vdd l0_14 vdd vss fine_drv
xd0_15 vdd l0_15 vdd vss fine_drv
xf0 i0 l0_0 l0_1 l0_2 l0_3 l0_4 l0_5 l0_6 l0_7 l0_8 l0_9 l0_10 l0_11 l0_12 l0_13 l0_14 l0_15 o0 vdd vss fstage
xg0_0 o0 vdd vss gload
xg0_1 o0 vdd vss gload
xg0_2 o0 vdd vss gload
xg0_3 o0 vdd vss gload
xd1_0 vss l1_0 vdd vss fine_drv
xd1_1 vdd l1_1 vdd vss fine_drv
xd1_2 vdd l1_2 vdd vss fine_drv
xd1_3 vdd l1_3 vdd vss fine_drv
xd1_4 vdd l1_4 vdd vss fine_drv
xd1_5 vdd l1_5 vdd vss fine_drv
xd1_6 vdd l1_6 vdd vss fine_drv
xd1_7 vdd l1_7 vdd vss fine_drv
xd1_8 vdd l1_8 vdd vss fine_drv
xd1_9 vdd l1_9 vdd vss fine_drv
xd1_10 vdd l1_10 vdd vss fine_drv
xd1_11 vdd l1_11 vdd vss fine_drv
xd1_12 vdd l1_12 vdd vss fine_drv
xd1_13 vdd l1_13 vdd vss fine_drv
xd1_14 vdd l1_14 vdd vss fine_drv
xd1_15 vdd l1_15 vdd vss fine_drv
xf1 i1 l1_0 l1_1 l1_2 l1_3 l1_4 l1_5 l1_6 l1_7 l1_8 l1_9 l1_10 l1_11 l1_12 l1_13 l1_14 l1_15 o1 vdd vss fstage
xg1_0 o1 vdd vss gload
xg1_1 o1 vdd vss gload
xg1_2 o1 vdd vss gload
xg1_3 o1 vdd vss gload
xd2_0 vss l2_0 vdd vss fine_drv
xd2_1 vss l2_1 vdd vss fine_drv
xd2_2 vdd l2_2 vdd vss fine_drv
xd2_3 vdd l2_3 vdd vss fine_drv
xd2_4 vdd l2_4 vdd vss fine_drv
xd2_5 vdd l2_5 vdd vss fine_drv
xd2_6 vdd l2_6 vdd vss fine_drv
xd2_7 vdd l2_7 vdd vss fine_drv
xd2_8 vdd l2_8 vdd vss fine_drv
xd2_9 vdd l2_9 vdd vss fine_drv
xd2_10 vdd l2_10 vdd vss fine_drv
xd2_11 vdd l2_11 vdd vss fine_drv
xd2_12 vdd l2_12 vdd vss fine_drv
xd2_13 vdd l2_13 vdd vss fine_drv
xd2_14 vdd l2_14 vdd vss fine_drv
xd2_15 vdd l2_15 vdd vss fine_drv
xf2 i2 l2_0 l2_1 l2_2 l2_3 l2_4 l2_5 l2_6 l2_7 l2_8 l2_9 l2_10 l2_11 l2_12 l2_13 l2_14 l2_15 o2 vdd vss fstage
xg2_0 o2 vdd vss gload
xg2_1 o2 vdd vss gload
xg2_2 o2 vdd vss gload
xg2_3 o2 vdd vss gload
xd3_0 vss l3_0 vdd vss fine_drv
xd3_1 vss l3_1 vdd vss fine_drv
xd3_2 vss l3_2 vdd vss fine_drv
xd3_3 vdd l3_3 vdd vss fine_drv
xd3_4 vdd l3_4 vdd vss fine_drv
xd3_5 vdd l3_5 vdd vss fine_drv
xd3_6 vdd l3_6 vdd vss fine_drv
xd3_7 vdd l3_7 vdd vss fine_drv
xd3_8 vdd l3_8 vdd vss fine_drv
xd3_9 vdd l3_9 vdd vss fine_drv
xd3_10 vdd l3_10 vdd vss fine_drv
xd3_11 vdd l3_11 vdd vss fine_drv
xd3_12 vdd l3_12 vdd vss fine_drv
xd3_13 vdd l3_13 vdd vss fine_drv
xd3_14 vdd l3_14 vdd vss fine_drv
xd3_15 vdd l3_15 vdd vss fine_drv
xf3 i3 l3_0 l3_1 l3_2 l3_3 l3_4 l3_5 l3_6 l3_7 l3_8 l3_9 l3_10 l3_11 l3_12 l3_13 l3_14 l3_15 o3 vdd vss fstage
xg3_0 o3 vdd vss gload
xg3_1 o3 vdd vss gload
xg3_2 o3 vdd vss gload
xg3_3 o3 vdd vss gload
xd4_0 vss l4_0 vdd vss fine_drv
xd4_1 vss l4_1 vdd vss fine_drv
xd4_2 vss l4_2 vdd vss fine_drv
xd4_3 vss l4_3 vdd vss fine_drv
xd4_4 vdd l4_4 vdd vss fine_drv
xd4_5 vdd l4_5 vdd vss fine_drv
xd4_6 vdd l4_6 vdd vss fine_drv
xd4_7 vdd l4_7 vdd vss fine_drv
xd4_8 vdd l4_8 vdd vss fine_drv
xd4_9 vdd l4_9 vdd vss fine_drv
xd4_10 vdd l4_10 vdd vss fine_drv
xd4_11 vdd l4_11 vdd vss fine_drv
xd4_12 vdd l4_12 vdd vss fine_drv
xd4_13 vdd l4_13 vdd vss fine_drv
xd4_14 vdd l4_14 vdd vss fine_drv
xd4_15 vdd l4_15 vdd vss fine_drv
xf4 i4 l4_0 l4_1 l4_2 l4_3 l4_4 l4_5 l4_6 l4_7 l4_8 l4_9 l4_10 l4_11 l4_12 l4_13 l4_14 l4_15 o4 vdd vss fstage
xg4_0 o4 vdd vss gload
xg4_1 o4 vdd vss gload
xg4_2 o4 vdd vss gload
xg4_3 o4 vdd vss gload
xd5_0 vss l5_0 vdd vss fine_drv
xd5_1 vss l5_1 vdd vss fine_drv
xd5_2 vss l5_2 vdd vss fine_drv
xd5_3 vss l5_3 vdd vss fine_drv
xd5_4 vss l5_4 vdd vss fine_drv
xd5_5 vdd l5_5 vdd vss fine_drv
xd5_6 vdd l5_6 vdd vss fine_drv
xd5_7 vdd l5_7 vdd vss fine_drv
xd5_8 vdd l5_8 vdd vss fine_drv
xd5_9 vdd l5_9 vdd vss fine_drv
xd5_10 vdd l5_10 vdd vss fine_drv
xd5_11 vdd l5_11 vdd vss fine_drv
xd5_12 vdd l5_12 vdd vss fine_drv
xd5_13 vdd l5_13 vdd vss fine_drv
xd5_14 vdd l5_14 vdd vss fine_drv
xd5_15 vdd l5_15 vdd vss fine_drv
xf5 i5 l5_0 l5_1 l5_2 l5_3 l5_4 l5_5 l5_6 l5_7 l5_8 l5_9 l5_10 l5_11 l5_12 l5_13 l5_14 l5_15 o5 vdd vss fstage
xg5_0 o5 vdd vss gload
xg5_1 o5 vdd vss gload
xg5_2 o5 vdd vss gload
xg5_3 o5 vdd vss gload
xd6_0 vss l6_0 vdd vss fine_drv
xd6_1 vss l6_1 vdd vss fine_drv
xd6_2 vss l6_2 vdd vss fine_drv
xd6_3 vss l6_3 vdd vss fine_drv
xd6_4 vss l6_4 vdd vss fine_drv
xd6_5 vss l6_5 vdd vss fine_drv
xd6_6 vdd l6_6 vdd vss fine_drv
xd6_7 vdd l6_7 vdd vss fine_drv
xd6_8 vdd l6_8 vdd vss fine_drv
xd6_9 vdd l6_9 vdd vss fine_drv
xd6_10 vdd l6_10 vdd vss fine_drv
xd6_11 vdd l6_11 vdd vss fine_drv
xd6_12 vdd l6_12 vdd vss fine_drv
xd6_13 vdd l6_13 vdd vss fine_drv
xd6_14 vdd l6_14 vdd vss fine_drv
xd6_15 vdd l6_15 vdd vss fine_drv
xf6 i6 l6_0 l6_1 l6_2 l6_3 l6_4 l6_5 l6_6 l6_7 l6_8 l6_9 l6_10 l6_11 l6_12 l6_13 l6_14 l6_15 o6 vdd vss fstage
xg6_0 o6 vdd vss gload
xg6_1 o6 vdd vss gload
xg6_2 o6 vdd vss gload
xg6_3 o6 vdd vss gload
xd7_0 vss l7_0 vdd vss fine_drv
xd7_1 vss l7_1 vdd vss fine_drv
xd7_2 vss l7_2 vdd vss fine_drv
xd7_3 vss l7_3 vdd vss fine_drv
xd7_4 vss l7_4 vdd vss fine_drv
xd7_5 vss l7_5 vdd vss fine_drv
xd7_6 vss l7_6 vdd vss fine_drv
xd7_7 vdd l7_7 vdd vss fine_drv
xd7_8 vdd l7_8 vdd vss fine_drv
xd7_9 vdd l7_9 vdd vss fine_drv
xd7_10 vdd l7_10 vdd vss fine_drv
xd7_11 vdd l7_11 vdd vss fine_drv
xd7_12 vdd l7_12 vdd vss fine_drv
xd7_13 vdd l7_13 vdd vss fine_drv
xd7_14 vdd l7_14 vdd vss fine_drv
xd7_15 vdd l7_15 vdd vss fine_drv
xf7 i7 l7_0 l7_1 l7_2 l7_3 l7_4 l7_5 l7_6 l7_7 l7_8 l7_9 l7_10 l7_11 l7_12 l7_13 l7_14 l7_15 o7 vdd vss fstage
xg7_0 o7 vdd vss gload
xg7_1 o7 vdd vss gload
xg7_2 o7 vdd vss gload
xg7_3 o7 vdd vss gload
xd8_0 vss l8_0 vdd vss fine_drv
xd8_1 vss l8_1 vdd vss fine_drv
xd8_2 vss l8_2 vdd vss fine_drv
xd8_3 vss l8_3 vdd vss fine_drv
xd8_4 vss l8_4 vdd vss fine_drv
xd8_5 vss l8_5 vdd vss fine_drv
xd8_6 vss l8_6 vdd vss fine_drv
xd8_7 vss l8_7 vdd vss fine_drv
xd8_8 vdd l8_8 vdd vss fine_drv
xd8_9 vdd l8_9 vdd vss fine_drv
xd8_10 vdd l8_10 vdd vss fine_drv
xd8_11 vdd l8_11 vdd vss fine_drv
xd8_12 vdd l8_12 vdd vss fine_drv
xd8_13 vdd l8_13 vdd vss fine_drv
xd8_14 vdd l8_14 vdd vss fine_drv
xd8_15 vdd l8_15 vdd vss fine_drv
xf8 i8 l8_0 l8_1 l8_2 l8_3 l8_4 l8_5 l8_6 l8_7 l8_8 l8_9 l8_10 l8_11 l8_12 l8_13 l8_14 l8_15 o8 vdd vss fstage
xg8_0 o8 vdd vss gload
xg8_1 o8 vdd vss gload
xg8_2 o8 vdd vss gload
xg8_3 o8 vdd vss gload
xd9_0 vss l9_0 vdd vss fine_drv
xd9_1 vss l9_1 vdd vss fine_drv
xd9_2 vss l9_2 vdd vss fine_drv
xd9_3 vss l9_3 vdd vss fine_drv
xd9_4 vss l9_4 vdd vss fine_drv
xd9_5 vss l9_5 vdd vss fine_drv
xd9_6 vss l9_6 vdd vss fine_drv
xd9_7 vss l9_7 vdd vss fine_drv
xd9_8 vss l9_8 vdd vss fine_drv
xd9_9 vdd l9_9 vdd vss fine_drv
xd9_10 vdd l9_10 vdd vss fine_drv
xd9_11 vdd l9_11 vdd vss fine_drv
xd9_12 vdd l9_12 vdd vss fine_drv
xd9_13 vdd l9_13 vdd vss fine_drv
xd9_14 vdd l9_14 vdd vss fine_drv
xd9_15 vdd l9_15 vdd vss fine_drv
xf9 i9 l9_0 l9_1 l9_2 l9_3 l9_4 l9_5 l9_6 l9_7 l9_8 l9_9 l9_10 l9_11 l9_12 l9_13 l9_14 l9_15 o9 vdd vss fstage
xg9_0 o9 vdd vss gload
xg9_1 o9 vdd vss gload
xg9_2 o9 vdd vss gload
xg9_3 o9 vdd vss gload
xd10_0 vss l10_0 vdd vss fine_drv
xd10_1 vss l10_1 vdd vss fine_drv
xd10_2 vss l10_2 vdd vss fine_drv
xd10_3 vss l10_3 vdd vss fine_drv
xd10_4 vss l10_4 vdd vss fine_drv
xd10_5 vss l10_5 vdd vss fine_drv
xd10_6 vss l10_6 vdd vss fine_drv
xd10_7 vss l10_7 vdd vss fine_drv
xd10_8 vss l10_8 vdd vss fine_drv
xd10_9 vss l10_9 vdd vss fine_drv
xd10_10 vdd l10_10 vdd vss fine_drv
xd10_11 vdd l10_11 vdd vss fine_drv
xd10_12 vdd l10_12 vdd vss fine_drv
xd10_13 vdd l10_13 vdd vss fine_drv
xd10_14 vdd l10_14 vdd vss fine_drv
xd10_15 vdd l10_15 vdd vss fine_drv
xf10 i10 l10_0 l10_1 l10_2 l10_3 l10_4 l10_5 l10_6 l10_7 l10_8 l10_9 l10_10 l10_11 l10_12 l10_13 l10_14 l10_15 o10 vdd vss fstage
xg10_0 o10 vdd vss gload
xg10_1 o10 vdd vss gload
xg10_2 o10 vdd vss gload
xg10_3 o10 vdd vss gload
xd11_0 vss l11_0 vdd vss fine_drv
xd11_1 vss l11_1 vdd vss fine_drv
xd11_2 vss l11_2 vdd vss fine_drv
xd11_3 vss l11_3 vdd vss fine_drv
xd11_4 vss l11_4 vdd vss fine_drv
xd11_5 vss l11_5 vdd vss fine_drv
xd11_6 vss l11_6 vdd vss fine_drv
xd11_7 vss l11_7 vdd vss fine_drv
xd11_8 vss l11_8 vdd vss fine_drv
xd11_9 vss l11_9 vdd vss fine_drv
xd11_10 vss l11_10 vdd vss fine_drv
xd11_11 vdd l11_11 vdd vss fine_drv
xd11_12 vdd l11_12 vdd vss fine_drv
xd11_13 vdd l11_13 vdd vss fine_drv
xd11_14 vdd l11_14 vdd vss fine_drv
xd11_15 vdd l11_15 vdd vss fine_drv
xf11 i11 l11_0 l11_1 l11_2 l11_3 l11_4 l11_5 l11_6 l11_7 l11_8 l11_9 l11_10 l11_11 l11_12 l11_13 l11_14 l11_15 o11 vdd vss fstage
xg11_0 o11 vdd vss gload
xg11_1 o11 vdd vss gload
xg11_2 o11 vdd vss gload
xg11_3 o11 vdd vss gload
xd12_0 vss l12_0 vdd vss fine_drv
xd12_1 vss l12_1 vdd vss fine_drv
xd12_2 vss l12_2 vdd vss fine_drv
xd12_3 vss l12_3 vdd vss fine_drv
xd12_4 vss l12_4 vdd vss fine_drv
xd12_5 vss l12_5 vdd vss fine_drv
xd12_6 vss l12_6 vdd vss fine_drv
xd12_7 vss l12_7 vdd vss fine_drv
xd12_8 vss l12_8 vdd vss fine_drv
xd12_9 vss l12_9 vdd vss fine_drv
xd12_10 vss l12_10 vdd vss fine_drv
xd12_11 vss l12_11 vdd vss fine_drv
xd12_12 vdd l12_12 vdd vss fine_drv
xd12_13 vdd l12_13 vdd vss fine_drv
xd12_14 vdd l12_14 vdd vss fine_drv
xd12_15 vdd l12_15 vdd vss fine_drv
xf12 i12 l12_0 l12_1 l12_2 l12_3 l12_4 l12_5 l12_6 l12_7 l12_8 l12_9 l12_10 l12_11 l12_12 l12_13 l12_14 l12_15 o12 vdd vss fstage
xg12_0 o12 vdd vss gload
xg12_1 o12 vdd vss gload
xg12_2 o12 vdd vss gload
xg12_3 o12 vdd vss gload
xd13_0 vss l13_0 vdd vss fine_drv
xd13_1 vss l13_1 vdd vss fine_drv
xd13_2 vss l13_2 vdd vss fine_drv
xd13_3 vss l13_3 vdd vss fine_drv
xd13_4 vss l13_4 vdd vss fine_drv
xd13_5 vss l13_5 vdd vss fine_drv
xd13_6 vss l13_6 vdd vss fine_drv
xd13_7 vss l13_7 vdd vss fine_drv
xd13_8 vss l13_8 vdd vss fine_drv
xd13_9 vss l13_9 vdd vss fine_drv
xd13_10 vss l13_10 vdd vss fine_drv
xd13_11 vss l13_11 vdd vss fine_drv
xd13_12 vss l13_12 vdd vss fine_drv
xd13_13 vdd l13_13 vdd vss fine_drv
xd13_14 vdd l13_14 vdd vss fine_drv
xd13_15 vdd l13_15 vdd vss fine_drv
xf13 i13 l13_0 l13_1 l13_2 l13_3 l13_4 l13_5 l13_6 l13_7 l13_8 l13_9 l13_10 l13_11 l13_12 l13_13 l13_14 l13_15 o13 vdd vss fstage
xg13_0 o13 vdd vss gload
xg13_1 o13 vdd vss gload
xg13_2 o13 vdd vss gload
xg13_3 o13 vdd vss gload
xd14_0 vss l14_0 vdd vss fine_drv
xd14_1 vss l14_1 vdd vss fine_drv
xd14_2 vss l14_2 vdd vss fine_drv
xd14_3 vss l14_3 vdd vss fine_drv
xd14_4 vss l14_4 vdd vss fine_drv
xd14_5 vss l14_5 vdd vss fine_drv
xd14_6 vss l14_6 vdd vss fine_drv
xd14_7 vss l14_7 vdd vss fine_drv
xd14_8 vss l14_8 vdd vss fine_drv
xd14_9 vss l14_9 vdd vss fine_drv
xd14_10 vss l14_10 vdd vss fine_drv
xd14_11 vss l14_11 vdd vss fine_drv
xd14_12 vss l14_12 vdd vss fine_drv
xd14_13 vss l14_13 vdd vss fine_drv
xd14_14 vdd l14_14 vdd vss fine_drv
xd14_15 vdd l14_15 vdd vss fine_drv
xf14 i14 l14_0 l14_1 l14_2 l14_3 l14_4 l14_5 l14_6 l14_7 l14_8 l14_9 l14_10 l14_11 l14_12 l14_13 l14_14 l14_15 o14 vdd vss fstage
xg14_0 o14 vdd vss gload
xg14_1 o14 vdd vss gload
xg14_2 o14 vdd vss gload
xg14_3 o14 vdd vss gload
xd15_0 vss l15_0 vdd vss fine_drv
xd15_1 vss l15_1 vdd vss fine_drv
xd15_2 vss l15_2 vdd vss fine_drv
xd15_3 vss l15_3 vdd vss fine_drv
xd15_4 vss l15_4 vdd vss fine_drv
xd15_5 vss l15_5 vdd vss fine_drv
xd15_6 vss l15_6 vdd vss fine_drv
xd15_7 vss l15_7 vdd vss fine_drv
xd15_8 vss l15_8 vdd vss fine_drv
xd15_9 vss l15_9 vdd vss fine_drv
xd15_10 vss l15_10 vdd vss fine_drv
xd15_11 vss l15_11 vdd vss fine_drv
xd15_12 vss l15_12 vdd vss fine_drv
xd15_13 vss l15_13 vdd vss fine_drv
xd15_14 vss l15_14 vdd vss fine_drv
xd15_15 vdd l15_15 vdd vss fine_drv
xf15 i15 l15_0 l15_1 l15_2 l15_3 l15_4 l15_5 l15_6 l15_7 l15_8 l15_9 l15_10 l15_11 l15_12 l15_13 l15_14 l15_15 o15 vdd vss fstage
xg15_0 o15 vdd vss gload
xg15_1 o15 vdd vss gload
xg15_2 o15 vdd vss gload
xg15_3 o15 vdd vss gload
xd16_0 vss l16_0 vdd vss fine_drv
xd16_1 vss l16_1 vdd vss fine_drv
xd16_2 vss l16_2 vdd vss fine_drv
xd16_3 vss l16_3 vdd vss fine_drv
xd16_4 vss l16_4 vdd vss fine_drv
xd16_5 vss l16_5 vdd vss fine_drv
xd16_6 vss l16_6 vdd vss fine_drv
xd16_7 vss l16_7 vdd vss fine_drv
xd16_8 vss l16_8 vdd vss fine_drv
xd16_9 vss l16_9 vdd vss fine_drv
xd16_10 vss l16_10 vdd vss fine_drv
xd16_11 vss l16_11 vdd vss fine_drv
xd16_12 vss l16_12 vdd vss fine_drv
xd16_13 vss l16_13 vdd vss fine_drv
xd16_14 vss l16_14 vdd vss fine_drv
xd16_15 vss l16_15 vdd vss fine_drv
xf16 i16 l16_0 l16_1 l16_2 l16_3 l16_4 l16_5 l16_6 l16_7 l16_8 l16_9 l16_10 l16_11 l16_12 l16_13 l16_14 l16_15 o16 vdd vss fstage
xg16_0 o16 vdd vss gload
xg16_1 o16 vdd vss gload
xg16_2 o16 vdd vss gload
xg16_3 o16 vdd vss gload

.subckt fine_drv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=1
Nn out in vss vss nmos_lvt l=20n nfin=1
Co out vss {0.15f*kc}
.ends

.options method=trap
.tran 1p 600p 0 1p uic

* MEASUREMENTS
* The run starts from zero node voltages, so only the second pulse, after 300 ps, is measured.
.meas tran d0 trig v(i0) val={vdd/2} fall=1 td=300p targ v(o0) val={vdd/2} rise=1 td=300p
.meas tran d1 trig v(i1) val={vdd/2} fall=1 td=300p targ v(o1) val={vdd/2} rise=1 td=300p
.meas tran d2 trig v(i2) val={vdd/2} fall=1 td=300p targ v(o2) val={vdd/2} rise=1 td=300p
.meas tran d3 trig v(i3) val={vdd/2} fall=1 td=300p targ v(o3) val={vdd/2} rise=1 td=300p
.meas tran d4 trig v(i4) val={vdd/2} fall=1 td=300p targ v(o4) val={vdd/2} rise=1 td=300p
.meas tran d5 trig v(i5) val={vdd/2} fall=1 td=300p targ v(o5) val={vdd/2} rise=1 td=300p
.meas tran d6 trig v(i6) val={vdd/2} fall=1 td=300p targ v(o6) val={vdd/2} rise=1 td=300p
.meas tran d7 trig v(i7) val={vdd/2} fall=1 td=300p targ v(o7) val={vdd/2} rise=1 td=300p
.meas tran d8 trig v(i8) val={vdd/2} fall=1 td=300p targ v(o8) val={vdd/2} rise=1 td=300p
.meas tran d9 trig v(i9) val={vdd/2} fall=1 td=300p targ v(o9) val={vdd/2} rise=1 td=300p
.meas tran d10 trig v(i10) val={vdd/2} fall=1 td=300p targ v(o10) val={vdd/2} rise=1 td=300p
.meas tran d11 trig v(i11) val={vdd/2} fall=1 td=300p targ v(o11) val={vdd/2} rise=1 td=300p
.meas tran d12 trig v(i12) val={vdd/2} fall=1 td=300p targ v(o12) val={vdd/2} rise=1 td=300p
.meas tran d13 trig v(i13) val={vdd/2} fall=1 td=300p targ v(o13) val={vdd/2} rise=1 td=300p
.meas tran d14 trig v(i14) val={vdd/2} fall=1 td=300p targ v(o14) val={vdd/2} rise=1 td=300p
.meas tran d15 trig v(i15) val={vdd/2} fall=1 td=300p targ v(o15) val={vdd/2} rise=1 td=300p
.meas tran d16 trig v(i16) val={vdd/2} fall=1 td=300p targ v(o16) val={vdd/2} rise=1 td=300p
.meas tran u trig v(za0) val={vdd/2} fall=1 td=300p targ v(zm0) val={vdd/2} fall=1 td=300p
.meas tran win trig v(i0) val={vdd/2} fall=1 td=300p targ v(i0) val={vdd/2} rise=1 td=300p
.meas tran wout0 trig v(o0) val={vdd/2} rise=1 td=300p targ v(o0) val={vdd/2} fall=1 td=300p
.meas tran wout16 trig v(o16) val={vdd/2} rise=1 td=300p targ v(o16) val={vdd/2} fall=1 td=300p
.meas tran st1 param='d1-d0'
.meas tran st2 param='d2-d1'
.meas tran st3 param='d3-d2'
.meas tran st4 param='d4-d3'
.meas tran st5 param='d5-d4'
.meas tran st6 param='d6-d5'
.meas tran st7 param='d7-d6'
.meas tran st8 param='d8-d7'
.meas tran st9 param='d9-d8'
.meas tran st10 param='d10-d9'
.meas tran st11 param='d11-d10'
.meas tran st12 param='d12-d11'
.meas tran st13 param='d13-d12'
.meas tran st14 param='d14-d13'
.meas tran st15 param='d15-d14'
.meas tran st16 param='d16-d15'
.meas tran stmin param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(st1,st2),st3),st4),st5),st6),st7),st8),st9),st10),st11),st12),st13),st14),st15),st16)'
.meas tran stmax param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(st1,st2),st3),st4),st5),st6),st7),st8),st9),st10),st11),st12),st13),st14),st15),st16)'
.meas tran u_ps param='u*1e12'
.meas tran d0_ps param='d0*1e12'
.meas tran span_ps param='(d16-d0)*1e12'
.meas tran s_ps param='(d16-d0)*1e12/16'
.meas tran span_units param='(d16-d0)/u'
.meas tran step_min_ps param='stmin*1e12'
.meas tran step_max_ps param='stmax*1e12'
.meas tran width_in_ps param='win*1e12'
.meas tran width_out0_ps param='wout0*1e12'
.meas tran width_out16_ps param='wout16*1e12'
.end
