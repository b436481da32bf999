* RING OSCILLATOR
.subckt ring vreg vss rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7

* MAIN INVERTERS
* p(j) is driven from p(j+3), so the eight inverters form one loop p0 p5 p2 p7 p4 p1 p6 p3
* that the latches below hold in its differential mode, 45 degrees per stage.
* With the diffusion in, the ring is self-loaded in band 15, so width sets power and the
* band capacitors' share rather than speed. 408 fins draw 3.23 mW from VDD at 4.0 GHz at tt
* with the regulator and buffers, 2.66 mW of it through the ring, which the jitter budget asks
* for. Twice the minimum length keeps flicker noise down.
NP0 p0 p3 vreg vreg pmos_lvt l=42n nfin=408
NN0 p0 p3 vss vss nmos_lvt l=42n nfin=408
NP1 p1 p4 vreg vreg pmos_lvt l=42n nfin=408
NN1 p1 p4 vss vss nmos_lvt l=42n nfin=408
NP2 p2 p5 vreg vreg pmos_lvt l=42n nfin=408
NN2 p2 p5 vss vss nmos_lvt l=42n nfin=408
NP3 p3 p6 vreg vreg pmos_lvt l=42n nfin=408
NN3 p3 p6 vss vss nmos_lvt l=42n nfin=408
NP4 p4 p7 vreg vreg pmos_lvt l=42n nfin=408
NN4 p4 p7 vss vss nmos_lvt l=42n nfin=408
NP5 p5 p0 vreg vreg pmos_lvt l=42n nfin=408
NN5 p5 p0 vss vss nmos_lvt l=42n nfin=408
NP6 p6 p1 vreg vreg pmos_lvt l=42n nfin=408
NN6 p6 p1 vss vss nmos_lvt l=42n nfin=408
NP7 p7 p2 vreg vreg pmos_lvt l=42n nfin=408
NN7 p7 p2 vss vss nmos_lvt l=42n nfin=408

* LATCHES
* 156 fins, about 0.38 of the main strength, lock p(k+4) to the complement of p(k). With the
* first cut's main inverters and the diffusion in, a ratio of 0.75 put band 15 at vmid at
* 3.47 GHz at ss, and 0.5 put it at 4.47 GHz.
NLP0 p0 p4 vreg vreg pmos_lvt l=42n nfin=156
NLN0 p0 p4 vss vss nmos_lvt l=42n nfin=156
NLP1 p1 p5 vreg vreg pmos_lvt l=42n nfin=156
NLN1 p1 p5 vss vss nmos_lvt l=42n nfin=156
NLP2 p2 p6 vreg vreg pmos_lvt l=42n nfin=156
NLN2 p2 p6 vss vss nmos_lvt l=42n nfin=156
NLP3 p3 p7 vreg vreg pmos_lvt l=42n nfin=156
NLN3 p3 p7 vss vss nmos_lvt l=42n nfin=156
NLP4 p4 p0 vreg vreg pmos_lvt l=42n nfin=156
NLN4 p4 p0 vss vss nmos_lvt l=42n nfin=156
NLP5 p5 p1 vreg vreg pmos_lvt l=42n nfin=156
NLN5 p5 p1 vss vss nmos_lvt l=42n nfin=156
NLP6 p6 p2 vreg vreg pmos_lvt l=42n nfin=156
NLN6 p6 p2 vss vss nmos_lvt l=42n nfin=156
NLP7 p7 p3 vreg vreg pmos_lvt l=42n nfin=156
NLN7 p7 p3 vss vss nmos_lvt l=42n nfin=156

* RESET
* rst pulls p0 and p7 low. The main inverters then drive p4 high, so three latch pairs start
* differential and two edges leave at release. With latches this weak the even-mode state
* p(k) = p(k+4) is stable, and with p0 alone held low the ring stayed there in band 0 at ss
* and at tt (start-up bench). Each reset device fights a fully-on main PMOS, and 192 fins hold
* p0 near 60 mV at ss while VREG ramps, where 96 fins let it rise to 0.22 V. The other six
* nodes carry an equal device that is held off, so every phase sees the same load.
NRST0 p0 rst vss vss nmos_lvt l=21n nfin=192
NRST7 p7 rst vss vss nmos_lvt l=21n nfin=192
NRD1 p1 vss vss vss nmos_lvt l=21n nfin=192
NRD2 p2 vss vss vss nmos_lvt l=21n nfin=192
NRD3 p3 vss vss vss nmos_lvt l=21n nfin=192
NRD4 p4 vss vss vss nmos_lvt l=21n nfin=192
NRD5 p5 vss vss vss nmos_lvt l=21n nfin=192
NRD6 p6 vss vss vss nmos_lvt l=21n nfin=192

* BAND CAPACITORS
* Each bit hangs a capacitor on p(k) and on p(k+4), with a PMOS switch between them. The
* switch midpoint is a virtual ground, so each node sees the full capacitor. A low band bit
* turns the switch on and adds the capacitor, so band 15 is the fastest. The 20k resistors hold
* both switch terminals at VREG, which keeps the off switch off over the whole swing. With 200k
* the off terminals crept up to 0.655 V at ss over 100 ns.
* The band search runs at the bias block's vmid tap (0.4285 V at ss, 0.4735 V at ff). There,
* 33 fF units with 30 switch fins each put band 0 at 2.497 GHz at ff and band 15 at 4.203 GHz at
* ss, against 2.425 and 4.12 GHz. A larger unit lowers band 0 and leaves band 15 alone (36.5 fF:
* 2.326 and 7.527 GHz at ff), since an off switch loads the ring only with its diffusion in
* series with its capacitor. Fewer switch fins raise band 15 and cost band 0 about 1% at ff.
* With 38.5 fF and 20 fins a unit, band 0 at ff reads 2.267 GHz and band 15 at ss 4.382 GHz at
* the tap. The on switch's resistance falls as VREG rises, so the thinner switches raise Kvco
* at 4.0 GHz at tt from 23.3 to 24.5 GHz/V.
C0_0 p0 s0_0 {38.5f*cscale}  $ band 0 at ff 6.5% under 2.425 GHz at the tap
C0_4 p4 s0_4 {38.5f*cscale}
NS0_0 s0_0 band0 s0_4 vreg pmos_lvt l=21n nfin=20  $ band 15 at ss 6.3% over 4.12 GHz at the tap
R0_0 s0_0 vreg {20k*rscale}
R0_4 s0_4 vreg {20k*rscale}
C0_1 p1 s0_1 {38.5f*cscale}
C0_5 p5 s0_5 {38.5f*cscale}
NS0_1 s0_1 band0 s0_5 vreg pmos_lvt l=21n nfin=20
R0_1 s0_1 vreg {20k*rscale}
R0_5 s0_5 vreg {20k*rscale}
C0_2 p2 s0_2 {38.5f*cscale}
C0_6 p6 s0_6 {38.5f*cscale}
NS0_2 s0_2 band0 s0_6 vreg pmos_lvt l=21n nfin=20
R0_2 s0_2 vreg {20k*rscale}
R0_6 s0_6 vreg {20k*rscale}
C0_3 p3 s0_3 {38.5f*cscale}
C0_7 p7 s0_7 {38.5f*cscale}
NS0_3 s0_3 band0 s0_7 vreg pmos_lvt l=21n nfin=20
R0_3 s0_3 vreg {20k*rscale}
R0_7 s0_7 vreg {20k*rscale}

C1_0 p0 s1_0 {77f*cscale}
C1_4 p4 s1_4 {77f*cscale}
NS1_0 s1_0 band1 s1_4 vreg pmos_lvt l=21n nfin=40
R1_0 s1_0 vreg {20k*rscale}
R1_4 s1_4 vreg {20k*rscale}
C1_1 p1 s1_1 {77f*cscale}
C1_5 p5 s1_5 {77f*cscale}
NS1_1 s1_1 band1 s1_5 vreg pmos_lvt l=21n nfin=40
R1_1 s1_1 vreg {20k*rscale}
R1_5 s1_5 vreg {20k*rscale}
C1_2 p2 s1_2 {77f*cscale}
C1_6 p6 s1_6 {77f*cscale}
NS1_2 s1_2 band1 s1_6 vreg pmos_lvt l=21n nfin=40
R1_2 s1_2 vreg {20k*rscale}
R1_6 s1_6 vreg {20k*rscale}
C1_3 p3 s1_3 {77f*cscale}
C1_7 p7 s1_7 {77f*cscale}
NS1_3 s1_3 band1 s1_7 vreg pmos_lvt l=21n nfin=40
R1_3 s1_3 vreg {20k*rscale}
R1_7 s1_7 vreg {20k*rscale}

C2_0 p0 s2_0 {154f*cscale}
C2_4 p4 s2_4 {154f*cscale}
NS2_0 s2_0 band2 s2_4 vreg pmos_lvt l=21n nfin=80
R2_0 s2_0 vreg {20k*rscale}
R2_4 s2_4 vreg {20k*rscale}
C2_1 p1 s2_1 {154f*cscale}
C2_5 p5 s2_5 {154f*cscale}
NS2_1 s2_1 band2 s2_5 vreg pmos_lvt l=21n nfin=80
R2_1 s2_1 vreg {20k*rscale}
R2_5 s2_5 vreg {20k*rscale}
C2_2 p2 s2_2 {154f*cscale}
C2_6 p6 s2_6 {154f*cscale}
NS2_2 s2_2 band2 s2_6 vreg pmos_lvt l=21n nfin=80
R2_2 s2_2 vreg {20k*rscale}
R2_6 s2_6 vreg {20k*rscale}
C2_3 p3 s2_3 {154f*cscale}
C2_7 p7 s2_7 {154f*cscale}
NS2_3 s2_3 band2 s2_7 vreg pmos_lvt l=21n nfin=80
R2_3 s2_3 vreg {20k*rscale}
R2_7 s2_7 vreg {20k*rscale}

C3_0 p0 s3_0 {308f*cscale}
C3_4 p4 s3_4 {308f*cscale}
NS3_0 s3_0 band3 s3_4 vreg pmos_lvt l=21n nfin=160
R3_0 s3_0 vreg {20k*rscale}
R3_4 s3_4 vreg {20k*rscale}
C3_1 p1 s3_1 {308f*cscale}
C3_5 p5 s3_5 {308f*cscale}
NS3_1 s3_1 band3 s3_5 vreg pmos_lvt l=21n nfin=160
R3_1 s3_1 vreg {20k*rscale}
R3_5 s3_5 vreg {20k*rscale}
C3_2 p2 s3_2 {308f*cscale}
C3_6 p6 s3_6 {308f*cscale}
NS3_2 s3_2 band3 s3_6 vreg pmos_lvt l=21n nfin=160
R3_2 s3_2 vreg {20k*rscale}
R3_6 s3_6 vreg {20k*rscale}
C3_3 p3 s3_3 {308f*cscale}
C3_7 p7 s3_7 {308f*cscale}
NS3_3 s3_3 band3 s3_7 vreg pmos_lvt l=21n nfin=160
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

* DIFFUSION
Cjvreg vreg vss {4512*cjfin}
Cjp0 p0 vss {1320*cjfin}
Cjp1 p1 vss {1320*cjfin}
Cjp2 p2 vss {1320*cjfin}
Cjp3 p3 vss {1320*cjfin}
Cjp4 p4 vss {1320*cjfin}
Cjp5 p5 vss {1320*cjfin}
Cjp6 p6 vss {1320*cjfin}
Cjp7 p7 vss {1320*cjfin}
Cjs0_0 s0_0 vss {20*cjfin}
Cjs0_1 s0_1 vss {20*cjfin}
Cjs0_2 s0_2 vss {20*cjfin}
Cjs0_3 s0_3 vss {20*cjfin}
Cjs0_4 s0_4 vss {20*cjfin}
Cjs0_5 s0_5 vss {20*cjfin}
Cjs0_6 s0_6 vss {20*cjfin}
Cjs0_7 s0_7 vss {20*cjfin}
Cjs1_0 s1_0 vss {40*cjfin}
Cjs1_1 s1_1 vss {40*cjfin}
Cjs1_2 s1_2 vss {40*cjfin}
Cjs1_3 s1_3 vss {40*cjfin}
Cjs1_4 s1_4 vss {40*cjfin}
Cjs1_5 s1_5 vss {40*cjfin}
Cjs1_6 s1_6 vss {40*cjfin}
Cjs1_7 s1_7 vss {40*cjfin}
Cjs2_0 s2_0 vss {80*cjfin}
Cjs2_1 s2_1 vss {80*cjfin}
Cjs2_2 s2_2 vss {80*cjfin}
Cjs2_3 s2_3 vss {80*cjfin}
Cjs2_4 s2_4 vss {80*cjfin}
Cjs2_5 s2_5 vss {80*cjfin}
Cjs2_6 s2_6 vss {80*cjfin}
Cjs2_7 s2_7 vss {80*cjfin}
Cjs3_0 s3_0 vss {160*cjfin}
Cjs3_1 s3_1 vss {160*cjfin}
Cjs3_2 s3_2 vss {160*cjfin}
Cjs3_3 s3_3 vss {160*cjfin}
Cjs3_4 s3_4 vss {160*cjfin}
Cjs3_5 s3_5 vss {160*cjfin}
Cjs3_6 s3_6 vss {160*cjfin}
Cjs3_7 s3_7 vss {160*cjfin}
.ends ring
