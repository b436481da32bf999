* QUADRATURE CLOCK BUFFERS
.subckt buf vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div

* RESTORERS
* xk is pulled down by pk and is its VDD-swing complement. The pull-up of each side is
* starved by a PMOS on pk itself, because at ff with VREG = 0.35 V the input NMOS gives
* only 7.4 uA/fin against 43 uA/fin from a fully-on PMOS (DC point at ff, |Vds| = VDD/2).
* Input NMOS 24 fins and starving PMOS 8 fins flip in 90 ps at that point at 2.5 GHz
* (buf_dr5), where 16 starving fins at l=42n took 146 ps and 16/16/16 did not flip at all.
* Cross PMOS 16 fins for matching.
N0a x0 p0 vss vss nmos_lvt l=21n nfin=24
N0b s0 p0 vdd vdd pmos_lvt l=21n nfin=8
N0c x0 x4 s0 vdd pmos_lvt l=21n nfin=16
N4a x4 p4 vss vss nmos_lvt l=21n nfin=24
N4b s4 p4 vdd vdd pmos_lvt l=21n nfin=8
N4c x4 x0 s4 vdd pmos_lvt l=21n nfin=16

N1a x1 p1 vss vss nmos_lvt l=21n nfin=24
N1b s1 p1 vdd vdd pmos_lvt l=21n nfin=8
N1c x1 x5 s1 vdd pmos_lvt l=21n nfin=16
N5a x5 p5 vss vss nmos_lvt l=21n nfin=24
N5b s5 p5 vdd vdd pmos_lvt l=21n nfin=8
N5c x5 x1 s5 vdd pmos_lvt l=21n nfin=16

N2a x2 p2 vss vss nmos_lvt l=21n nfin=24
N2b s2 p2 vdd vdd pmos_lvt l=21n nfin=8
N2c x2 x6 s2 vdd pmos_lvt l=21n nfin=16
N6a x6 p6 vss vss nmos_lvt l=21n nfin=24
N6b s6 p6 vdd vdd pmos_lvt l=21n nfin=8
N6c x6 x2 s6 vdd pmos_lvt l=21n nfin=16

* dummy pair, so p3 and p7 load like the other phases
N3a x3 p3 vss vss nmos_lvt l=21n nfin=24
N3b s3 p3 vdd vdd pmos_lvt l=21n nfin=8
N3c x3 x7 s3 vdd pmos_lvt l=21n nfin=16
N7a x7 p7 vss vss nmos_lvt l=21n nfin=24
N7b s7 p7 vdd vdd pmos_lvt l=21n nfin=8
N7c x7 x3 s7 vdd pmos_lvt l=21n nfin=16

* FIRST INVERTERS
* Every restorer node carries one, the dummies included, so all eight phases see the same
* Miller load. Kept at 8 fins because a heavier restorer node slows the flip at ff.
N0n y0 x0 vss vss nmos_lvt l=21n nfin=8
N0p y0 x0 vdd vdd pmos_lvt l=21n nfin=8
N1n y1 x1 vss vss nmos_lvt l=21n nfin=8
N1p y1 x1 vdd vdd pmos_lvt l=21n nfin=8
N2n y2 x2 vss vss nmos_lvt l=21n nfin=8
N2p y2 x2 vdd vdd pmos_lvt l=21n nfin=8
N3n y3 x3 vss vss nmos_lvt l=21n nfin=8
N3p y3 x3 vdd vdd pmos_lvt l=21n nfin=8
N4n y4 x4 vss vss nmos_lvt l=21n nfin=8
N4p y4 x4 vdd vdd pmos_lvt l=21n nfin=8
N5n y5 x5 vss vss nmos_lvt l=21n nfin=8
N5p y5 x5 vdd vdd pmos_lvt l=21n nfin=8
N6n y6 x6 vss vss nmos_lvt l=21n nfin=8
N6p y6 x6 vdd vdd pmos_lvt l=21n nfin=8
N7n y7 x7 vss vss nmos_lvt l=21n nfin=8
N7p y7 x7 vdd vdd pmos_lvt l=21n nfin=8

* OUTPUT DRIVERS
* 16/20 fins give 13 ps 20-80% edges into 10 fF at ss (Ion 29 and 24 uA/fin there)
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
Cx0 x0 vss {cwire}
Cx1 x1 vss {cwire}
Cx2 x2 vss {cwire}
Cx3 x3 vss {cwire}
Cx4 x4 vss {cwire}
Cx5 x5 vss {cwire}
Cx6 x6 vss {cwire}
Cx7 x7 vss {cwire}
* The kit's models carry no junction capacitance, so each stack node also gets an estimate of
* its shared diffusion (24 fins, about 0.04 fF a fin). With wire alone the node is so light
* that trap integration puts NaN into the device state on a fast edge.
Cs0 s0 vss {cwire+1f}
Cs1 s1 vss {cwire+1f}
Cs2 s2 vss {cwire+1f}
Cs3 s3 vss {cwire+1f}
Cs4 s4 vss {cwire+1f}
Cs5 s5 vss {cwire+1f}
Cs6 s6 vss {cwire+1f}
Cs7 s7 vss {cwire+1f}
Cy0 y0 vss {cwire}
Cy1 y1 vss {cwire}
Cy2 y2 vss {cwire}
Cy3 y3 vss {cwire}
Cy4 y4 vss {cwire}
Cy5 y5 vss {cwire}
Cy6 y6 vss {cwire}
Cy7 y7 vss {cwire}
Cwi ck_i vss {cwire}
Cwib ck_ib vss {cwire}
Cwq ck_q vss {cwire}
Cwqb ck_qb vss {cwire}
Cwd ck_div vss {cwire}
.ends buf
