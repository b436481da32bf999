* FEEDBACK DIVIDER
.subckt div vdd vss ck nsel0 nsel1 fb

* DIVIDE BY 2
* Static master-slave toggle flop, so that every node is driven at either clock level. The
* dynamic TSPC stage of the first cut floated with the clock stopped and gave 95 fb edges at
* ss with ck held low (divstop bench). 4 fins divide 11.4 GHz at ff and 7.3 GHz at ss, band 15
* at VCTRL 0.55 V plus at least 10% (div_check).
NC1 ckb ck vss vss nmos_lvt l=21n nfin=6
NC2 ckb ck vdd vdd pmos_lvt l=21n nfin=6

* master, open while ck is low
N001 m0 ckb t0 vss nmos_lvt l=21n nfin=4
N002 m0 ck t0 vdd pmos_lvt l=21n nfin=4
N003 mi0 m0 vss vss nmos_lvt l=21n nfin=4
N004 mi0 m0 vdd vdd pmos_lvt l=21n nfin=4
N005 a0 mi0 vdd vdd pmos_lvt l=21n nfin=2
N006 m0 ckb a0 vdd pmos_lvt l=21n nfin=2
N007 m0 ck b0 vss nmos_lvt l=21n nfin=2
N008 b0 mi0 vss vss nmos_lvt l=21n nfin=2

* slave, open while ck is high
N009 s0 ck mi0 vss nmos_lvt l=21n nfin=4
N010 s0 ckb mi0 vdd pmos_lvt l=21n nfin=4
N011 q0 s0 vss vss nmos_lvt l=21n nfin=4
N012 q0 s0 vdd vdd pmos_lvt l=21n nfin=4
N013 c0 q0 vdd vdd pmos_lvt l=21n nfin=2
N014 s0 ck c0 vdd pmos_lvt l=21n nfin=2
N015 s0 ckb e0 vss nmos_lvt l=21n nfin=2
N016 e0 q0 vss vss nmos_lvt l=21n nfin=2

* The master reads the complement of q0 from its own inverter, not from s0, so that charge
* sharing with m0 can't flip the slave when the master opens.
N017 t0 q0 vss vss nmos_lvt l=21n nfin=4
N018 t0 q0 vdd vdd pmos_lvt l=21n nfin=4

* COUNTER CLOCKS
N019 ck2 s0 vss vss nmos_lvt l=21n nfin=6
N020 ck2 s0 vdd vdd pmos_lvt l=21n nfin=6
N021 ck2b q0 vss vss nmos_lvt l=21n nfin=6
N022 ck2b q0 vdd vdd pmos_lvt l=21n nfin=6

* FEEDBACK GATE
* x1 = NOR(q2 & nselb1, s1 & q4 & nsel0, q3 & q4) and q1 takes x1 on the ck2 edge, which counts
* ck2 by 5 + 2*nsel1 + nsel0. Every one of the 16 register states joins that count within five
* ck2 periods, so the divider needs no reset.
NG01 g1a q2 vdd vdd pmos_lvt l=21n nfin=2
NG02 g1a nselb1 vdd vdd pmos_lvt l=21n nfin=2
NG03 g1b s1 g1a vdd pmos_lvt l=21n nfin=2
NG04 g1b q4 g1a vdd pmos_lvt l=21n nfin=2
NG05 g1b nsel0 g1a vdd pmos_lvt l=21n nfin=2
NG06 x1 q3 g1b vdd pmos_lvt l=21n nfin=2
NG07 x1 q4 g1b vdd pmos_lvt l=21n nfin=2
NG08 x1 q2 h1a vss nmos_lvt l=21n nfin=2
NG09 h1a nselb1 vss vss nmos_lvt l=21n nfin=2
NG10 x1 s1 h1b vss nmos_lvt l=21n nfin=2
NG11 h1b q4 h1c vss nmos_lvt l=21n nfin=2
NG12 h1c nsel0 vss vss nmos_lvt l=21n nfin=2
NG13 x1 q3 h1d vss nmos_lvt l=21n nfin=2
NG14 h1d q4 vss vss nmos_lvt l=21n nfin=2
NG15 nselb1 nsel1 vdd vdd pmos_lvt l=21n nfin=2
NG16 nselb1 nsel1 vss vss nmos_lvt l=21n nfin=2

* COUNTER FLOPS
* Static like the divide-by-2, so fb holds when ck2 stops. 2 fins, since they run at ck/2.

* FLOP 1
N101 m1 ck2b x1 vss nmos_lvt l=21n nfin=2
N102 m1 ck2 x1 vdd pmos_lvt l=21n nfin=2
N103 mi1 m1 vss vss nmos_lvt l=21n nfin=2
N104 mi1 m1 vdd vdd pmos_lvt l=21n nfin=2
N105 a1 mi1 vdd vdd pmos_lvt l=21n nfin=2
N106 m1 ck2b a1 vdd pmos_lvt l=21n nfin=2
N107 m1 ck2 b1 vss nmos_lvt l=21n nfin=2
N108 b1 mi1 vss vss nmos_lvt l=21n nfin=2
N109 s1 ck2 mi1 vss nmos_lvt l=21n nfin=2
N110 s1 ck2b mi1 vdd pmos_lvt l=21n nfin=2
N111 q1 s1 vss vss nmos_lvt l=21n nfin=2
N112 q1 s1 vdd vdd pmos_lvt l=21n nfin=2
N113 c1 q1 vdd vdd pmos_lvt l=21n nfin=2
N114 s1 ck2 c1 vdd pmos_lvt l=21n nfin=2
N115 s1 ck2b e1 vss nmos_lvt l=21n nfin=2
N116 e1 q1 vss vss nmos_lvt l=21n nfin=2

* FLOP 2
N201 m2 ck2b q1 vss nmos_lvt l=21n nfin=2
N202 m2 ck2 q1 vdd pmos_lvt l=21n nfin=2
N203 mi2 m2 vss vss nmos_lvt l=21n nfin=2
N204 mi2 m2 vdd vdd pmos_lvt l=21n nfin=2
N205 a2 mi2 vdd vdd pmos_lvt l=21n nfin=2
N206 m2 ck2b a2 vdd pmos_lvt l=21n nfin=2
N207 m2 ck2 b2 vss nmos_lvt l=21n nfin=2
N208 b2 mi2 vss vss nmos_lvt l=21n nfin=2
N209 s2 ck2 mi2 vss nmos_lvt l=21n nfin=2
N210 s2 ck2b mi2 vdd pmos_lvt l=21n nfin=2
N211 q2 s2 vss vss nmos_lvt l=21n nfin=2
N212 q2 s2 vdd vdd pmos_lvt l=21n nfin=2
N213 c2 q2 vdd vdd pmos_lvt l=21n nfin=2
N214 s2 ck2 c2 vdd pmos_lvt l=21n nfin=2
N215 s2 ck2b e2 vss nmos_lvt l=21n nfin=2
N216 e2 q2 vss vss nmos_lvt l=21n nfin=2

* FLOP 3
N301 m3 ck2b q2 vss nmos_lvt l=21n nfin=2
N302 m3 ck2 q2 vdd pmos_lvt l=21n nfin=2
N303 mi3 m3 vss vss nmos_lvt l=21n nfin=2
N304 mi3 m3 vdd vdd pmos_lvt l=21n nfin=2
N305 a3 mi3 vdd vdd pmos_lvt l=21n nfin=2
N306 m3 ck2b a3 vdd pmos_lvt l=21n nfin=2
N307 m3 ck2 b3 vss nmos_lvt l=21n nfin=2
N308 b3 mi3 vss vss nmos_lvt l=21n nfin=2
N309 s3 ck2 mi3 vss nmos_lvt l=21n nfin=2
N310 s3 ck2b mi3 vdd pmos_lvt l=21n nfin=2
N311 q3 s3 vss vss nmos_lvt l=21n nfin=2
N312 q3 s3 vdd vdd pmos_lvt l=21n nfin=2
N313 c3 q3 vdd vdd pmos_lvt l=21n nfin=2
N314 s3 ck2 c3 vdd pmos_lvt l=21n nfin=2
N315 s3 ck2b e3 vss nmos_lvt l=21n nfin=2
N316 e3 q3 vss vss nmos_lvt l=21n nfin=2

* FLOP 4
N401 m4 ck2b q3 vss nmos_lvt l=21n nfin=2
N402 m4 ck2 q3 vdd pmos_lvt l=21n nfin=2
N403 mi4 m4 vss vss nmos_lvt l=21n nfin=2
N404 mi4 m4 vdd vdd pmos_lvt l=21n nfin=2
N405 a4 mi4 vdd vdd pmos_lvt l=21n nfin=2
N406 m4 ck2b a4 vdd pmos_lvt l=21n nfin=2
N407 m4 ck2 b4 vss nmos_lvt l=21n nfin=2
N408 b4 mi4 vss vss nmos_lvt l=21n nfin=2
N409 s4 ck2 mi4 vss nmos_lvt l=21n nfin=2
N410 s4 ck2b mi4 vdd pmos_lvt l=21n nfin=2
N411 q4 s4 vss vss nmos_lvt l=21n nfin=2
N412 q4 s4 vdd vdd pmos_lvt l=21n nfin=2
N413 c4 q4 vdd vdd pmos_lvt l=21n nfin=2
N414 s4 ck2 c4 vdd pmos_lvt l=21n nfin=2
N415 s4 ck2b e4 vss nmos_lvt l=21n nfin=2
N416 e4 q4 vss vss nmos_lvt l=21n nfin=2

* OUTPUT BUFFER
NB1 fb s1 vdd vdd pmos_lvt l=21n nfin=4
NB2 fb s1 vss vss nmos_lvt l=21n nfin=4

* WIRE LOADS
Cwckb ckb vss {cwire}
Cwm0 m0 vss {cwire}
Cwt0 t0 vss {cwire}
Cwmi0 mi0 vss {cwire}
Cwa0 a0 vss {cwire}
Cwb0 b0 vss {cwire}
Cws0 s0 vss {cwire}
Cwq0 q0 vss {cwire}
Cwc0 c0 vss {cwire}
Cwe0 e0 vss {cwire}
Cwck2 ck2 vss {cwire}
Cwck2b ck2b vss {cwire}
Cwg1a g1a vss {cwire}
Cwg1b g1b vss {cwire}
Cwx1 x1 vss {cwire}
Cwh1a h1a vss {cwire}
Cwh1b h1b vss {cwire}
Cwh1c h1c vss {cwire}
Cwh1d h1d vss {cwire}
Cwnselb1 nselb1 vss {cwire}
Cwm1 m1 vss {cwire}
Cwmi1 mi1 vss {cwire}
Cwa1 a1 vss {cwire}
Cwb1 b1 vss {cwire}
Cws1 s1 vss {cwire}
Cwq1 q1 vss {cwire}
Cwc1 c1 vss {cwire}
Cwe1 e1 vss {cwire}
Cwm2 m2 vss {cwire}
Cwmi2 mi2 vss {cwire}
Cwa2 a2 vss {cwire}
Cwb2 b2 vss {cwire}
Cws2 s2 vss {cwire}
Cwq2 q2 vss {cwire}
Cwc2 c2 vss {cwire}
Cwe2 e2 vss {cwire}
Cwm3 m3 vss {cwire}
Cwmi3 mi3 vss {cwire}
Cwa3 a3 vss {cwire}
Cwb3 b3 vss {cwire}
Cws3 s3 vss {cwire}
Cwq3 q3 vss {cwire}
Cwc3 c3 vss {cwire}
Cwe3 e3 vss {cwire}
Cwm4 m4 vss {cwire}
Cwmi4 mi4 vss {cwire}
Cwa4 a4 vss {cwire}
Cwb4 b4 vss {cwire}
Cws4 s4 vss {cwire}
Cwq4 q4 vss {cwire}
Cwc4 c4 vss {cwire}
Cwe4 e4 vss {cwire}
Cwfb fb vss {cwire}

* DIFFUSION
Cjckb ckb vss {12*cjfin}
Cjm0 m0 vss {12*cjfin}
Cjt0 t0 vss {16*cjfin}
Cjmi0 mi0 vss {16*cjfin}
Cja0 a0 vss {4*cjfin}
Cjb0 b0 vss {4*cjfin}
Cjs0 s0 vss {12*cjfin}
Cjq0 q0 vss {8*cjfin}
Cjc0 c0 vss {4*cjfin}
Cje0 e0 vss {4*cjfin}
Cjck2 ck2 vss {12*cjfin}
Cjck2b ck2b vss {12*cjfin}
Cjg1a g1a vss {10*cjfin}
Cjg1b g1b vss {10*cjfin}
Cjx1 x1 vss {14*cjfin}
Cjh1a h1a vss {4*cjfin}
Cjh1b h1b vss {4*cjfin}
Cjh1c h1c vss {4*cjfin}
Cjh1d h1d vss {4*cjfin}
Cjnselb1 nselb1 vss {4*cjfin}
Cjm1 m1 vss {8*cjfin}
Cjmi1 mi1 vss {8*cjfin}
Cja1 a1 vss {4*cjfin}
Cjb1 b1 vss {4*cjfin}
Cjs1 s1 vss {8*cjfin}
Cjq1 q1 vss {8*cjfin}
Cjc1 c1 vss {4*cjfin}
Cje1 e1 vss {4*cjfin}
Cjm2 m2 vss {8*cjfin}
Cjmi2 mi2 vss {8*cjfin}
Cja2 a2 vss {4*cjfin}
Cjb2 b2 vss {4*cjfin}
Cjs2 s2 vss {8*cjfin}
Cjq2 q2 vss {8*cjfin}
Cjc2 c2 vss {4*cjfin}
Cje2 e2 vss {4*cjfin}
Cjm3 m3 vss {8*cjfin}
Cjmi3 mi3 vss {8*cjfin}
Cja3 a3 vss {4*cjfin}
Cjb3 b3 vss {4*cjfin}
Cjs3 s3 vss {8*cjfin}
Cjq3 q3 vss {8*cjfin}
Cjc3 c3 vss {4*cjfin}
Cje3 e3 vss {4*cjfin}
Cjm4 m4 vss {8*cjfin}
Cjmi4 mi4 vss {8*cjfin}
Cja4 a4 vss {4*cjfin}
Cjb4 b4 vss {4*cjfin}
Cjs4 s4 vss {8*cjfin}
Cjq4 q4 vss {4*cjfin}
Cjc4 c4 vss {4*cjfin}
Cje4 e4 vss {4*cjfin}
Cjfb fb vss {8*cjfin}
.ends div
