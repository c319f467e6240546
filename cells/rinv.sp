.subckt rinv in out vdd vss
* COPY OF THE CUNIT CHAIN GATE
Npt out in vdd vdd pmos_lvt l=20n nfin=2     $ as Npt of cunit
Nnt out in zs vss nmos_lvt l=20n nfin=2      $ as Nnt of cunit
Nnv zs vdd vss vss nmos_lvt l=20n nfin=5     $ as Nnv of cunit
Cout out vss {0.15f*kc}
Czs zs vss {0.15f*kc}
.ends
