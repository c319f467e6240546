sapd: decision against the delay of d behind clk
vdd vdd 0 {vdd}
vss vss 0 0

* DELAY SWEEP
* Copy i gets d at delta_i after clk in the second cycle and the opposite decision in the
* first, so every copy must flip its output. Each input has its own 100 ohm source and
* two inverters.
vc0 c0_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd0 d0_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.000p 0 362.000p {vdd} 472.000p {vdd} 487.000p 0)
Rc0 c0_s c0_a {100*kr}
xc0_1 c0_a c0_b vdd vss sapd_inv
xc0_2 c0_b c0 vdd vss sapd_inv
Rd0 d0_s d0_a {100*kr}
xd0_1 d0_a d0_b vdd vss sapd_inv
xd0_2 d0_b d0 vdd vss sapd_inv
xpd0 c0 d0 late0 vdd vss sapd
xl0 late0 vdd vss gload
vc1 c1_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd1 d1_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.120p 0 362.120p {vdd} 472.120p {vdd} 487.120p 0)
Rc1 c1_s c1_a {100*kr}
xc1_1 c1_a c1_b vdd vss sapd_inv
xc1_2 c1_b c1 vdd vss sapd_inv
Rd1 d1_s d1_a {100*kr}
xd1_1 d1_a d1_b vdd vss sapd_inv
xd1_2 d1_b d1 vdd vss sapd_inv
xpd1 c1 d1 late1 vdd vss sapd
xl1 late1 vdd vss gload
vc2 c2_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd2 d2_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.250p 0 362.250p {vdd} 472.250p {vdd} 487.250p 0)
Rc2 c2_s c2_a {100*kr}
xc2_1 c2_a c2_b vdd vss sapd_inv
xc2_2 c2_b c2 vdd vss sapd_inv
Rd2 d2_s d2_a {100*kr}
xd2_1 d2_a d2_b vdd vss sapd_inv
xd2_2 d2_b d2 vdd vss sapd_inv
xpd2 c2 d2 late2 vdd vss sapd
xl2 late2 vdd vss gload
vc3 c3_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd3 d3_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.380p 0 362.380p {vdd} 472.380p {vdd} 487.380p 0)
Rc3 c3_s c3_a {100*kr}
xc3_1 c3_a c3_b vdd vss sapd_inv
xc3_2 c3_b c3 vdd vss sapd_inv
Rd3 d3_s d3_a {100*kr}
xd3_1 d3_a d3_b vdd vss sapd_inv
xd3_2 d3_b d3 vdd vss sapd_inv
xpd3 c3 d3 late3 vdd vss sapd
xl3 late3 vdd vss gload
vc4 c4_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd4 d4_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.500p 0 362.500p {vdd} 472.500p {vdd} 487.500p 0)
Rc4 c4_s c4_a {100*kr}
xc4_1 c4_a c4_b vdd vss sapd_inv
xc4_2 c4_b c4 vdd vss sapd_inv
Rd4 d4_s d4_a {100*kr}
xd4_1 d4_a d4_b vdd vss sapd_inv
xd4_2 d4_b d4 vdd vss sapd_inv
xpd4 c4 d4 late4 vdd vss sapd
xl4 late4 vdd vss gload
vc5 c5_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd5 d5_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.620p 0 362.620p {vdd} 472.620p {vdd} 487.620p 0)
Rc5 c5_s c5_a {100*kr}
xc5_1 c5_a c5_b vdd vss sapd_inv
xc5_2 c5_b c5 vdd vss sapd_inv
Rd5 d5_s d5_a {100*kr}
xd5_1 d5_a d5_b vdd vss sapd_inv
xd5_2 d5_b d5 vdd vss sapd_inv
xpd5 c5 d5 late5 vdd vss sapd
xl5 late5 vdd vss gload
vc6 c6_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd6 d6_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.750p 0 362.750p {vdd} 472.750p {vdd} 487.750p 0)
Rc6 c6_s c6_a {100*kr}
xc6_1 c6_a c6_b vdd vss sapd_inv
xc6_2 c6_b c6 vdd vss sapd_inv
Rd6 d6_s d6_a {100*kr}
xd6_1 d6_a d6_b vdd vss sapd_inv
xd6_2 d6_b d6 vdd vss sapd_inv
xpd6 c6 d6 late6 vdd vss sapd
xl6 late6 vdd vss gload
vc7 c7_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd7 d7_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 347.880p 0 362.880p {vdd} 472.880p {vdd} 487.880p 0)
Rc7 c7_s c7_a {100*kr}
xc7_1 c7_a c7_b vdd vss sapd_inv
xc7_2 c7_b c7 vdd vss sapd_inv
Rd7 d7_s d7_a {100*kr}
xd7_1 d7_a d7_b vdd vss sapd_inv
xd7_2 d7_b d7 vdd vss sapd_inv
xpd7 c7 d7 late7 vdd vss sapd
xl7 late7 vdd vss gload
vc8 c8_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd8 d8_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.000p 0 363.000p {vdd} 473.000p {vdd} 488.000p 0)
Rc8 c8_s c8_a {100*kr}
xc8_1 c8_a c8_b vdd vss sapd_inv
xc8_2 c8_b c8 vdd vss sapd_inv
Rd8 d8_s d8_a {100*kr}
xd8_1 d8_a d8_b vdd vss sapd_inv
xd8_2 d8_b d8 vdd vss sapd_inv
xpd8 c8 d8 late8 vdd vss sapd
xl8 late8 vdd vss gload
vc9 c9_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd9 d9_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.120p 0 363.120p {vdd} 473.120p {vdd} 488.120p 0)
Rc9 c9_s c9_a {100*kr}
xc9_1 c9_a c9_b vdd vss sapd_inv
xc9_2 c9_b c9 vdd vss sapd_inv
Rd9 d9_s d9_a {100*kr}
xd9_1 d9_a d9_b vdd vss sapd_inv
xd9_2 d9_b d9 vdd vss sapd_inv
xpd9 c9 d9 late9 vdd vss sapd
xl9 late9 vdd vss gload
vc10 c10_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd10 d10_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.250p 0 363.250p {vdd} 473.250p {vdd} 488.250p 0)
Rc10 c10_s c10_a {100*kr}
xc10_1 c10_a c10_b vdd vss sapd_inv
xc10_2 c10_b c10 vdd vss sapd_inv
Rd10 d10_s d10_a {100*kr}
xd10_1 d10_a d10_b vdd vss sapd_inv
xd10_2 d10_b d10 vdd vss sapd_inv
xpd10 c10 d10 late10 vdd vss sapd
xl10 late10 vdd vss gload
vc11 c11_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd11 d11_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.380p 0 363.380p {vdd} 473.380p {vdd} 488.380p 0)
Rc11 c11_s c11_a {100*kr}
xc11_1 c11_a c11_b vdd vss sapd_inv
xc11_2 c11_b c11 vdd vss sapd_inv
Rd11 d11_s d11_a {100*kr}
xd11_1 d11_a d11_b vdd vss sapd_inv
xd11_2 d11_b d11 vdd vss sapd_inv
xpd11 c11 d11 late11 vdd vss sapd
xl11 late11 vdd vss gload
vc12 c12_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd12 d12_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.500p 0 363.500p {vdd} 473.500p {vdd} 488.500p 0)
Rc12 c12_s c12_a {100*kr}
xc12_1 c12_a c12_b vdd vss sapd_inv
xc12_2 c12_b c12 vdd vss sapd_inv
Rd12 d12_s d12_a {100*kr}
xd12_1 d12_a d12_b vdd vss sapd_inv
xd12_2 d12_b d12 vdd vss sapd_inv
xpd12 c12 d12 late12 vdd vss sapd
xl12 late12 vdd vss gload
vc13 c13_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd13 d13_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.620p 0 363.620p {vdd} 473.620p {vdd} 488.620p 0)
Rc13 c13_s c13_a {100*kr}
xc13_1 c13_a c13_b vdd vss sapd_inv
xc13_2 c13_b c13 vdd vss sapd_inv
Rd13 d13_s d13_a {100*kr}
xd13_1 d13_a d13_b vdd vss sapd_inv
xd13_2 d13_b d13 vdd vss sapd_inv
xpd13 c13 d13 late13 vdd vss sapd
xl13 late13 vdd vss gload
vc14 c14_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd14 d14_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.750p 0 363.750p {vdd} 473.750p {vdd} 488.750p 0)
Rc14 c14_s c14_a {100*kr}
xc14_1 c14_a c14_b vdd vss sapd_inv
xc14_2 c14_b c14 vdd vss sapd_inv
Rd14 d14_s d14_a {100*kr}
xd14_1 d14_a d14_b vdd vss sapd_inv
xd14_2 d14_b d14 vdd vss sapd_inv
xpd14 c14 d14 late14 vdd vss sapd
xl14 late14 vdd vss gload
vc15 c15_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd15 d15_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 348.880p 0 363.880p {vdd} 473.880p {vdd} 488.880p 0)
Rc15 c15_s c15_a {100*kr}
xc15_1 c15_a c15_b vdd vss sapd_inv
xc15_2 c15_b c15 vdd vss sapd_inv
Rd15 d15_s d15_a {100*kr}
xd15_1 d15_a d15_b vdd vss sapd_inv
xd15_2 d15_b d15 vdd vss sapd_inv
xpd15 c15 d15 late15 vdd vss sapd
xl15 late15 vdd vss gload
vc16 c16_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd16 d16_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.000p 0 364.000p {vdd} 474.000p {vdd} 489.000p 0)
Rc16 c16_s c16_a {100*kr}
xc16_1 c16_a c16_b vdd vss sapd_inv
xc16_2 c16_b c16 vdd vss sapd_inv
Rd16 d16_s d16_a {100*kr}
xd16_1 d16_a d16_b vdd vss sapd_inv
xd16_2 d16_b d16 vdd vss sapd_inv
xpd16 c16 d16 late16 vdd vss sapd
xl16 late16 vdd vss gload
vc17 c17_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd17 d17_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.120p 0 364.120p {vdd} 474.120p {vdd} 489.120p 0)
Rc17 c17_s c17_a {100*kr}
xc17_1 c17_a c17_b vdd vss sapd_inv
xc17_2 c17_b c17 vdd vss sapd_inv
Rd17 d17_s d17_a {100*kr}
xd17_1 d17_a d17_b vdd vss sapd_inv
xd17_2 d17_b d17 vdd vss sapd_inv
xpd17 c17 d17 late17 vdd vss sapd
xl17 late17 vdd vss gload
vc18 c18_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd18 d18_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.250p 0 364.250p {vdd} 474.250p {vdd} 489.250p 0)
Rc18 c18_s c18_a {100*kr}
xc18_1 c18_a c18_b vdd vss sapd_inv
xc18_2 c18_b c18 vdd vss sapd_inv
Rd18 d18_s d18_a {100*kr}
xd18_1 d18_a d18_b vdd vss sapd_inv
xd18_2 d18_b d18 vdd vss sapd_inv
xpd18 c18 d18 late18 vdd vss sapd
xl18 late18 vdd vss gload
vc19 c19_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd19 d19_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.380p 0 364.380p {vdd} 474.380p {vdd} 489.380p 0)
Rc19 c19_s c19_a {100*kr}
xc19_1 c19_a c19_b vdd vss sapd_inv
xc19_2 c19_b c19 vdd vss sapd_inv
Rd19 d19_s d19_a {100*kr}
xd19_1 d19_a d19_b vdd vss sapd_inv
xd19_2 d19_b d19 vdd vss sapd_inv
xpd19 c19 d19 late19 vdd vss sapd
xl19 late19 vdd vss gload
vc20 c20_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd20 d20_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.500p 0 364.500p {vdd} 474.500p {vdd} 489.500p 0)
Rc20 c20_s c20_a {100*kr}
xc20_1 c20_a c20_b vdd vss sapd_inv
xc20_2 c20_b c20 vdd vss sapd_inv
Rd20 d20_s d20_a {100*kr}
xd20_1 d20_a d20_b vdd vss sapd_inv
xd20_2 d20_b d20 vdd vss sapd_inv
xpd20 c20 d20 late20 vdd vss sapd
xl20 late20 vdd vss gload
vc21 c21_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd21 d21_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.620p 0 364.620p {vdd} 474.620p {vdd} 489.620p 0)
Rc21 c21_s c21_a {100*kr}
xc21_1 c21_a c21_b vdd vss sapd_inv
xc21_2 c21_b c21 vdd vss sapd_inv
Rd21 d21_s d21_a {100*kr}
xd21_1 d21_a d21_b vdd vss sapd_inv
xd21_2 d21_b d21 vdd vss sapd_inv
xpd21 c21 d21 late21 vdd vss sapd
xl21 late21 vdd vss gload
vc22 c22_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd22 d22_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.750p 0 364.750p {vdd} 474.750p {vdd} 489.750p 0)
Rc22 c22_s c22_a {100*kr}
xc22_1 c22_a c22_b vdd vss sapd_inv
xc22_2 c22_b c22 vdd vss sapd_inv
Rd22 d22_s d22_a {100*kr}
xd22_1 d22_a d22_b vdd vss sapd_inv
xd22_2 d22_b d22 vdd vss sapd_inv
xpd22 c22 d22 late22 vdd vss sapd
xl22 late22 vdd vss gload
vc23 c23_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd23 d23_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 349.880p 0 364.880p {vdd} 474.880p {vdd} 489.880p 0)
Rc23 c23_s c23_a {100*kr}
xc23_1 c23_a c23_b vdd vss sapd_inv
xc23_2 c23_b c23 vdd vss sapd_inv
Rd23 d23_s d23_a {100*kr}
xd23_1 d23_a d23_b vdd vss sapd_inv
xd23_2 d23_b d23 vdd vss sapd_inv
xpd23 c23 d23 late23 vdd vss sapd
xl23 late23 vdd vss gload
vc24 c24_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd24 d24_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 255.000p {vdd} 270.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
Rc24 c24_s c24_a {100*kr}
xc24_1 c24_a c24_b vdd vss sapd_inv
xc24_2 c24_b c24 vdd vss sapd_inv
Rd24 d24_s d24_a {100*kr}
xd24_1 d24_a d24_b vdd vss sapd_inv
xd24_2 d24_b d24 vdd vss sapd_inv
xpd24 c24 d24 late24 vdd vss sapd
xl24 late24 vdd vss gload
vc25 c25_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd25 d25_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 350.120p 0 365.120p {vdd} 475.120p {vdd} 490.120p 0)
Rc25 c25_s c25_a {100*kr}
xc25_1 c25_a c25_b vdd vss sapd_inv
xc25_2 c25_b c25 vdd vss sapd_inv
Rd25 d25_s d25_a {100*kr}
xd25_1 d25_a d25_b vdd vss sapd_inv
xd25_2 d25_b d25 vdd vss sapd_inv
xpd25 c25 d25 late25 vdd vss sapd
xl25 late25 vdd vss gload
vc26 c26_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd26 d26_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 350.250p 0 365.250p {vdd} 475.250p {vdd} 490.250p 0)
Rc26 c26_s c26_a {100*kr}
xc26_1 c26_a c26_b vdd vss sapd_inv
xc26_2 c26_b c26 vdd vss sapd_inv
Rd26 d26_s d26_a {100*kr}
xd26_1 d26_a d26_b vdd vss sapd_inv
xd26_2 d26_b d26 vdd vss sapd_inv
xpd26 c26 d26 late26 vdd vss sapd
xl26 late26 vdd vss gload
vc27 c27_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd27 d27_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 350.380p 0 365.380p {vdd} 475.380p {vdd} 490.380p 0)
Rc27 c27_s c27_a {100*kr}
xc27_1 c27_a c27_b vdd vss sapd_inv
xc27_2 c27_b c27 vdd vss sapd_inv
Rd27 d27_s d27_a {100*kr}
xd27_1 d27_a d27_b vdd vss sapd_inv
xd27_2 d27_b d27 vdd vss sapd_inv
xpd27 c27 d27 late27 vdd vss sapd
xl27 late27 vdd vss gload
vc28 c28_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd28 d28_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 350.500p 0 365.500p {vdd} 475.500p {vdd} 490.500p 0)
Rc28 c28_s c28_a {100*kr}
xc28_1 c28_a c28_b vdd vss sapd_inv
xc28_2 c28_b c28 vdd vss sapd_inv
Rd28 d28_s d28_a {100*kr}
xd28_1 d28_a d28_b vdd vss sapd_inv
xd28_2 d28_b d28 vdd vss sapd_inv
xpd28 c28 d28 late28 vdd vss sapd
xl28 late28 vdd vss gload
vc29 c29_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd29 d29_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 350.620p 0 365.620p {vdd} 475.620p {vdd} 490.620p 0)
Rc29 c29_s c29_a {100*kr}
xc29_1 c29_a c29_b vdd vss sapd_inv
xc29_2 c29_b c29 vdd vss sapd_inv
Rd29 d29_s d29_a {100*kr}
xd29_1 d29_a d29_b vdd vss sapd_inv
xd29_2 d29_b d29 vdd vss sapd_inv
xpd29 c29 d29 late29 vdd vss sapd
xl29 late29 vdd vss gload
vc30 c30_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd30 d30_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 350.750p 0 365.750p {vdd} 475.750p {vdd} 490.750p 0)
Rc30 c30_s c30_a {100*kr}
xc30_1 c30_a c30_b vdd vss sapd_inv
xc30_2 c30_b c30 vdd vss sapd_inv
Rd30 d30_s d30_a {100*kr}
xd30_1 d30_a d30_b vdd vss sapd_inv
xd30_2 d30_b d30 vdd vss sapd_inv
xpd30 c30 d30 late30 vdd vss sapd
xl30 late30 vdd vss gload
vc31 c31_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd31 d31_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 350.880p 0 365.880p {vdd} 475.880p {vdd} 490.880p 0)
Rc31 c31_s c31_a {100*kr}
xc31_1 c31_a c31_b vdd vss sapd_inv
xc31_2 c31_b c31 vdd vss sapd_inv
Rd31 d31_s d31_a {100*kr}
xd31_1 d31_a d31_b vdd vss sapd_inv
xd31_2 d31_b d31 vdd vss sapd_inv
xpd31 c31 d31 late31 vdd vss sapd
xl31 late31 vdd vss gload
vc32 c32_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd32 d32_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.000p 0 366.000p {vdd} 476.000p {vdd} 491.000p 0)
Rc32 c32_s c32_a {100*kr}
xc32_1 c32_a c32_b vdd vss sapd_inv
xc32_2 c32_b c32 vdd vss sapd_inv
Rd32 d32_s d32_a {100*kr}
xd32_1 d32_a d32_b vdd vss sapd_inv
xd32_2 d32_b d32 vdd vss sapd_inv
xpd32 c32 d32 late32 vdd vss sapd
xl32 late32 vdd vss gload
vc33 c33_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd33 d33_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.120p 0 366.120p {vdd} 476.120p {vdd} 491.120p 0)
Rc33 c33_s c33_a {100*kr}
xc33_1 c33_a c33_b vdd vss sapd_inv
xc33_2 c33_b c33 vdd vss sapd_inv
Rd33 d33_s d33_a {100*kr}
xd33_1 d33_a d33_b vdd vss sapd_inv
xd33_2 d33_b d33 vdd vss sapd_inv
xpd33 c33 d33 late33 vdd vss sapd
xl33 late33 vdd vss gload
vc34 c34_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd34 d34_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.250p 0 366.250p {vdd} 476.250p {vdd} 491.250p 0)
Rc34 c34_s c34_a {100*kr}
xc34_1 c34_a c34_b vdd vss sapd_inv
xc34_2 c34_b c34 vdd vss sapd_inv
Rd34 d34_s d34_a {100*kr}
xd34_1 d34_a d34_b vdd vss sapd_inv
xd34_2 d34_b d34 vdd vss sapd_inv
xpd34 c34 d34 late34 vdd vss sapd
xl34 late34 vdd vss gload
vc35 c35_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd35 d35_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.380p 0 366.380p {vdd} 476.380p {vdd} 491.380p 0)
Rc35 c35_s c35_a {100*kr}
xc35_1 c35_a c35_b vdd vss sapd_inv
xc35_2 c35_b c35 vdd vss sapd_inv
Rd35 d35_s d35_a {100*kr}
xd35_1 d35_a d35_b vdd vss sapd_inv
xd35_2 d35_b d35 vdd vss sapd_inv
xpd35 c35 d35 late35 vdd vss sapd
xl35 late35 vdd vss gload
vc36 c36_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd36 d36_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.500p 0 366.500p {vdd} 476.500p {vdd} 491.500p 0)
Rc36 c36_s c36_a {100*kr}
xc36_1 c36_a c36_b vdd vss sapd_inv
xc36_2 c36_b c36 vdd vss sapd_inv
Rd36 d36_s d36_a {100*kr}
xd36_1 d36_a d36_b vdd vss sapd_inv
xd36_2 d36_b d36 vdd vss sapd_inv
xpd36 c36 d36 late36 vdd vss sapd
xl36 late36 vdd vss gload
vc37 c37_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd37 d37_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.620p 0 366.620p {vdd} 476.620p {vdd} 491.620p 0)
Rc37 c37_s c37_a {100*kr}
xc37_1 c37_a c37_b vdd vss sapd_inv
xc37_2 c37_b c37 vdd vss sapd_inv
Rd37 d37_s d37_a {100*kr}
xd37_1 d37_a d37_b vdd vss sapd_inv
xd37_2 d37_b d37 vdd vss sapd_inv
xpd37 c37 d37 late37 vdd vss sapd
xl37 late37 vdd vss gload
vc38 c38_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd38 d38_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.750p 0 366.750p {vdd} 476.750p {vdd} 491.750p 0)
Rc38 c38_s c38_a {100*kr}
xc38_1 c38_a c38_b vdd vss sapd_inv
xc38_2 c38_b c38 vdd vss sapd_inv
Rd38 d38_s d38_a {100*kr}
xd38_1 d38_a d38_b vdd vss sapd_inv
xd38_2 d38_b d38 vdd vss sapd_inv
xpd38 c38 d38 late38 vdd vss sapd
xl38 late38 vdd vss gload
vc39 c39_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd39 d39_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 351.880p 0 366.880p {vdd} 476.880p {vdd} 491.880p 0)
Rc39 c39_s c39_a {100*kr}
xc39_1 c39_a c39_b vdd vss sapd_inv
xc39_2 c39_b c39 vdd vss sapd_inv
Rd39 d39_s d39_a {100*kr}
xd39_1 d39_a d39_b vdd vss sapd_inv
xd39_2 d39_b d39 vdd vss sapd_inv
xpd39 c39 d39 late39 vdd vss sapd
xl39 late39 vdd vss gload
vc40 c40_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd40 d40_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.000p 0 367.000p {vdd} 477.000p {vdd} 492.000p 0)
Rc40 c40_s c40_a {100*kr}
xc40_1 c40_a c40_b vdd vss sapd_inv
xc40_2 c40_b c40 vdd vss sapd_inv
Rd40 d40_s d40_a {100*kr}
xd40_1 d40_a d40_b vdd vss sapd_inv
xd40_2 d40_b d40 vdd vss sapd_inv
xpd40 c40 d40 late40 vdd vss sapd
xl40 late40 vdd vss gload
vc41 c41_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd41 d41_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.120p 0 367.120p {vdd} 477.120p {vdd} 492.120p 0)
Rc41 c41_s c41_a {100*kr}
xc41_1 c41_a c41_b vdd vss sapd_inv
xc41_2 c41_b c41 vdd vss sapd_inv
Rd41 d41_s d41_a {100*kr}
xd41_1 d41_a d41_b vdd vss sapd_inv
xd41_2 d41_b d41 vdd vss sapd_inv
xpd41 c41 d41 late41 vdd vss sapd
xl41 late41 vdd vss gload
vc42 c42_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd42 d42_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.250p 0 367.250p {vdd} 477.250p {vdd} 492.250p 0)
Rc42 c42_s c42_a {100*kr}
xc42_1 c42_a c42_b vdd vss sapd_inv
xc42_2 c42_b c42 vdd vss sapd_inv
Rd42 d42_s d42_a {100*kr}
xd42_1 d42_a d42_b vdd vss sapd_inv
xd42_2 d42_b d42 vdd vss sapd_inv
xpd42 c42 d42 late42 vdd vss sapd
xl42 late42 vdd vss gload
vc43 c43_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd43 d43_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.380p 0 367.380p {vdd} 477.380p {vdd} 492.380p 0)
Rc43 c43_s c43_a {100*kr}
xc43_1 c43_a c43_b vdd vss sapd_inv
xc43_2 c43_b c43 vdd vss sapd_inv
Rd43 d43_s d43_a {100*kr}
xd43_1 d43_a d43_b vdd vss sapd_inv
xd43_2 d43_b d43 vdd vss sapd_inv
xpd43 c43 d43 late43 vdd vss sapd
xl43 late43 vdd vss gload
vc44 c44_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd44 d44_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.500p 0 367.500p {vdd} 477.500p {vdd} 492.500p 0)
Rc44 c44_s c44_a {100*kr}
xc44_1 c44_a c44_b vdd vss sapd_inv
xc44_2 c44_b c44 vdd vss sapd_inv
Rd44 d44_s d44_a {100*kr}
xd44_1 d44_a d44_b vdd vss sapd_inv
xd44_2 d44_b d44 vdd vss sapd_inv
xpd44 c44 d44 late44 vdd vss sapd
xl44 late44 vdd vss gload
vc45 c45_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd45 d45_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.620p 0 367.620p {vdd} 477.620p {vdd} 492.620p 0)
Rc45 c45_s c45_a {100*kr}
xc45_1 c45_a c45_b vdd vss sapd_inv
xc45_2 c45_b c45 vdd vss sapd_inv
Rd45 d45_s d45_a {100*kr}
xd45_1 d45_a d45_b vdd vss sapd_inv
xd45_2 d45_b d45 vdd vss sapd_inv
xpd45 c45 d45 late45 vdd vss sapd
xl45 late45 vdd vss gload
vc46 c46_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd46 d46_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.750p 0 367.750p {vdd} 477.750p {vdd} 492.750p 0)
Rc46 c46_s c46_a {100*kr}
xc46_1 c46_a c46_b vdd vss sapd_inv
xc46_2 c46_b c46 vdd vss sapd_inv
Rd46 d46_s d46_a {100*kr}
xd46_1 d46_a d46_b vdd vss sapd_inv
xd46_2 d46_b d46 vdd vss sapd_inv
xpd46 c46 d46 late46 vdd vss sapd
xl46 late46 vdd vss gload
vc47 c47_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd47 d47_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 352.880p 0 367.880p {vdd} 477.880p {vdd} 492.880p 0)
Rc47 c47_s c47_a {100*kr}
xc47_1 c47_a c47_b vdd vss sapd_inv
xc47_2 c47_b c47 vdd vss sapd_inv
Rd47 d47_s d47_a {100*kr}
xd47_1 d47_a d47_b vdd vss sapd_inv
xd47_2 d47_b d47 vdd vss sapd_inv
xpd47 c47 d47 late47 vdd vss sapd
xl47 late47 vdd vss gload
vc48 c48_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 225.000p {vdd} 240.000p 0 350.000p 0 365.000p {vdd} 475.000p {vdd} 490.000p 0)
vd48 d48_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 195.000p {vdd} 210.000p 0 353.000p 0 368.000p {vdd} 478.000p {vdd} 493.000p 0)
Rc48 c48_s c48_a {100*kr}
xc48_1 c48_a c48_b vdd vss sapd_inv
xc48_2 c48_b c48 vdd vss sapd_inv
Rd48 d48_s d48_a {100*kr}
xd48_1 d48_a d48_b vdd vss sapd_inv
xd48_2 d48_b d48 vdd vss sapd_inv
xpd48 c48 d48 late48 vdd vss sapd
xl48 late48 vdd vss gload

* PULSE CLOCK
* As the trim detector, clk is a 20 ps pulse, narrower than pm at any corner, and d a level.
* A d edge after the pulse must not change the decision, and 0.5 ps either side of clk must
* resolve.
vpc0 pc0_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 120.000p {vdd} 135.000p 0 350.000p 0 365.000p {vdd} 370.000p {vdd} 385.000p 0)
vpd0 pd0_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 145.000p {vdd} 160.000p 0 410.000p 0 425.000p {vdd} 485.000p {vdd} 500.000p 0)
Rpc0 pc0_s pc0_a {100*kr}
xpc0_1 pc0_a pc0_b vdd vss sapd_inv
xpc0_2 pc0_b pc0 vdd vss sapd_inv
Rpd0 pd0_s pd0_a {100*kr}
xpd0_1 pd0_a pd0_b vdd vss sapd_inv
xpd0_2 pd0_b pd0 vdd vss sapd_inv
xpt0 pc0 pd0 plate0 vdd vss sapd
xpl0 plate0 vdd vss gload
vpc1 pc1_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 120.000p {vdd} 135.000p 0 350.000p 0 365.000p {vdd} 370.000p {vdd} 385.000p 0)
vpd1 pd1_s 0 pwl(0 0 70.000p 0 85.000p {vdd} 145.000p {vdd} 160.000p 0 350.500p 0 365.500p {vdd} 425.500p {vdd} 440.500p 0)
Rpc1 pc1_s pc1_a {100*kr}
xpc1_1 pc1_a pc1_b vdd vss sapd_inv
xpc1_2 pc1_b pc1 vdd vss sapd_inv
Rpd1 pd1_s pd1_a {100*kr}
xpd1_1 pd1_a pd1_b vdd vss sapd_inv
xpd1_2 pd1_b pd1 vdd vss sapd_inv
xpt1 pc1 pd1 plate1 vdd vss sapd
xpl1 plate1 vdd vss gload
vpc2 pc2_s 0 pwl(0 0 100.000p 0 115.000p {vdd} 120.000p {vdd} 135.000p 0 350.000p 0 365.000p {vdd} 370.000p {vdd} 385.000p 0)
vpd2 pd2_s 0 pwl(0 0 130.000p 0 145.000p {vdd} 205.000p {vdd} 220.000p 0 349.500p 0 364.500p {vdd} 424.500p {vdd} 439.500p 0)
Rpc2 pc2_s pc2_a {100*kr}
xpc2_1 pc2_a pc2_b vdd vss sapd_inv
xpc2_2 pc2_b pc2 vdd vss sapd_inv
Rpd2 pd2_s pd2_a {100*kr}
xpd2_1 pd2_a pd2_b vdd vss sapd_inv
xpd2_2 pd2_b pd2 vdd vss sapd_inv
xpt2 pc2 pd2 plate2 vdd vss sapd
xpl2 plate2 vdd vss gload

.subckt sapd_inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Co out vss {0.15f*kc}
.ends

* The run starts from zero node voltages with every output latch at late = 0.
.ic v(xpd0.s)=0 v(xpd0.r)={vdd} v(xpd1.s)=0 v(xpd1.r)={vdd} v(xpd2.s)=0 v(xpd2.r)={vdd} v(xpd3.s)=0 v(xpd3.r)={vdd}
.ic v(xpd4.s)=0 v(xpd4.r)={vdd} v(xpd5.s)=0 v(xpd5.r)={vdd} v(xpd6.s)=0 v(xpd6.r)={vdd} v(xpd7.s)=0 v(xpd7.r)={vdd}
.ic v(xpd8.s)=0 v(xpd8.r)={vdd} v(xpd9.s)=0 v(xpd9.r)={vdd} v(xpd10.s)=0 v(xpd10.r)={vdd} v(xpd11.s)=0 v(xpd11.r)={vdd}
.ic v(xpd12.s)=0 v(xpd12.r)={vdd} v(xpd13.s)=0 v(xpd13.r)={vdd} v(xpd14.s)=0 v(xpd14.r)={vdd} v(xpd15.s)=0 v(xpd15.r)={vdd}
.ic v(xpd16.s)=0 v(xpd16.r)={vdd} v(xpd17.s)=0 v(xpd17.r)={vdd} v(xpd18.s)=0 v(xpd18.r)={vdd} v(xpd19.s)=0 v(xpd19.r)={vdd}
.ic v(xpd20.s)=0 v(xpd20.r)={vdd} v(xpd21.s)=0 v(xpd21.r)={vdd} v(xpd22.s)=0 v(xpd22.r)={vdd} v(xpd23.s)=0 v(xpd23.r)={vdd}
.ic v(xpd24.s)=0 v(xpd24.r)={vdd} v(xpd25.s)=0 v(xpd25.r)={vdd} v(xpd26.s)=0 v(xpd26.r)={vdd} v(xpd27.s)=0 v(xpd27.r)={vdd}
.ic v(xpd28.s)=0 v(xpd28.r)={vdd} v(xpd29.s)=0 v(xpd29.r)={vdd} v(xpd30.s)=0 v(xpd30.r)={vdd} v(xpd31.s)=0 v(xpd31.r)={vdd}
.ic v(xpd32.s)=0 v(xpd32.r)={vdd} v(xpd33.s)=0 v(xpd33.r)={vdd} v(xpd34.s)=0 v(xpd34.r)={vdd} v(xpd35.s)=0 v(xpd35.r)={vdd}
.ic v(xpd36.s)=0 v(xpd36.r)={vdd} v(xpd37.s)=0 v(xpd37.r)={vdd} v(xpd38.s)=0 v(xpd38.r)={vdd} v(xpd39.s)=0 v(xpd39.r)={vdd}
.ic v(xpd40.s)=0 v(xpd40.r)={vdd} v(xpd41.s)=0 v(xpd41.r)={vdd} v(xpd42.s)=0 v(xpd42.r)={vdd} v(xpd43.s)=0 v(xpd43.r)={vdd}
.ic v(xpd44.s)=0 v(xpd44.r)={vdd} v(xpd45.s)=0 v(xpd45.r)={vdd} v(xpd46.s)=0 v(xpd46.r)={vdd} v(xpd47.s)=0 v(xpd47.r)={vdd}
.ic v(xpd48.s)=0 v(xpd48.r)={vdd} v(xpt0.s)=0 v(xpt0.r)={vdd} v(xpt1.s)=0 v(xpt1.r)={vdd} v(xpt2.s)=0 v(xpt2.r)={vdd}

.options method=trap
.tran 1p 520p 0 1p uic

* MEASUREMENTS
* Each output is read 100 ps after the second clk edge and once more before it, where it
* must still hold the first decision.
.meas tran v0 find v(late0) at=450p
.meas tran h0 find v(late0) at=340p
.meas tran v1 find v(late1) at=450p
.meas tran h1 find v(late1) at=340p
.meas tran v2 find v(late2) at=450p
.meas tran h2 find v(late2) at=340p
.meas tran v3 find v(late3) at=450p
.meas tran h3 find v(late3) at=340p
.meas tran v4 find v(late4) at=450p
.meas tran h4 find v(late4) at=340p
.meas tran v5 find v(late5) at=450p
.meas tran h5 find v(late5) at=340p
.meas tran v6 find v(late6) at=450p
.meas tran h6 find v(late6) at=340p
.meas tran v7 find v(late7) at=450p
.meas tran h7 find v(late7) at=340p
.meas tran v8 find v(late8) at=450p
.meas tran h8 find v(late8) at=340p
.meas tran v9 find v(late9) at=450p
.meas tran h9 find v(late9) at=340p
.meas tran v10 find v(late10) at=450p
.meas tran h10 find v(late10) at=340p
.meas tran v11 find v(late11) at=450p
.meas tran h11 find v(late11) at=340p
.meas tran v12 find v(late12) at=450p
.meas tran h12 find v(late12) at=340p
.meas tran v13 find v(late13) at=450p
.meas tran h13 find v(late13) at=340p
.meas tran v14 find v(late14) at=450p
.meas tran h14 find v(late14) at=340p
.meas tran v15 find v(late15) at=450p
.meas tran h15 find v(late15) at=340p
.meas tran v16 find v(late16) at=450p
.meas tran h16 find v(late16) at=340p
.meas tran v17 find v(late17) at=450p
.meas tran h17 find v(late17) at=340p
.meas tran v18 find v(late18) at=450p
.meas tran h18 find v(late18) at=340p
.meas tran v19 find v(late19) at=450p
.meas tran h19 find v(late19) at=340p
.meas tran v20 find v(late20) at=450p
.meas tran h20 find v(late20) at=340p
.meas tran v21 find v(late21) at=450p
.meas tran h21 find v(late21) at=340p
.meas tran v22 find v(late22) at=450p
.meas tran h22 find v(late22) at=340p
.meas tran v23 find v(late23) at=450p
.meas tran h23 find v(late23) at=340p
.meas tran v24 find v(late24) at=450p
.meas tran h24 find v(late24) at=340p
.meas tran v25 find v(late25) at=450p
.meas tran h25 find v(late25) at=340p
.meas tran v26 find v(late26) at=450p
.meas tran h26 find v(late26) at=340p
.meas tran v27 find v(late27) at=450p
.meas tran h27 find v(late27) at=340p
.meas tran v28 find v(late28) at=450p
.meas tran h28 find v(late28) at=340p
.meas tran v29 find v(late29) at=450p
.meas tran h29 find v(late29) at=340p
.meas tran v30 find v(late30) at=450p
.meas tran h30 find v(late30) at=340p
.meas tran v31 find v(late31) at=450p
.meas tran h31 find v(late31) at=340p
.meas tran v32 find v(late32) at=450p
.meas tran h32 find v(late32) at=340p
.meas tran v33 find v(late33) at=450p
.meas tran h33 find v(late33) at=340p
.meas tran v34 find v(late34) at=450p
.meas tran h34 find v(late34) at=340p
.meas tran v35 find v(late35) at=450p
.meas tran h35 find v(late35) at=340p
.meas tran v36 find v(late36) at=450p
.meas tran h36 find v(late36) at=340p
.meas tran v37 find v(late37) at=450p
.meas tran h37 find v(late37) at=340p
.meas tran v38 find v(late38) at=450p
.meas tran h38 find v(late38) at=340p
.meas tran v39 find v(late39) at=450p
.meas tran h39 find v(late39) at=340p
.meas tran v40 find v(late40) at=450p
.meas tran h40 find v(late40) at=340p
.meas tran v41 find v(late41) at=450p
.meas tran h41 find v(late41) at=340p
.meas tran v42 find v(late42) at=450p
.meas tran h42 find v(late42) at=340p
.meas tran v43 find v(late43) at=450p
.meas tran h43 find v(late43) at=340p
.meas tran v44 find v(late44) at=450p
.meas tran h44 find v(late44) at=340p
.meas tran v45 find v(late45) at=450p
.meas tran h45 find v(late45) at=340p
.meas tran v46 find v(late46) at=450p
.meas tran h46 find v(late46) at=340p
.meas tran v47 find v(late47) at=450p
.meas tran h47 find v(late47) at=340p
.meas tran v48 find v(late48) at=450p
.meas tran h48 find v(late48) at=340p
.meas tran pv0 find v(plate0) at=450p
.meas tran ph0 find v(plate0) at=340p
.meas tran pv1 find v(plate1) at=450p
.meas tran ph1 find v(plate1) at=340p
.meas tran pv2 find v(plate2) at=450p
.meas tran ph2 find v(plate2) at=340p
.meas tran nlate param='(1+sgn(v0-vdd/2))/2 + (1+sgn(v1-vdd/2))/2 + (1+sgn(v2-vdd/2))/2 + (1+sgn(v3-vdd/2))/2 + (1+sgn(v4-vdd/2))/2 + (1+sgn(v5-vdd/2))/2 + (1+sgn(v6-vdd/2))/2 + (1+sgn(v7-vdd/2))/2 + (1+sgn(v8-vdd/2))/2 + (1+sgn(v9-vdd/2))/2 + (1+sgn(v10-vdd/2))/2 + (1+sgn(v11-vdd/2))/2 + (1+sgn(v12-vdd/2))/2 + (1+sgn(v13-vdd/2))/2 + (1+sgn(v14-vdd/2))/2 + (1+sgn(v15-vdd/2))/2 + (1+sgn(v16-vdd/2))/2 + (1+sgn(v17-vdd/2))/2 + (1+sgn(v18-vdd/2))/2 + (1+sgn(v19-vdd/2))/2 + (1+sgn(v20-vdd/2))/2 + (1+sgn(v21-vdd/2))/2 + (1+sgn(v22-vdd/2))/2 + (1+sgn(v23-vdd/2))/2 + (1+sgn(v24-vdd/2))/2 + (1+sgn(v25-vdd/2))/2 + (1+sgn(v26-vdd/2))/2 + (1+sgn(v27-vdd/2))/2 + (1+sgn(v28-vdd/2))/2 + (1+sgn(v29-vdd/2))/2 + (1+sgn(v30-vdd/2))/2 + (1+sgn(v31-vdd/2))/2 + (1+sgn(v32-vdd/2))/2 + (1+sgn(v33-vdd/2))/2 + (1+sgn(v34-vdd/2))/2 + (1+sgn(v35-vdd/2))/2 + (1+sgn(v36-vdd/2))/2 + (1+sgn(v37-vdd/2))/2 + (1+sgn(v38-vdd/2))/2 + (1+sgn(v39-vdd/2))/2 + (1+sgn(v40-vdd/2))/2 + (1+sgn(v41-vdd/2))/2 + (1+sgn(v42-vdd/2))/2 + (1+sgn(v43-vdd/2))/2 + (1+sgn(v44-vdd/2))/2 + (1+sgn(v45-vdd/2))/2 + (1+sgn(v46-vdd/2))/2 + (1+sgn(v47-vdd/2))/2 + (1+sgn(v48-vdd/2))/2'
.meas tran sapd_offset_ps param='3.0 + 0.125/2 - nlate*0.125'
.meas tran sapd_resolve_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(0.125,(1+sgn(v0-vdd/2))/2*3.125),(1+sgn(v1-vdd/2))/2*3.005),(1+sgn(v2-vdd/2))/2*2.875),(1+sgn(v3-vdd/2))/2*2.745),(1+sgn(v4-vdd/2))/2*2.625),(1+sgn(v5-vdd/2))/2*2.505),(1+sgn(v6-vdd/2))/2*2.375),(1+sgn(v7-vdd/2))/2*2.245),(1+sgn(v8-vdd/2))/2*2.125),(1+sgn(v9-vdd/2))/2*2.005),(1+sgn(v10-vdd/2))/2*1.875),(1+sgn(v11-vdd/2))/2*1.745),(1+sgn(v12-vdd/2))/2*1.625),(1+sgn(v13-vdd/2))/2*1.505),(1+sgn(v14-vdd/2))/2*1.375),(1+sgn(v15-vdd/2))/2*1.245),(1+sgn(v16-vdd/2))/2*1.125),(1+sgn(v17-vdd/2))/2*1.005),(1+sgn(v18-vdd/2))/2*0.875),(1+sgn(v19-vdd/2))/2*0.745),(1+sgn(v20-vdd/2))/2*0.625),(1+sgn(v21-vdd/2))/2*0.505),(1+sgn(v22-vdd/2))/2*0.375),(1+sgn(v23-vdd/2))/2*0.245),(1-(1+sgn(v25-vdd/2))/2)*0.245),(1-(1+sgn(v26-vdd/2))/2)*0.375),(1-(1+sgn(v27-vdd/2))/2)*0.505),(1-(1+sgn(v28-vdd/2))/2)*0.625),(1-(1+sgn(v29-vdd/2))/2)*0.745),(1-(1+sgn(v30-vdd/2))/2)*0.875),(1-(1+sgn(v31-vdd/2))/2)*1.005),(1-(1+sgn(v32-vdd/2))/2)*1.125),(1-(1+sgn(v33-vdd/2))/2)*1.245),(1-(1+sgn(v34-vdd/2))/2)*1.375),(1-(1+sgn(v35-vdd/2))/2)*1.505),(1-(1+sgn(v36-vdd/2))/2)*1.625),(1-(1+sgn(v37-vdd/2))/2)*1.745),(1-(1+sgn(v38-vdd/2))/2)*1.875),(1-(1+sgn(v39-vdd/2))/2)*2.005),(1-(1+sgn(v40-vdd/2))/2)*2.125),(1-(1+sgn(v41-vdd/2))/2)*2.245),(1-(1+sgn(v42-vdd/2))/2)*2.375),(1-(1+sgn(v43-vdd/2))/2)*2.505),(1-(1+sgn(v44-vdd/2))/2)*2.625),(1-(1+sgn(v45-vdd/2))/2)*2.745),(1-(1+sgn(v46-vdd/2))/2)*2.875),(1-(1+sgn(v47-vdd/2))/2)*3.005),(1-(1+sgn(v48-vdd/2))/2)*3.125)'
.meas tran sapd_flips param='abs((1+sgn(v1-vdd/2))/2-(1+sgn(v0-vdd/2))/2) + abs((1+sgn(v2-vdd/2))/2-(1+sgn(v1-vdd/2))/2) + abs((1+sgn(v3-vdd/2))/2-(1+sgn(v2-vdd/2))/2) + abs((1+sgn(v4-vdd/2))/2-(1+sgn(v3-vdd/2))/2) + abs((1+sgn(v5-vdd/2))/2-(1+sgn(v4-vdd/2))/2) + abs((1+sgn(v6-vdd/2))/2-(1+sgn(v5-vdd/2))/2) + abs((1+sgn(v7-vdd/2))/2-(1+sgn(v6-vdd/2))/2) + abs((1+sgn(v8-vdd/2))/2-(1+sgn(v7-vdd/2))/2) + abs((1+sgn(v9-vdd/2))/2-(1+sgn(v8-vdd/2))/2) + abs((1+sgn(v10-vdd/2))/2-(1+sgn(v9-vdd/2))/2) + abs((1+sgn(v11-vdd/2))/2-(1+sgn(v10-vdd/2))/2) + abs((1+sgn(v12-vdd/2))/2-(1+sgn(v11-vdd/2))/2) + abs((1+sgn(v13-vdd/2))/2-(1+sgn(v12-vdd/2))/2) + abs((1+sgn(v14-vdd/2))/2-(1+sgn(v13-vdd/2))/2) + abs((1+sgn(v15-vdd/2))/2-(1+sgn(v14-vdd/2))/2) + abs((1+sgn(v16-vdd/2))/2-(1+sgn(v15-vdd/2))/2) + abs((1+sgn(v17-vdd/2))/2-(1+sgn(v16-vdd/2))/2) + abs((1+sgn(v18-vdd/2))/2-(1+sgn(v17-vdd/2))/2) + abs((1+sgn(v19-vdd/2))/2-(1+sgn(v18-vdd/2))/2) + abs((1+sgn(v20-vdd/2))/2-(1+sgn(v19-vdd/2))/2) + abs((1+sgn(v21-vdd/2))/2-(1+sgn(v20-vdd/2))/2) + abs((1+sgn(v22-vdd/2))/2-(1+sgn(v21-vdd/2))/2) + abs((1+sgn(v23-vdd/2))/2-(1+sgn(v22-vdd/2))/2) + abs((1+sgn(v24-vdd/2))/2-(1+sgn(v23-vdd/2))/2) + abs((1+sgn(v25-vdd/2))/2-(1+sgn(v24-vdd/2))/2) + abs((1+sgn(v26-vdd/2))/2-(1+sgn(v25-vdd/2))/2) + abs((1+sgn(v27-vdd/2))/2-(1+sgn(v26-vdd/2))/2) + abs((1+sgn(v28-vdd/2))/2-(1+sgn(v27-vdd/2))/2) + abs((1+sgn(v29-vdd/2))/2-(1+sgn(v28-vdd/2))/2) + abs((1+sgn(v30-vdd/2))/2-(1+sgn(v29-vdd/2))/2) + abs((1+sgn(v31-vdd/2))/2-(1+sgn(v30-vdd/2))/2) + abs((1+sgn(v32-vdd/2))/2-(1+sgn(v31-vdd/2))/2) + abs((1+sgn(v33-vdd/2))/2-(1+sgn(v32-vdd/2))/2) + abs((1+sgn(v34-vdd/2))/2-(1+sgn(v33-vdd/2))/2) + abs((1+sgn(v35-vdd/2))/2-(1+sgn(v34-vdd/2))/2) + abs((1+sgn(v36-vdd/2))/2-(1+sgn(v35-vdd/2))/2) + abs((1+sgn(v37-vdd/2))/2-(1+sgn(v36-vdd/2))/2) + abs((1+sgn(v38-vdd/2))/2-(1+sgn(v37-vdd/2))/2) + abs((1+sgn(v39-vdd/2))/2-(1+sgn(v38-vdd/2))/2) + abs((1+sgn(v40-vdd/2))/2-(1+sgn(v39-vdd/2))/2) + abs((1+sgn(v41-vdd/2))/2-(1+sgn(v40-vdd/2))/2) + abs((1+sgn(v42-vdd/2))/2-(1+sgn(v41-vdd/2))/2) + abs((1+sgn(v43-vdd/2))/2-(1+sgn(v42-vdd/2))/2) + abs((1+sgn(v44-vdd/2))/2-(1+sgn(v43-vdd/2))/2) + abs((1+sgn(v45-vdd/2))/2-(1+sgn(v44-vdd/2))/2) + abs((1+sgn(v46-vdd/2))/2-(1+sgn(v45-vdd/2))/2) + abs((1+sgn(v47-vdd/2))/2-(1+sgn(v46-vdd/2))/2) + abs((1+sgn(v48-vdd/2))/2-(1+sgn(v47-vdd/2))/2)'
.meas tran sapd_hold_errors param='abs((1+sgn(h0-vdd/2))/2-1) + abs((1+sgn(h1-vdd/2))/2-1) + abs((1+sgn(h2-vdd/2))/2-1) + abs((1+sgn(h3-vdd/2))/2-1) + abs((1+sgn(h4-vdd/2))/2-1) + abs((1+sgn(h5-vdd/2))/2-1) + abs((1+sgn(h6-vdd/2))/2-1) + abs((1+sgn(h7-vdd/2))/2-1) + abs((1+sgn(h8-vdd/2))/2-1) + abs((1+sgn(h9-vdd/2))/2-1) + abs((1+sgn(h10-vdd/2))/2-1) + abs((1+sgn(h11-vdd/2))/2-1) + abs((1+sgn(h12-vdd/2))/2-1) + abs((1+sgn(h13-vdd/2))/2-1) + abs((1+sgn(h14-vdd/2))/2-1) + abs((1+sgn(h15-vdd/2))/2-1) + abs((1+sgn(h16-vdd/2))/2-1) + abs((1+sgn(h17-vdd/2))/2-1) + abs((1+sgn(h18-vdd/2))/2-1) + abs((1+sgn(h19-vdd/2))/2-1) + abs((1+sgn(h20-vdd/2))/2-1) + abs((1+sgn(h21-vdd/2))/2-1) + abs((1+sgn(h22-vdd/2))/2-1) + abs((1+sgn(h23-vdd/2))/2-1) + abs((1+sgn(h24-vdd/2))/2-1) + abs((1+sgn(h25-vdd/2))/2-0) + abs((1+sgn(h26-vdd/2))/2-0) + abs((1+sgn(h27-vdd/2))/2-0) + abs((1+sgn(h28-vdd/2))/2-0) + abs((1+sgn(h29-vdd/2))/2-0) + abs((1+sgn(h30-vdd/2))/2-0) + abs((1+sgn(h31-vdd/2))/2-0) + abs((1+sgn(h32-vdd/2))/2-0) + abs((1+sgn(h33-vdd/2))/2-0) + abs((1+sgn(h34-vdd/2))/2-0) + abs((1+sgn(h35-vdd/2))/2-0) + abs((1+sgn(h36-vdd/2))/2-0) + abs((1+sgn(h37-vdd/2))/2-0) + abs((1+sgn(h38-vdd/2))/2-0) + abs((1+sgn(h39-vdd/2))/2-0) + abs((1+sgn(h40-vdd/2))/2-0) + abs((1+sgn(h41-vdd/2))/2-0) + abs((1+sgn(h42-vdd/2))/2-0) + abs((1+sgn(h43-vdd/2))/2-0) + abs((1+sgn(h44-vdd/2))/2-0) + abs((1+sgn(h45-vdd/2))/2-0) + abs((1+sgn(h46-vdd/2))/2-0) + abs((1+sgn(h47-vdd/2))/2-0) + abs((1+sgn(h48-vdd/2))/2-0) + abs((1+sgn(ph0-vdd/2))/2-0) + abs((1+sgn(ph1-vdd/2))/2-0) + abs((1+sgn(ph2-vdd/2))/2-1)'
.meas tran sapd_pulse_errors param='abs((1+sgn(pv0-vdd/2))/2-1) + abs((1+sgn(pv1-vdd/2))/2-1) + abs((1+sgn(pv2-vdd/2))/2-0)'
.end
