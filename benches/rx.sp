rx receiver: delay and output slew into four standard inputs
vdd vdd 0 pwl(0 0 20p {vdd})
vss vss 0 0
vdrv vdrv 0 pwl(0 0 20p {vdd})

* SOURCE
* The ideal source is shaped by two inverters and a 100 ohm series resistor, as at the pin.
vsrc src 0 pulse(0 {vdd} 50p 15p 15p 110p 250p)
Rsrc src a {100*kr}
Np1 b a vdrv vdrv pmos_lvt l=20n nfin=2
Nn1 b a vss vss nmos_lvt l=20n nfin=2
Cb b vss {0.15f*kc}
Np2 c b vdrv vdrv pmos_lvt l=20n nfin=1
Nn2 c b vss vss nmos_lvt l=20n nfin=1
Cc c vss {0.15f*kc}
Rin c in {100*kr}
Cin in vss {0.15f*kc}

* DEVICE UNDER TEST
xrx in out vdd vss rx

* LOAD
xl1 out vdd vss gload
xl2 out vdd vss gload
xl3 out vdd vss gload
xl4 out vdd vss gload

.options method=trap
.tran 1p 800p 0 1p

.meas tran rx_rise trig v(in) val={vdd/2} td=280p rise=1 targ v(out) val={vdd/2} td=280p rise=1
.meas tran rx_fall trig v(in) val={vdd/2} td=280p fall=1 targ v(out) val={vdd/2} td=280p fall=1
.meas tran in_slew trig v(in) val={0.2*vdd} td=280p rise=1 targ v(in) val={0.8*vdd} td=280p rise=1
.meas tran out_slew_rise trig v(out) val={0.2*vdd} td=280p rise=1 targ v(out) val={0.8*vdd} td=280p rise=1
.meas tran out_slew_fall trig v(out) val={0.8*vdd} td=280p fall=1 targ v(out) val={0.2*vdd} td=280p fall=1
.end
