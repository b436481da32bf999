* RING OSCILLATOR
.subckt ring vreg vss rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7

* MAIN INVERTERS
* p(j) is driven from p(j+3), so the eight inverters form one loop p0 p5 p2 p7 p4 p1 p6 p3
* that the latches below hold in its differential mode, 45 degrees per stage.
* 272 fins at 42n give 6.7 GHz (tt) and 5.7 GHz (ss) in band 15 at VREG 0.45 V with the buffer load,
* about 1.3 mW at tt, and twice the minimum length keeps flicker noise down.
NP0 p0 p3 vreg vreg pmos_lvt l=42n nfin=272
NN0 p0 p3 vss vss nmos_lvt l=42n nfin=272
NP1 p1 p4 vreg vreg pmos_lvt l=42n nfin=272
NN1 p1 p4 vss vss nmos_lvt l=42n nfin=272
NP2 p2 p5 vreg vreg pmos_lvt l=42n nfin=272
NN2 p2 p5 vss vss nmos_lvt l=42n nfin=272
NP3 p3 p6 vreg vreg pmos_lvt l=42n nfin=272
NN3 p3 p6 vss vss nmos_lvt l=42n nfin=272
NP4 p4 p7 vreg vreg pmos_lvt l=42n nfin=272
NN4 p4 p7 vss vss nmos_lvt l=42n nfin=272
NP5 p5 p0 vreg vreg pmos_lvt l=42n nfin=272
NN5 p5 p0 vss vss nmos_lvt l=42n nfin=272
NP6 p6 p1 vreg vreg pmos_lvt l=42n nfin=272
NN6 p6 p1 vss vss nmos_lvt l=42n nfin=272
NP7 p7 p2 vreg vreg pmos_lvt l=42n nfin=272
NN7 p7 p2 vss vss nmos_lvt l=42n nfin=272

* LATCHES
* Three quarters of the main strength locks p(k+4) to the complement of p(k) and still
* lets the main inverters flip the pair.
NLP0 p0 p4 vreg vreg pmos_lvt l=42n nfin=208
NLN0 p0 p4 vss vss nmos_lvt l=42n nfin=208
NLP1 p1 p5 vreg vreg pmos_lvt l=42n nfin=208
NLN1 p1 p5 vss vss nmos_lvt l=42n nfin=208
NLP2 p2 p6 vreg vreg pmos_lvt l=42n nfin=208
NLN2 p2 p6 vss vss nmos_lvt l=42n nfin=208
NLP3 p3 p7 vreg vreg pmos_lvt l=42n nfin=208
NLN3 p3 p7 vss vss nmos_lvt l=42n nfin=208
NLP4 p4 p0 vreg vreg pmos_lvt l=42n nfin=208
NLN4 p4 p0 vss vss nmos_lvt l=42n nfin=208
NLP5 p5 p1 vreg vreg pmos_lvt l=42n nfin=208
NLN5 p5 p1 vss vss nmos_lvt l=42n nfin=208
NLP6 p6 p2 vreg vreg pmos_lvt l=42n nfin=208
NLN6 p6 p2 vss vss nmos_lvt l=42n nfin=208
NLP7 p7 p3 vreg vreg pmos_lvt l=42n nfin=208
NLN7 p7 p3 vss vss nmos_lvt l=42n nfin=208

* RESET
* Pulling p0 low while p4 is free puts the latch pair p0/p4 in a differential state, so the
* loop can't rest in its even-mode state with p(k) = p(k+4). 96 fins hold p0 under 5 mV
* against its own inverter while VREG ramps at ss.
NRST p0 rst vss vss nmos_lvt l=21n nfin=96

* BAND CAPACITORS
* Each bit hangs a capacitor on p(k) and on p(k+4), with a PMOS switch between them. The
* switch midpoint is a virtual ground, so each node sees the full capacitor. A low band bit
* turns the switch on and adds the capacitor, so band 15 is the fastest. The 20k resistors hold
* both switch terminals at VREG, which keeps the off switch off over the whole swing. With 200k
* the off terminals crept up to 0.655 V at ss over 100 ns and dragged the frequency by 0.35%;
* 20k settles them within 5 ns and costs at most 1/20k of loss on a ring node for each off bit.
* Switch width scales with its capacitor, 40 fins per 22 fF unit.
C0_0 p0 s0_0 {22f*cscale}
C0_4 p4 s0_4 {22f*cscale}
NS0_0 s0_0 band0 s0_4 vreg pmos_lvt l=21n nfin=40
R0_0 s0_0 vreg {20k*rscale}
R0_4 s0_4 vreg {20k*rscale}
C0_1 p1 s0_1 {22f*cscale}
C0_5 p5 s0_5 {22f*cscale}
NS0_1 s0_1 band0 s0_5 vreg pmos_lvt l=21n nfin=40
R0_1 s0_1 vreg {20k*rscale}
R0_5 s0_5 vreg {20k*rscale}
C0_2 p2 s0_2 {22f*cscale}
C0_6 p6 s0_6 {22f*cscale}
NS0_2 s0_2 band0 s0_6 vreg pmos_lvt l=21n nfin=40
R0_2 s0_2 vreg {20k*rscale}
R0_6 s0_6 vreg {20k*rscale}
C0_3 p3 s0_3 {22f*cscale}
C0_7 p7 s0_7 {22f*cscale}
NS0_3 s0_3 band0 s0_7 vreg pmos_lvt l=21n nfin=40
R0_3 s0_3 vreg {20k*rscale}
R0_7 s0_7 vreg {20k*rscale}

C1_0 p0 s1_0 {44f*cscale}
C1_4 p4 s1_4 {44f*cscale}
NS1_0 s1_0 band1 s1_4 vreg pmos_lvt l=21n nfin=80
R1_0 s1_0 vreg {20k*rscale}
R1_4 s1_4 vreg {20k*rscale}
C1_1 p1 s1_1 {44f*cscale}
C1_5 p5 s1_5 {44f*cscale}
NS1_1 s1_1 band1 s1_5 vreg pmos_lvt l=21n nfin=80
R1_1 s1_1 vreg {20k*rscale}
R1_5 s1_5 vreg {20k*rscale}
C1_2 p2 s1_2 {44f*cscale}
C1_6 p6 s1_6 {44f*cscale}
NS1_2 s1_2 band1 s1_6 vreg pmos_lvt l=21n nfin=80
R1_2 s1_2 vreg {20k*rscale}
R1_6 s1_6 vreg {20k*rscale}
C1_3 p3 s1_3 {44f*cscale}
C1_7 p7 s1_7 {44f*cscale}
NS1_3 s1_3 band1 s1_7 vreg pmos_lvt l=21n nfin=80
R1_3 s1_3 vreg {20k*rscale}
R1_7 s1_7 vreg {20k*rscale}

C2_0 p0 s2_0 {88f*cscale}
C2_4 p4 s2_4 {88f*cscale}
NS2_0 s2_0 band2 s2_4 vreg pmos_lvt l=21n nfin=160
R2_0 s2_0 vreg {20k*rscale}
R2_4 s2_4 vreg {20k*rscale}
C2_1 p1 s2_1 {88f*cscale}
C2_5 p5 s2_5 {88f*cscale}
NS2_1 s2_1 band2 s2_5 vreg pmos_lvt l=21n nfin=160
R2_1 s2_1 vreg {20k*rscale}
R2_5 s2_5 vreg {20k*rscale}
C2_2 p2 s2_2 {88f*cscale}
C2_6 p6 s2_6 {88f*cscale}
NS2_2 s2_2 band2 s2_6 vreg pmos_lvt l=21n nfin=160
R2_2 s2_2 vreg {20k*rscale}
R2_6 s2_6 vreg {20k*rscale}
C2_3 p3 s2_3 {88f*cscale}
C2_7 p7 s2_7 {88f*cscale}
NS2_3 s2_3 band2 s2_7 vreg pmos_lvt l=21n nfin=160
R2_3 s2_3 vreg {20k*rscale}
R2_7 s2_7 vreg {20k*rscale}

C3_0 p0 s3_0 {176f*cscale}
C3_4 p4 s3_4 {176f*cscale}
NS3_0 s3_0 band3 s3_4 vreg pmos_lvt l=21n nfin=320
R3_0 s3_0 vreg {20k*rscale}
R3_4 s3_4 vreg {20k*rscale}
C3_1 p1 s3_1 {176f*cscale}
C3_5 p5 s3_5 {176f*cscale}
NS3_1 s3_1 band3 s3_5 vreg pmos_lvt l=21n nfin=320
R3_1 s3_1 vreg {20k*rscale}
R3_5 s3_5 vreg {20k*rscale}
C3_2 p2 s3_2 {176f*cscale}
C3_6 p6 s3_6 {176f*cscale}
NS3_2 s3_2 band3 s3_6 vreg pmos_lvt l=21n nfin=320
R3_2 s3_2 vreg {20k*rscale}
R3_6 s3_6 vreg {20k*rscale}
C3_3 p3 s3_3 {176f*cscale}
C3_7 p7 s3_7 {176f*cscale}
NS3_3 s3_3 band3 s3_7 vreg pmos_lvt l=21n nfin=320
R3_3 s3_3 vreg {20k*rscale}
R3_7 s3_7 vreg {20k*rscale}

* WIRE LOAD
Cwp0 p0 vss {cwire}
Cwp1 p1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwp3 p3 vss {cwire}
Cwp4 p4 vss {cwire}
Cwp5 p5 vss {cwire}
Cwp6 p6 vss {cwire}
Cwp7 p7 vss {cwire}
Cws0_0 s0_0 vss {cwire}
Cws0_1 s0_1 vss {cwire}
Cws0_2 s0_2 vss {cwire}
Cws0_3 s0_3 vss {cwire}
Cws0_4 s0_4 vss {cwire}
Cws0_5 s0_5 vss {cwire}
Cws0_6 s0_6 vss {cwire}
Cws0_7 s0_7 vss {cwire}
Cws1_0 s1_0 vss {cwire}
Cws1_1 s1_1 vss {cwire}
Cws1_2 s1_2 vss {cwire}
Cws1_3 s1_3 vss {cwire}
Cws1_4 s1_4 vss {cwire}
Cws1_5 s1_5 vss {cwire}
Cws1_6 s1_6 vss {cwire}
Cws1_7 s1_7 vss {cwire}
Cws2_0 s2_0 vss {cwire}
Cws2_1 s2_1 vss {cwire}
Cws2_2 s2_2 vss {cwire}
Cws2_3 s2_3 vss {cwire}
Cws2_4 s2_4 vss {cwire}
Cws2_5 s2_5 vss {cwire}
Cws2_6 s2_6 vss {cwire}
Cws2_7 s2_7 vss {cwire}
Cws3_0 s3_0 vss {cwire}
Cws3_1 s3_1 vss {cwire}
Cws3_2 s3_2 vss {cwire}
Cws3_3 s3_3 vss {cwire}
Cws3_4 s3_4 vss {cwire}
Cws3_5 s3_5 vss {cwire}
Cws3_6 s3_6 vss {cwire}
Cws3_7 s3_7 vss {cwire}
.ends ring
