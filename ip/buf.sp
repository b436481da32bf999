* QUADRATURE CLOCK BUFFERS
.subckt buf vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div

* RESTORERS
* xk is pulled down by pk and is its VDD-swing complement. The pull-up of each side is
* starved by a PMOS on pk itself, because at ff with VREG = 0.35 V the input NMOS gives
* only 7.4 uA/fin against 43 uA/fin from a fully-on PMOS (DC point at ff, |Vds| = VDD/2).
* Input NMOS, starving PMOS and cross PMOS keep the ratio 3:1:2 of the first cut, because 16
* starving fins at l=42n against 24 input fins took 146 ps to flip at that point and 16/16/16
* did not flip at all. At 48/16/32 every device has the 16 fins that matching asks for.
N0a x0 p0 vss vss nmos_lvt l=21n nfin=48
N0b s0 p0 vdd vdd pmos_lvt l=21n nfin=16
N0c x0 x4 s0 vdd pmos_lvt l=21n nfin=32
N4a x4 p4 vss vss nmos_lvt l=21n nfin=48
N4b s4 p4 vdd vdd pmos_lvt l=21n nfin=16
N4c x4 x0 s4 vdd pmos_lvt l=21n nfin=32

N1a x1 p1 vss vss nmos_lvt l=21n nfin=48
N1b s1 p1 vdd vdd pmos_lvt l=21n nfin=16
N1c x1 x5 s1 vdd pmos_lvt l=21n nfin=32
N5a x5 p5 vss vss nmos_lvt l=21n nfin=48
N5b s5 p5 vdd vdd pmos_lvt l=21n nfin=16
N5c x5 x1 s5 vdd pmos_lvt l=21n nfin=32

N2a x2 p2 vss vss nmos_lvt l=21n nfin=48
N2b s2 p2 vdd vdd pmos_lvt l=21n nfin=16
N2c x2 x6 s2 vdd pmos_lvt l=21n nfin=32
N6a x6 p6 vss vss nmos_lvt l=21n nfin=48
N6b s6 p6 vdd vdd pmos_lvt l=21n nfin=16
N6c x6 x2 s6 vdd pmos_lvt l=21n nfin=32

* dummy pair, so p3 and p7 load like the other phases
N3a x3 p3 vss vss nmos_lvt l=21n nfin=48
N3b s3 p3 vdd vdd pmos_lvt l=21n nfin=16
N3c x3 x7 s3 vdd pmos_lvt l=21n nfin=32
N7a x7 p7 vss vss nmos_lvt l=21n nfin=48
N7b s7 p7 vdd vdd pmos_lvt l=21n nfin=16
N7c x7 x3 s7 vdd pmos_lvt l=21n nfin=32

* FIRST INVERTERS
* Every restorer node carries one, the dummies included, so all eight phases see the same
* Miller load. 16 fins, doubled with the restorer and no more, because a heavier restorer
* node slows the flip at ff.
N0n y0 x0 vss vss nmos_lvt l=21n nfin=16
N0p y0 x0 vdd vdd pmos_lvt l=21n nfin=16
N1n y1 x1 vss vss nmos_lvt l=21n nfin=16
N1p y1 x1 vdd vdd pmos_lvt l=21n nfin=16
N2n y2 x2 vss vss nmos_lvt l=21n nfin=16
N2p y2 x2 vdd vdd pmos_lvt l=21n nfin=16
N3n y3 x3 vss vss nmos_lvt l=21n nfin=16
N3p y3 x3 vdd vdd pmos_lvt l=21n nfin=16
N4n y4 x4 vss vss nmos_lvt l=21n nfin=16
N4p y4 x4 vdd vdd pmos_lvt l=21n nfin=16
N5n y5 x5 vss vss nmos_lvt l=21n nfin=16
N5p y5 x5 vdd vdd pmos_lvt l=21n nfin=16
N6n y6 x6 vss vss nmos_lvt l=21n nfin=16
N6p y6 x6 vdd vdd pmos_lvt l=21n nfin=16
N7n y7 x7 vss vss nmos_lvt l=21n nfin=16
N7p y7 x7 vdd vdd pmos_lvt l=21n nfin=16

* OUTPUT DRIVERS
* 16/20 fins give 14 ps 20-80% edges into 10 fF at ss (Ion 29 and 24 uA/fin there)
Nin ck_i y4 vss vss nmos_lvt l=21n nfin=16
Nip ck_i y4 vdd vdd pmos_lvt l=21n nfin=20
Nibn ck_ib y0 vss vss nmos_lvt l=21n nfin=16
Nibp ck_ib y0 vdd vdd pmos_lvt l=21n nfin=20
Nqn ck_q y6 vss vss nmos_lvt l=21n nfin=16
Nqp ck_q y6 vdd vdd pmos_lvt l=21n nfin=20
Nqbn ck_qb y2 vss vss nmos_lvt l=21n nfin=16
Nqbp ck_qb y2 vdd vdd pmos_lvt l=21n nfin=20
Ndn ck_div y5 vss vss nmos_lvt l=21n nfin=16
Ndp ck_div y5 vdd vdd pmos_lvt l=21n nfin=20

* WIRE LOADS
Cwx0 x0 vss {cwire}
Cwx1 x1 vss {cwire}
Cwx2 x2 vss {cwire}
Cwx3 x3 vss {cwire}
Cwx4 x4 vss {cwire}
Cwx5 x5 vss {cwire}
Cwx6 x6 vss {cwire}
Cwx7 x7 vss {cwire}
Cws0 s0 vss {cwire}
Cws1 s1 vss {cwire}
Cws2 s2 vss {cwire}
Cws3 s3 vss {cwire}
Cws4 s4 vss {cwire}
Cws5 s5 vss {cwire}
Cws6 s6 vss {cwire}
Cws7 s7 vss {cwire}
Cwy0 y0 vss {cwire}
Cwy1 y1 vss {cwire}
Cwy2 y2 vss {cwire}
Cwy3 y3 vss {cwire}
Cwy4 y4 vss {cwire}
Cwy5 y5 vss {cwire}
Cwy6 y6 vss {cwire}
Cwy7 y7 vss {cwire}
Cwi ck_i vss {cwire}
Cwib ck_ib vss {cwire}
Cwq ck_q vss {cwire}
Cwqb ck_qb vss {cwire}
Cwd ck_div vss {cwire}

* DIFFUSION
* The stack nodes s0 to s7 must keep this capacitance, because with wire load alone trap
* integration puts NaN into the device state on a fast edge.
Cjx0 x0 vss {80*cjfin}
Cjx1 x1 vss {80*cjfin}
Cjx2 x2 vss {80*cjfin}
Cjx3 x3 vss {80*cjfin}
Cjx4 x4 vss {80*cjfin}
Cjx5 x5 vss {80*cjfin}
Cjx6 x6 vss {80*cjfin}
Cjx7 x7 vss {80*cjfin}
Cjs0 s0 vss {48*cjfin}
Cjs1 s1 vss {48*cjfin}
Cjs2 s2 vss {48*cjfin}
Cjs3 s3 vss {48*cjfin}
Cjs4 s4 vss {48*cjfin}
Cjs5 s5 vss {48*cjfin}
Cjs6 s6 vss {48*cjfin}
Cjs7 s7 vss {48*cjfin}
Cjy0 y0 vss {32*cjfin}
Cjy1 y1 vss {32*cjfin}
Cjy2 y2 vss {32*cjfin}
Cjy3 y3 vss {32*cjfin}
Cjy4 y4 vss {32*cjfin}
Cjy5 y5 vss {32*cjfin}
Cjy6 y6 vss {32*cjfin}
Cjy7 y7 vss {32*cjfin}
Cji ck_i vss {36*cjfin}
Cjib ck_ib vss {36*cjfin}
Cjq ck_q vss {36*cjfin}
Cjqb ck_qb vss {36*cjfin}
Cjd ck_div vss {36*cjfin}
.ends buf
