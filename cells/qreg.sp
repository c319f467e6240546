.subckt qreg ckb ldt ldtb d0b d1b d2b d3b d4b d5b d6b d7b en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 p zb out vdd vss

* LOAD ENABLE
* leb is low while ldt differs from the follower, so one toggle gives exactly one load.
xf ldtb gs gsb f fb vdd vss qreg_bit
Nmfn leb ldt f vss nmos_lvt l=20n nfin=1       $ static select
Nmfp leb ldtb f vdd pmos_lvt l=20n nfin=1      $ static select
Nmbn leb ldtb fb vss nmos_lvt l=20n nfin=1     $ static select
Nmbp leb ldt fb vdd pmos_lvt l=20n nfin=1      $ static select
Cleb leb vss {0.15f*kc}

* UNIT WRITE
* The entry bits follow the code during the second output pulse. The pulse has left the
* entry gates by then, so a new entry cannot cut or split it.
Npu1 ou ckb vdd vdd pmos_lvt l=20n nfin=4      $ stacked pull-up into four bit gates
Npu2 gu leb ou vdd pmos_lvt l=20n nfin=4       $ stacked pull-up into four bit gates
Nnu1 gu ckb vss vss nmos_lvt l=20n nfin=2      $ four bit gates
Nnu2 gu leb vss vss nmos_lvt l=20n nfin=2      $ four bit gates
Cou ou vss {0.15f*kc}
Cgu gu vss {0.15f*kc}
Npub gub gu vdd vdd pmos_lvt l=20n nfin=2      $ four bit gates and the pulse chain
Nnub gub gu vss vss nmos_lvt l=20n nfin=2      $ four bit gates and the pulse chain
Cgub gub vss {0.15f*kc}

* STEP WRITE
* The fine bits and the follower are written in a short pulse after the trailing edge,
* when the fine stage is empty.
Npc2 c2 gub vdd vdd pmos_lvt l=20n nfin=1      $ pulse width delay
Nnc2 c2 gub vss vss nmos_lvt l=20n nfin=1      $ pulse width delay
Cc2 c2 vss {0.15f*kc}
Npc3 c3 c2 vdd vdd pmos_lvt l=20n nfin=1      $ pulse width delay
Nnc3 c3 c2 vss vss nmos_lvt l=20n nfin=1      $ pulse width delay
Cc3 c3 vss {0.15f*kc}
Npc4 c4 c3 vdd vdd pmos_lvt l=20n nfin=1      $ pulse width delay
Nnc4 c4 c3 vss vss nmos_lvt l=20n nfin=1      $ pulse width delay
Cc4 c4 vss {0.15f*kc}
Npc5 c5 c4 vdd vdd pmos_lvt l=20n nfin=1      $ pulse width delay
Nnc5 c5 c4 vss vss nmos_lvt l=20n nfin=1      $ pulse width delay
Cc5 c5 vss {0.15f*kc}
Npc6 c6 c5 vdd vdd pmos_lvt l=20n nfin=1      $ pulse width delay
Nnc6 c6 c5 vss vss nmos_lvt l=20n nfin=1      $ pulse width delay
Cc6 c6 vss {0.15f*kc}
Npsa gsb gub vdd vdd pmos_lvt l=20n nfin=2     $ five bit gates
Npsb gsb c6 vdd vdd pmos_lvt l=20n nfin=2      $ five bit gates
Nnsa gsb gub ss vss nmos_lvt l=20n nfin=2      $ five bit gates
Nnsb ss c6 vss vss nmos_lvt l=20n nfin=2       $ five bit gates
Cgsb gsb vss {0.15f*kc}
Css ss vss {0.15f*kc}
Npgs gs gsb vdd vdd pmos_lvt l=20n nfin=2      $ five bit gates
Nngs gs gsb vss vss nmos_lvt l=20n nfin=2      $ five bit gates
Cgs gs vss {0.15f*kc}

* BITS
xb0 d0b gs gsb s0 s0b vdd vss qreg_bit
xb1 d1b gs gsb s1 s1b vdd vss qreg_bit
xb2 d2b gs gsb s2 s2b vdd vss qreg_bit
xb3 d3b gs gsb l7 s3b vdd vss qreg_bit
xb4 d4b gu gub u0 u0b vdd vss qreg_bit
xb5 d5b gu gub u1 u1b vdd vss qreg_bit
xb6 d6b gu gub u2 u2b vdd vss qreg_bit
xb7 d7b gu gub u3 u3b vdd vss qreg_bit

* ENTRY DECODE
xh0 u3b u2b hib0 vdd vss qreg_nand2
xh1 u3b u2 hib1 vdd vss qreg_nand2
xh2 u3 u2b hib2 vdd vss qreg_nand2
xh3 u3 u2 hib3 vdd vss qreg_nand2
xo0 u1b u0b lob0 vdd vss qreg_nand2
xo1 u1b u0 lob1 vdd vss qreg_nand2
xo2 u1 u0b lob2 vdd vss qreg_nand2
xo3 u1 u0 lob3 vdd vss qreg_nand2
xe0 hib0 lob0 en0 vdd vss qreg_nor2
xe1 hib0 lob1 en1 vdd vss qreg_nor2
xe2 hib0 lob2 en2 vdd vss qreg_nor2
xe3 hib0 lob3 en3 vdd vss qreg_nor2
xe4 hib1 lob0 en4 vdd vss qreg_nor2
xe5 hib1 lob1 en5 vdd vss qreg_nor2
xe6 hib1 lob2 en6 vdd vss qreg_nor2
xe7 hib1 lob3 en7 vdd vss qreg_nor2
xe8 hib2 lob0 en8 vdd vss qreg_nor2
xe9 hib2 lob1 en9 vdd vss qreg_nor2
xe10 hib2 lob2 en10 vdd vss qreg_nor2
xe11 hib2 lob3 en11 vdd vss qreg_nor2
xe12 hib3 lob0 en12 vdd vss qreg_nor2
xe13 hib3 lob1 en13 vdd vss qreg_nor2
xe14 hib3 lob2 en14 vdd vss qreg_nor2
xe15 hib3 lob3 en15 vdd vss qreg_nor2

* FINE DECODE
* tbk is low when the low three step bits are at least k; l7 is s3 itself.
xt1 s0 s1 s2 tb1 vdd vss qreg_nor3
xt2 s1 s2 tb2 vdd vss qreg_nor2
xt3 s1 s0 s2 tb3 vdd vss qreg_aoi21
xt5 s1 s0 s2 tb5 vdd vss qreg_oai21
xt6 s2 s1 tb6 vdd vss qreg_nand2
xt7 s2 s1 s0 tb7 vdd vss qreg_nand3
xl0 s3b tb1 l0 vdd vss qreg_nand2
xl1 s3b tb2 l1 vdd vss qreg_nand2
xl2 s3b tb3 l2 vdd vss qreg_nand2
xl3 s3b s2b l3 vdd vss qreg_nand2
xl4 s3b tb5 l4 vdd vss qreg_nand2
xl5 s3b tb6 l5 vdd vss qreg_nand2
xl6 s3b tb7 l6 vdd vss qreg_nand2
xl8 s3b tb1 l8 vdd vss qreg_nor2
xl9 s3b tb2 l9 vdd vss qreg_nor2

* FINE STAGE
* The step loads sit on the merge output p, which all three entries share, and a single
* inverter after unit 0 drives the tap. The tap edge then has the same slope at every code,
* and the section is two gates shorter than with the lines' three-inverter fine stage.
* Ten loads cover steps 0 to 10, enough for NF up to 11.
Npo out zb vdd vdd pmos_lvt l=20n nfin=5       $ leading edge into the steering and the next merge stage
Nno out zb vss vss nmos_lvt l=20n nfin=4       $ trailing edge, keeps the tap pulse short
Cout out vss {0.15f*kc}
xs0 p l0 vdd vss qreg_load
xs1 p l1 vdd vss qreg_load
xs2 p l2 vdd vss qreg_load
xs3 p l3 vdd vss qreg_load
xs4 p l4 vdd vss qreg_load
xs5 p l5 vdd vss qreg_load
xs6 p l6 vdd vss qreg_load
xs7 p l7 vdd vss qreg_load
xs8 p l8 vdd vss qreg_load
xs9 p l9 vdd vss qreg_load
.ends

.subckt qreg_bit d g gb o ob vdd vss
Nwn qsb g d vss nmos_lvt l=20n nfin=1          $ write gate, the feedback is off while it writes
Nwp qsb gb d vdd pmos_lvt l=20n nfin=1         $ write gate, the feedback is off while it writes
Cqsb qsb vss {0.15f*kc}
Nfp qs qsb vdd vdd pmos_lvt l=20n nfin=1       $ storage
Nfn qs qsb vss vss nmos_lvt l=20n nfin=1       $ storage
Cqs qs vss {0.15f*kc}
Nkp1 kp qs vdd vdd pmos_lvt l=20n nfin=1       $ storage feedback
Nkp2 qsb g kp vdd pmos_lvt l=20n nfin=1        $ storage feedback
Nkn2 qsb gb kn vss nmos_lvt l=20n nfin=1       $ storage feedback
Nkn1 kn qs vss vss nmos_lvt l=20n nfin=1       $ storage feedback
Ckp kp vss {0.15f*kc}
Ckn kn vss {0.15f*kc}
Nop o qsb vdd vdd pmos_lvt l=20n nfin=2        $ up to fourteen decode inputs
Non o qsb vss vss nmos_lvt l=20n nfin=2        $ up to fourteen decode inputs
Co o vss {0.15f*kc}
Nobp ob qs vdd vdd pmos_lvt l=20n nfin=2       $ up to fourteen decode inputs
Nobn ob qs vss vss nmos_lvt l=20n nfin=2       $ up to fourteen decode inputs
Cob ob vss {0.15f*kc}
.ends

.subckt qreg_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Npb y b vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Nna y a s vss nmos_lvt l=20n nfin=1    $ static decode
Nnb s b vss vss nmos_lvt l=20n nfin=1  $ static decode
Cy y vss {0.15f*kc}
Cs s vss {0.15f*kc}
.ends

.subckt qreg_nor2 a b y vdd vss
Npa s a vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Npb y b s vdd pmos_lvt l=20n nfin=1    $ static decode
Nna y a vss vss nmos_lvt l=20n nfin=1  $ static decode
Nnb y b vss vss nmos_lvt l=20n nfin=1  $ static decode
Cy y vss {0.15f*kc}
Cs s vss {0.15f*kc}
.ends

.subckt qreg_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1   $ static decode
Npb y b vdd vdd pmos_lvt l=20n nfin=1   $ static decode
Npc y c vdd vdd pmos_lvt l=20n nfin=1   $ static decode
Nna y a s1 vss nmos_lvt l=20n nfin=1    $ static decode
Nnb s1 b s2 vss nmos_lvt l=20n nfin=1   $ static decode
Nnc s2 c vss vss nmos_lvt l=20n nfin=1  $ static decode
Cy y vss {0.15f*kc}
Cs1 s1 vss {0.15f*kc}
Cs2 s2 vss {0.15f*kc}
.ends

.subckt qreg_nor3 a b c y vdd vss
Npa s1 a vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Npb s2 b s1 vdd pmos_lvt l=20n nfin=1   $ static decode
Npc y c s2 vdd pmos_lvt l=20n nfin=1    $ static decode
Nna y a vss vss nmos_lvt l=20n nfin=1   $ static decode
Nnb y b vss vss nmos_lvt l=20n nfin=1   $ static decode
Nnc y c vss vss nmos_lvt l=20n nfin=1   $ static decode
Cy y vss {0.15f*kc}
Cs1 s1 vss {0.15f*kc}
Cs2 s2 vss {0.15f*kc}
.ends

.subckt qreg_aoi21 a1 a2 b y vdd vss
Npa1 s a1 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Npa2 s a2 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Npb y b s vdd pmos_lvt l=20n nfin=1      $ static decode
Nna1 y a1 m vss nmos_lvt l=20n nfin=1    $ static decode
Nna2 m a2 vss vss nmos_lvt l=20n nfin=1  $ static decode
Nnb y b vss vss nmos_lvt l=20n nfin=1    $ static decode
Cy y vss {0.15f*kc}
Cs s vss {0.15f*kc}
Cm m vss {0.15f*kc}
.ends

.subckt qreg_oai21 a1 a2 b y vdd vss
Npa1 s a1 vdd vdd pmos_lvt l=20n nfin=1  $ static decode
Npa2 y a2 s vdd pmos_lvt l=20n nfin=1    $ static decode
Npb y b vdd vdd pmos_lvt l=20n nfin=1    $ static decode
Nna1 y a1 m vss nmos_lvt l=20n nfin=1    $ static decode
Nna2 y a2 m vss nmos_lvt l=20n nfin=1    $ static decode
Nnb m b vss vss nmos_lvt l=20n nfin=1    $ static decode
Cy y vss {0.15f*kc}
Cs s vss {0.15f*kc}
Cm m vss {0.15f*kc}
.ends

.subckt qreg_load node l vdd vss
Nnl lb l vss vss nmos_lvt l=20n nfin=1         $ local complement of l
Npl lb l vdd vdd pmos_lvt l=20n nfin=1         $ local complement of l
Nsn node l c vss nmos_lvt l=20n nfin=1         $ low part of the swing only
Nsp node lb c vdd pmos_lvt l=20n nfin=4        $ passes the rising leading edge of p
Ncap vdd c vdd vdd pmos_lvt l=20n nfin=11      $ gate load, sets the step against the 12-fin driver of p
Clb lb vss {0.15f*kc}
Cc c vss {0.15f*kc}
.ends
