.subckt cunit zbin p en zbout tap vdd vss

* ENTRY GATE
* p sits next to eb, so the selected unit (en high, es held low) pulls eb down through the one
* switching device. An idle unit shares eb with its floating es on the first p0 after en falls.
* The dip is under 0.1 V, and Npe restores eb long before a pulse can reach the unit.
Npp eb p vdd vdd pmos_lvt l=20n nfin=1     $ fixed p input load
Npe eb en vdd vdd pmos_lvt l=20n nfin=1    $ fixed en input load
Nnp eb p es vss nmos_lvt l=20n nfin=1      $ fixed p input load
Nne es en vss vss nmos_lvt l=20n nfin=1    $ fixed en input load
Ceb eb vss {0.15f*kc}
Ces es vss {0.15f*kc}

* TAP GATE
* Pulses narrower than about 18 ps at tt (29 ps at ss) shrink in every unit and die. Wider
* pulses grow by 0.4 to 0.9 ps a unit from ss to ff. Nnb sets the growth: with three fins a
* pulse shrinks and dies at ss, and with one it grows by 3.4 ps a unit.
Npz tap zbin vdd vdd pmos_lvt l=20n nfin=1   $ leading edge, one fin sets most of u
Npb tap eb vdd vdd pmos_lvt l=20n nfin=5     $ entry edge, traded against the load it puts on eb
Nnz tap zbin ts vss nmos_lvt l=20n nfin=1    $ trailing edge
Nnb ts eb vss vss nmos_lvt l=20n nfin=2      $ foot, sets the pulse growth
Ctap tap vss {0.15f*kc}
Cts ts vss {0.15f*kc}

* CHAIN GATE
Npt zbout tap vdd vdd pmos_lvt l=20n nfin=2  $ trailing edge, balances Nnt for the growth
Nnt zbout tap zs vss nmos_lvt l=20n nfin=2   $ leading edge, unit 0 drives the fine stage
Nnv zs vdd vss vss nmos_lvt l=20n nfin=5     $ foot, wide so that Nnt sets the leading edge
Czbout zbout vss {0.15f*kc}
Czs zs vss {0.15f*kc}
.ends
