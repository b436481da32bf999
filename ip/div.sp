* FEEDBACK DIVIDER
.subckt div vdd vss ck nsel0 nsel1 fb

* DIVIDE BY 2 (clocked at ck up to 5 GHz)
* 4 fins divide 4.4 GHz at ss and 5 GHz at ff in div_check. The output stage has 6 fins because it drives the 16 clock gates of the counter.
N01 d0a ck2 vdd vdd pmos_lvt l=21n nfin=4
N02 x0 ck d0a vdd pmos_lvt l=21n nfin=4
N03 x0 ck2 vss vss nmos_lvt l=21n nfin=4
N04 y0 ck vdd vdd pmos_lvt l=21n nfin=4
N05 y0 x0 d0b vss nmos_lvt l=21n nfin=4
N06 d0b ck vss vss nmos_lvt l=21n nfin=4
N07 ck2 y0 vdd vdd pmos_lvt l=21n nfin=6
N08 ck2 y0 d0c vss nmos_lvt l=21n nfin=6
N09 d0c ck vss vss nmos_lvt l=21n nfin=6

* FLOP 1 WITH FEEDBACK GATE
* x1 = NOR(q2 & nselb1, q1b & q4 & nsel0, q3 & q4) while ck2 is low, which counts ck2 by 5 + 2*nsel1 + nsel0.
* Every one of the 16 register states joins that count within five ck2 periods, so the divider needs no reset.
* 2 fins each, since the counter runs at ck/2 and div_check passes at 4.4 GHz at ss with the four-high PMOS stack
N10 g1a q2 vdd vdd pmos_lvt l=21n nfin=2
N11 g1a nselb1 vdd vdd pmos_lvt l=21n nfin=2
N12 g1b q1b g1a vdd pmos_lvt l=21n nfin=2
N13 g1b q4 g1a vdd pmos_lvt l=21n nfin=2
N14 g1b nsel0 g1a vdd pmos_lvt l=21n nfin=2
N15 g1c q3 g1b vdd pmos_lvt l=21n nfin=2
N16 g1c q4 g1b vdd pmos_lvt l=21n nfin=2
N17 x1 ck2 g1c vdd pmos_lvt l=21n nfin=2
N18 x1 q2 h1a vss nmos_lvt l=21n nfin=2
N19 h1a nselb1 vss vss nmos_lvt l=21n nfin=2
N20 x1 q1b h1b vss nmos_lvt l=21n nfin=2
N21 h1b q4 h1c vss nmos_lvt l=21n nfin=2
N22 h1c nsel0 vss vss nmos_lvt l=21n nfin=2
N23 x1 q3 h1d vss nmos_lvt l=21n nfin=2
N24 h1d q4 vss vss nmos_lvt l=21n nfin=2
N25 y1 ck2 vdd vdd pmos_lvt l=21n nfin=2
N26 y1 x1 e1a vss nmos_lvt l=21n nfin=2
N27 e1a ck2 vss vss nmos_lvt l=21n nfin=2
N28 q1 y1 vdd vdd pmos_lvt l=21n nfin=2
N29 q1 y1 e1b vss nmos_lvt l=21n nfin=2
N30 e1b ck2 vss vss nmos_lvt l=21n nfin=2

* FLOPS 2 TO 4
N31 d2a q1b vdd vdd pmos_lvt l=21n nfin=2
N32 x2 ck2 d2a vdd pmos_lvt l=21n nfin=2
N33 x2 q1b vss vss nmos_lvt l=21n nfin=2
N34 y2 ck2 vdd vdd pmos_lvt l=21n nfin=2
N35 y2 x2 e2a vss nmos_lvt l=21n nfin=2
N36 e2a ck2 vss vss nmos_lvt l=21n nfin=2
N37 q2 y2 vdd vdd pmos_lvt l=21n nfin=2
N38 q2 y2 e2b vss nmos_lvt l=21n nfin=2
N39 e2b ck2 vss vss nmos_lvt l=21n nfin=2

N40 d3a q2 vdd vdd pmos_lvt l=21n nfin=2
N41 x3 ck2 d3a vdd pmos_lvt l=21n nfin=2
N42 x3 q2 vss vss nmos_lvt l=21n nfin=2
N43 y3 ck2 vdd vdd pmos_lvt l=21n nfin=2
N44 y3 x3 e3a vss nmos_lvt l=21n nfin=2
N45 e3a ck2 vss vss nmos_lvt l=21n nfin=2
N46 q3b y3 vdd vdd pmos_lvt l=21n nfin=2
N47 q3b y3 e3b vss nmos_lvt l=21n nfin=2
N48 e3b ck2 vss vss nmos_lvt l=21n nfin=2

N49 d4a q3b vdd vdd pmos_lvt l=21n nfin=2
N50 x4 ck2 d4a vdd pmos_lvt l=21n nfin=2
N51 x4 q3b vss vss nmos_lvt l=21n nfin=2
N52 y4 ck2 vdd vdd pmos_lvt l=21n nfin=2
N53 y4 x4 e4a vss nmos_lvt l=21n nfin=2
N54 e4a ck2 vss vss nmos_lvt l=21n nfin=2
N55 q4 y4 vdd vdd pmos_lvt l=21n nfin=2
N56 q4 y4 e4b vss nmos_lvt l=21n nfin=2
N57 e4b ck2 vss vss nmos_lvt l=21n nfin=2

* STATIC INVERTERS
* The gate is negative-unate and the flops invert, so q1b and q3 supply the literals of the other polarity
N58 q1b q1 vdd vdd pmos_lvt l=21n nfin=2
N59 q1b q1 vss vss nmos_lvt l=21n nfin=2
N60 q3 q3b vdd vdd pmos_lvt l=21n nfin=2
N61 q3 q3b vss vss nmos_lvt l=21n nfin=2
N62 nselb1 nsel1 vdd vdd pmos_lvt l=21n nfin=1
N63 nselb1 nsel1 vss vss nmos_lvt l=21n nfin=1

* OUTPUT BUFFER
N64 fb q1b vdd vdd pmos_lvt l=21n nfin=4
N65 fb q1b vss vss nmos_lvt l=21n nfin=4

* WIRE LOADS
Cw01 d0a vss {cwire}
Cw02 x0 vss {cwire}
Cw03 y0 vss {cwire}
Cw04 d0b vss {cwire}
Cw05 ck2 vss {cwire}
Cw06 d0c vss {cwire}
Cw07 g1a vss {cwire}
Cw08 g1b vss {cwire}
Cw09 g1c vss {cwire}
Cw10 x1 vss {cwire}
Cw11 h1a vss {cwire}
Cw12 h1b vss {cwire}
Cw13 h1c vss {cwire}
Cw14 h1d vss {cwire}
Cw15 y1 vss {cwire}
Cw16 e1a vss {cwire}
Cw17 q1 vss {cwire}
Cw18 e1b vss {cwire}
Cw19 d2a vss {cwire}
Cw20 x2 vss {cwire}
Cw21 y2 vss {cwire}
Cw22 e2a vss {cwire}
Cw23 q2 vss {cwire}
Cw24 e2b vss {cwire}
Cw25 d3a vss {cwire}
Cw26 x3 vss {cwire}
Cw27 y3 vss {cwire}
Cw28 e3a vss {cwire}
Cw29 q3b vss {cwire}
Cw30 e3b vss {cwire}
Cw31 d4a vss {cwire}
Cw32 x4 vss {cwire}
Cw33 y4 vss {cwire}
Cw34 e4a vss {cwire}
Cw35 q4 vss {cwire}
Cw36 e4b vss {cwire}
Cw37 q1b vss {cwire}
Cw38 q3 vss {cwire}
Cw39 nselb1 vss {cwire}
Cw40 fb vss {cwire}
.ends div
