* TAP RESTORER
.subckt drestore vdd vss in inb out outb

* CROSS-COUPLED PAIR
* x is pulled down by in and is its VDD-swing complement. This is the PLL buffer's restorer at
* 48/16/32 fins, which flips from a 0.35 V input at ff, where its starving PMOS on the input
* itself holds the pull-up against the input NMOS.
Na x in vss vss nmos_lvt l=21n nfin=48
Nb s in vdd vdd pmos_lvt l=21n nfin=16
Nc x xb s vdd pmos_lvt l=21n nfin=32
Nab xb inb vss vss nmos_lvt l=21n nfin=48
Nbb sb inb vdd vdd pmos_lvt l=21n nfin=16
Ncb xb x sb vdd pmos_lvt l=21n nfin=32

* FIRST INVERTERS
* 16 fins, as in the PLL buffer, give 20-80% edges of 7.3 ps into 5 fF at tt and 4.0 GHz.
Nn out x vss vss nmos_lvt l=21n nfin=16
Np out x vdd vdd pmos_lvt l=21n nfin=16
Nnb outb xb vss vss nmos_lvt l=21n nfin=16
Npb outb xb vdd vdd pmos_lvt l=21n nfin=16

* WIRE LOADS
Cwx x vss {cwire}
Cwxb xb vss {cwire}
Cws s vss {cwire}
Cwsb sb vss {cwire}
Cwout out vss {cwire}
Cwoutb outb vss {cwire}

* DIFFUSION
* The stack nodes s and sb must keep theirs, as in the PLL buffer, or a fast edge can put NaN
* into the device state.
Cjx x vss {80*cjfin}
Cjxb xb vss {80*cjfin}
Cjs s vss {48*cjfin}
Cjsb sb vss {48*cjfin}
Cjout out vss {32*cjfin}
Cjoutb outb vss {32*cjfin}
.ends drestore

* DELAY LINE
.subckt dline vdd vss vregd ck band0 band1 band2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t0b t1b t2b t3b t4b t5b t6b t7b t8b

* INPUT SPLIT
* ckb is the complement of ck, and ckd its copy through an always-on pass gate, which has about
* the inverter's delay. The input stage's latch pulls the rest together.
NIn ckb ck vss vss nmos_lvt l=21n nfin=32  $ 32 fins, the floor of every device in the line
NIp ckb ck vdd vdd pmos_lvt l=21n nfin=32
NTn ckd vdd ck vss nmos_lvt l=21n nfin=32
NTp ckd vss ck vdd pmos_lvt l=21n nfin=32

* INPUT STAGE
* q and qb bring ck to VREGD swing, so stage 0 sees the edges that every later stage sees.
* With stage 0 driven from the VDD-swing split, its pulldown was overdriven, and the first
* tap interval ran 2.8 ps short of D/8 at tt (VREGD 0.43 V, band 5, 4.0 GHz), where it is
* now within 0.15 ps.
NQp qb ckd vregd vregd pmos_lvt l=21n nfin=48  $ the stages' own main inverter
NQn qb ckd vss vss nmos_lvt l=21n nfin=48
NQbp q ckb vregd vregd pmos_lvt l=21n nfin=48
NQbn q ckb vss vss nmos_lvt l=21n nfin=48
NQLp qb q vregd vregd pmos_lvt l=21n nfin=32
NQLn qb q vss vss nmos_lvt l=21n nfin=32
NQLbp q qb vregd vregd pmos_lvt l=21n nfin=32
NQLbn q qb vss vss nmos_lvt l=21n nfin=32

* STAGES
* Stage k drives pk from p(k-1)b and pkb from p(k-1), so every pk has the polarity of ck and tk
* rises k/8 of the line's delay after t0. Stage 0 is driven from qb and q. Stage 9 is a dummy, so
* that p8 sees the load that every other stage sees. Without its capacitors the last tap interval
* read 0.3 ps longer than the others at tt and 4.0 GHz.
* The restorer and the latch load every node with fixed gates, so the main inverters set both the
* speed of the fastest band and the power. 48 main fins against the 32-fin latch (a ratio of 0.67)
* put the fastest band at 195 ps at the ss vmid tap, where 4.0 GHz needs under 250 ps. The ring's
* ratio of 0.38 needs 84 main fins, which drew 3.2 mA from VREGD at tt vmid with the clock at the
* line's own delay, against 2.0 mA at 48 fins. With 32 main fins the fastest band read 228 ps at tt.
*
* BAND CAPACITORS
* Each bit hangs a capacitor on pk and on pkb with a PMOS switch between them, as in the ring. A
* low band bit turns the switch on and adds the capacitor, so band 0 (000) is the slowest and
* band 7 (111) the fastest. The 20k resistors hold both switch terminals at VREGD, and an off
* terminal swings about VREGD/2 either side of it. A terminal started away from that mean turns
* its off switch partly on until it settles (up to 1 ns at ss), so benches start them there.
* The unit sets the largest band step, from band 7 to band 6 at ss, against the start of the search
* at 2.5 GHz at ff. At 8 fF the step reads 34% at the ss vmid tap, where half of D(vlow)/D(vmid) - 1
* allows 38%, and band 0 reads 279 ps at the ff vmid tap, so the search starts 30% short of T there.
* At 9 fF the step read 40% against 40%.
* An off switch loads its node with its diffusion in series with the capacitor. With 6 fF units and
* switches of 32/64/128 fins the fastest band read 224 ps at ss vmid, and with 9 fF and 32/32/64
* fins 192 ps.

N0p p0 qb vregd vregd pmos_lvt l=21n nfin=48  $ main inverters, see above
N0n p0 qb vss vss nmos_lvt l=21n nfin=48
N0bp p0b q vregd vregd pmos_lvt l=21n nfin=48
N0bn p0b q vss vss nmos_lvt l=21n nfin=48
NL0p p0 p0b vregd vregd pmos_lvt l=21n nfin=32  $ latch, the fin floor
NL0n p0 p0b vss vss nmos_lvt l=21n nfin=32
NL0bp p0b p0 vregd vregd pmos_lvt l=21n nfin=32
NL0bn p0b p0 vss vss nmos_lvt l=21n nfin=32
C0_0 p0 s0_0 {8f*cscale}
C0_0b p0b s0_0b {8f*cscale}
NS0_0 s0_0 band0 s0_0b vregd pmos_lvt l=21n nfin=32  $ switch fins, see above
R0_0 s0_0 vregd {20k*rscale}
R0_0b s0_0b vregd {20k*rscale}
C1_0 p0 s1_0 {16f*cscale}
C1_0b p0b s1_0b {16f*cscale}
NS1_0 s1_0 band1 s1_0b vregd pmos_lvt l=21n nfin=32
R1_0 s1_0 vregd {20k*rscale}
R1_0b s1_0b vregd {20k*rscale}
C2_0 p0 s2_0 {32f*cscale}
C2_0b p0b s2_0b {32f*cscale}
NS2_0 s2_0 band2 s2_0b vregd pmos_lvt l=21n nfin=64
R2_0 s2_0 vregd {20k*rscale}
R2_0b s2_0b vregd {20k*rscale}

N1p p1 p0b vregd vregd pmos_lvt l=21n nfin=48
N1n p1 p0b vss vss nmos_lvt l=21n nfin=48
N1bp p1b p0 vregd vregd pmos_lvt l=21n nfin=48
N1bn p1b p0 vss vss nmos_lvt l=21n nfin=48
NL1p p1 p1b vregd vregd pmos_lvt l=21n nfin=32
NL1n p1 p1b vss vss nmos_lvt l=21n nfin=32
NL1bp p1b p1 vregd vregd pmos_lvt l=21n nfin=32
NL1bn p1b p1 vss vss nmos_lvt l=21n nfin=32
C0_1 p1 s0_1 {8f*cscale}
C0_1b p1b s0_1b {8f*cscale}
NS0_1 s0_1 band0 s0_1b vregd pmos_lvt l=21n nfin=32
R0_1 s0_1 vregd {20k*rscale}
R0_1b s0_1b vregd {20k*rscale}
C1_1 p1 s1_1 {16f*cscale}
C1_1b p1b s1_1b {16f*cscale}
NS1_1 s1_1 band1 s1_1b vregd pmos_lvt l=21n nfin=32
R1_1 s1_1 vregd {20k*rscale}
R1_1b s1_1b vregd {20k*rscale}
C2_1 p1 s2_1 {32f*cscale}
C2_1b p1b s2_1b {32f*cscale}
NS2_1 s2_1 band2 s2_1b vregd pmos_lvt l=21n nfin=64
R2_1 s2_1 vregd {20k*rscale}
R2_1b s2_1b vregd {20k*rscale}

N2p p2 p1b vregd vregd pmos_lvt l=21n nfin=48
N2n p2 p1b vss vss nmos_lvt l=21n nfin=48
N2bp p2b p1 vregd vregd pmos_lvt l=21n nfin=48
N2bn p2b p1 vss vss nmos_lvt l=21n nfin=48
NL2p p2 p2b vregd vregd pmos_lvt l=21n nfin=32
NL2n p2 p2b vss vss nmos_lvt l=21n nfin=32
NL2bp p2b p2 vregd vregd pmos_lvt l=21n nfin=32
NL2bn p2b p2 vss vss nmos_lvt l=21n nfin=32
C0_2 p2 s0_2 {8f*cscale}
C0_2b p2b s0_2b {8f*cscale}
NS0_2 s0_2 band0 s0_2b vregd pmos_lvt l=21n nfin=32
R0_2 s0_2 vregd {20k*rscale}
R0_2b s0_2b vregd {20k*rscale}
C1_2 p2 s1_2 {16f*cscale}
C1_2b p2b s1_2b {16f*cscale}
NS1_2 s1_2 band1 s1_2b vregd pmos_lvt l=21n nfin=32
R1_2 s1_2 vregd {20k*rscale}
R1_2b s1_2b vregd {20k*rscale}
C2_2 p2 s2_2 {32f*cscale}
C2_2b p2b s2_2b {32f*cscale}
NS2_2 s2_2 band2 s2_2b vregd pmos_lvt l=21n nfin=64
R2_2 s2_2 vregd {20k*rscale}
R2_2b s2_2b vregd {20k*rscale}

N3p p3 p2b vregd vregd pmos_lvt l=21n nfin=48
N3n p3 p2b vss vss nmos_lvt l=21n nfin=48
N3bp p3b p2 vregd vregd pmos_lvt l=21n nfin=48
N3bn p3b p2 vss vss nmos_lvt l=21n nfin=48
NL3p p3 p3b vregd vregd pmos_lvt l=21n nfin=32
NL3n p3 p3b vss vss nmos_lvt l=21n nfin=32
NL3bp p3b p3 vregd vregd pmos_lvt l=21n nfin=32
NL3bn p3b p3 vss vss nmos_lvt l=21n nfin=32
C0_3 p3 s0_3 {8f*cscale}
C0_3b p3b s0_3b {8f*cscale}
NS0_3 s0_3 band0 s0_3b vregd pmos_lvt l=21n nfin=32
R0_3 s0_3 vregd {20k*rscale}
R0_3b s0_3b vregd {20k*rscale}
C1_3 p3 s1_3 {16f*cscale}
C1_3b p3b s1_3b {16f*cscale}
NS1_3 s1_3 band1 s1_3b vregd pmos_lvt l=21n nfin=32
R1_3 s1_3 vregd {20k*rscale}
R1_3b s1_3b vregd {20k*rscale}
C2_3 p3 s2_3 {32f*cscale}
C2_3b p3b s2_3b {32f*cscale}
NS2_3 s2_3 band2 s2_3b vregd pmos_lvt l=21n nfin=64
R2_3 s2_3 vregd {20k*rscale}
R2_3b s2_3b vregd {20k*rscale}

N4p p4 p3b vregd vregd pmos_lvt l=21n nfin=48
N4n p4 p3b vss vss nmos_lvt l=21n nfin=48
N4bp p4b p3 vregd vregd pmos_lvt l=21n nfin=48
N4bn p4b p3 vss vss nmos_lvt l=21n nfin=48
NL4p p4 p4b vregd vregd pmos_lvt l=21n nfin=32
NL4n p4 p4b vss vss nmos_lvt l=21n nfin=32
NL4bp p4b p4 vregd vregd pmos_lvt l=21n nfin=32
NL4bn p4b p4 vss vss nmos_lvt l=21n nfin=32
C0_4 p4 s0_4 {8f*cscale}
C0_4b p4b s0_4b {8f*cscale}
NS0_4 s0_4 band0 s0_4b vregd pmos_lvt l=21n nfin=32
R0_4 s0_4 vregd {20k*rscale}
R0_4b s0_4b vregd {20k*rscale}
C1_4 p4 s1_4 {16f*cscale}
C1_4b p4b s1_4b {16f*cscale}
NS1_4 s1_4 band1 s1_4b vregd pmos_lvt l=21n nfin=32
R1_4 s1_4 vregd {20k*rscale}
R1_4b s1_4b vregd {20k*rscale}
C2_4 p4 s2_4 {32f*cscale}
C2_4b p4b s2_4b {32f*cscale}
NS2_4 s2_4 band2 s2_4b vregd pmos_lvt l=21n nfin=64
R2_4 s2_4 vregd {20k*rscale}
R2_4b s2_4b vregd {20k*rscale}

N5p p5 p4b vregd vregd pmos_lvt l=21n nfin=48
N5n p5 p4b vss vss nmos_lvt l=21n nfin=48
N5bp p5b p4 vregd vregd pmos_lvt l=21n nfin=48
N5bn p5b p4 vss vss nmos_lvt l=21n nfin=48
NL5p p5 p5b vregd vregd pmos_lvt l=21n nfin=32
NL5n p5 p5b vss vss nmos_lvt l=21n nfin=32
NL5bp p5b p5 vregd vregd pmos_lvt l=21n nfin=32
NL5bn p5b p5 vss vss nmos_lvt l=21n nfin=32
C0_5 p5 s0_5 {8f*cscale}
C0_5b p5b s0_5b {8f*cscale}
NS0_5 s0_5 band0 s0_5b vregd pmos_lvt l=21n nfin=32
R0_5 s0_5 vregd {20k*rscale}
R0_5b s0_5b vregd {20k*rscale}
C1_5 p5 s1_5 {16f*cscale}
C1_5b p5b s1_5b {16f*cscale}
NS1_5 s1_5 band1 s1_5b vregd pmos_lvt l=21n nfin=32
R1_5 s1_5 vregd {20k*rscale}
R1_5b s1_5b vregd {20k*rscale}
C2_5 p5 s2_5 {32f*cscale}
C2_5b p5b s2_5b {32f*cscale}
NS2_5 s2_5 band2 s2_5b vregd pmos_lvt l=21n nfin=64
R2_5 s2_5 vregd {20k*rscale}
R2_5b s2_5b vregd {20k*rscale}

N6p p6 p5b vregd vregd pmos_lvt l=21n nfin=48
N6n p6 p5b vss vss nmos_lvt l=21n nfin=48
N6bp p6b p5 vregd vregd pmos_lvt l=21n nfin=48
N6bn p6b p5 vss vss nmos_lvt l=21n nfin=48
NL6p p6 p6b vregd vregd pmos_lvt l=21n nfin=32
NL6n p6 p6b vss vss nmos_lvt l=21n nfin=32
NL6bp p6b p6 vregd vregd pmos_lvt l=21n nfin=32
NL6bn p6b p6 vss vss nmos_lvt l=21n nfin=32
C0_6 p6 s0_6 {8f*cscale}
C0_6b p6b s0_6b {8f*cscale}
NS0_6 s0_6 band0 s0_6b vregd pmos_lvt l=21n nfin=32
R0_6 s0_6 vregd {20k*rscale}
R0_6b s0_6b vregd {20k*rscale}
C1_6 p6 s1_6 {16f*cscale}
C1_6b p6b s1_6b {16f*cscale}
NS1_6 s1_6 band1 s1_6b vregd pmos_lvt l=21n nfin=32
R1_6 s1_6 vregd {20k*rscale}
R1_6b s1_6b vregd {20k*rscale}
C2_6 p6 s2_6 {32f*cscale}
C2_6b p6b s2_6b {32f*cscale}
NS2_6 s2_6 band2 s2_6b vregd pmos_lvt l=21n nfin=64
R2_6 s2_6 vregd {20k*rscale}
R2_6b s2_6b vregd {20k*rscale}

N7p p7 p6b vregd vregd pmos_lvt l=21n nfin=48
N7n p7 p6b vss vss nmos_lvt l=21n nfin=48
N7bp p7b p6 vregd vregd pmos_lvt l=21n nfin=48
N7bn p7b p6 vss vss nmos_lvt l=21n nfin=48
NL7p p7 p7b vregd vregd pmos_lvt l=21n nfin=32
NL7n p7 p7b vss vss nmos_lvt l=21n nfin=32
NL7bp p7b p7 vregd vregd pmos_lvt l=21n nfin=32
NL7bn p7b p7 vss vss nmos_lvt l=21n nfin=32
C0_7 p7 s0_7 {8f*cscale}
C0_7b p7b s0_7b {8f*cscale}
NS0_7 s0_7 band0 s0_7b vregd pmos_lvt l=21n nfin=32
R0_7 s0_7 vregd {20k*rscale}
R0_7b s0_7b vregd {20k*rscale}
C1_7 p7 s1_7 {16f*cscale}
C1_7b p7b s1_7b {16f*cscale}
NS1_7 s1_7 band1 s1_7b vregd pmos_lvt l=21n nfin=32
R1_7 s1_7 vregd {20k*rscale}
R1_7b s1_7b vregd {20k*rscale}
C2_7 p7 s2_7 {32f*cscale}
C2_7b p7b s2_7b {32f*cscale}
NS2_7 s2_7 band2 s2_7b vregd pmos_lvt l=21n nfin=64
R2_7 s2_7 vregd {20k*rscale}
R2_7b s2_7b vregd {20k*rscale}

N8p p8 p7b vregd vregd pmos_lvt l=21n nfin=48
N8n p8 p7b vss vss nmos_lvt l=21n nfin=48
N8bp p8b p7 vregd vregd pmos_lvt l=21n nfin=48
N8bn p8b p7 vss vss nmos_lvt l=21n nfin=48
NL8p p8 p8b vregd vregd pmos_lvt l=21n nfin=32
NL8n p8 p8b vss vss nmos_lvt l=21n nfin=32
NL8bp p8b p8 vregd vregd pmos_lvt l=21n nfin=32
NL8bn p8b p8 vss vss nmos_lvt l=21n nfin=32
C0_8 p8 s0_8 {8f*cscale}
C0_8b p8b s0_8b {8f*cscale}
NS0_8 s0_8 band0 s0_8b vregd pmos_lvt l=21n nfin=32
R0_8 s0_8 vregd {20k*rscale}
R0_8b s0_8b vregd {20k*rscale}
C1_8 p8 s1_8 {16f*cscale}
C1_8b p8b s1_8b {16f*cscale}
NS1_8 s1_8 band1 s1_8b vregd pmos_lvt l=21n nfin=32
R1_8 s1_8 vregd {20k*rscale}
R1_8b s1_8b vregd {20k*rscale}
C2_8 p8 s2_8 {32f*cscale}
C2_8b p8b s2_8b {32f*cscale}
NS2_8 s2_8 band2 s2_8b vregd pmos_lvt l=21n nfin=64
R2_8 s2_8 vregd {20k*rscale}
R2_8b s2_8b vregd {20k*rscale}

* dummy stage, its outputs unloaded but for its own latch and capacitors
N9p p9 p8b vregd vregd pmos_lvt l=21n nfin=48
N9n p9 p8b vss vss nmos_lvt l=21n nfin=48
N9bp p9b p8 vregd vregd pmos_lvt l=21n nfin=48
N9bn p9b p8 vss vss nmos_lvt l=21n nfin=48
NL9p p9 p9b vregd vregd pmos_lvt l=21n nfin=32
NL9n p9 p9b vss vss nmos_lvt l=21n nfin=32
NL9bp p9b p9 vregd vregd pmos_lvt l=21n nfin=32
NL9bn p9b p9 vss vss nmos_lvt l=21n nfin=32
C0_9 p9 s0_9 {8f*cscale}
C0_9b p9b s0_9b {8f*cscale}
NS0_9 s0_9 band0 s0_9b vregd pmos_lvt l=21n nfin=32
R0_9 s0_9 vregd {20k*rscale}
R0_9b s0_9b vregd {20k*rscale}
C1_9 p9 s1_9 {16f*cscale}
C1_9b p9b s1_9b {16f*cscale}
NS1_9 s1_9 band1 s1_9b vregd pmos_lvt l=21n nfin=32
R1_9 s1_9 vregd {20k*rscale}
R1_9b s1_9b vregd {20k*rscale}
C2_9 p9 s2_9 {32f*cscale}
C2_9b p9b s2_9b {32f*cscale}
NS2_9 s2_9 band2 s2_9b vregd pmos_lvt l=21n nfin=64
R2_9 s2_9 vregd {20k*rscale}
R2_9b s2_9b vregd {20k*rscale}

* RESTORERS
* Every tap, t0 and t8 included, leaves through the same restorer, so the taps carry equal loads
* and reach VDD with equal delays.
Xr0 vdd vss p0 p0b t0 t0b drestore
Xr1 vdd vss p1 p1b t1 t1b drestore
Xr2 vdd vss p2 p2b t2 t2b drestore
Xr3 vdd vss p3 p3b t3 t3b drestore
Xr4 vdd vss p4 p4b t4 t4b drestore
Xr5 vdd vss p5 p5b t5 t5b drestore
Xr6 vdd vss p6 p6b t6 t6b drestore
Xr7 vdd vss p7 p7b t7 t7b drestore
Xr8 vdd vss p8 p8b t8 t8b drestore

* WIRE LOADS
Cwckb ckb vss {cwire}
Cwckd ckd vss {cwire}
Cwq q vss {cwire}
Cwqb qb vss {cwire}
Cwp0 p0 vss {cwire}
Cwp0b p0b vss {cwire}
Cws0_0 s0_0 vss {cwire}
Cws0_0b s0_0b vss {cwire}
Cws1_0 s1_0 vss {cwire}
Cws1_0b s1_0b vss {cwire}
Cws2_0 s2_0 vss {cwire}
Cws2_0b s2_0b vss {cwire}
Cwp1 p1 vss {cwire}
Cwp1b p1b vss {cwire}
Cws0_1 s0_1 vss {cwire}
Cws0_1b s0_1b vss {cwire}
Cws1_1 s1_1 vss {cwire}
Cws1_1b s1_1b vss {cwire}
Cws2_1 s2_1 vss {cwire}
Cws2_1b s2_1b vss {cwire}
Cwp2 p2 vss {cwire}
Cwp2b p2b vss {cwire}
Cws0_2 s0_2 vss {cwire}
Cws0_2b s0_2b vss {cwire}
Cws1_2 s1_2 vss {cwire}
Cws1_2b s1_2b vss {cwire}
Cws2_2 s2_2 vss {cwire}
Cws2_2b s2_2b vss {cwire}
Cwp3 p3 vss {cwire}
Cwp3b p3b vss {cwire}
Cws0_3 s0_3 vss {cwire}
Cws0_3b s0_3b vss {cwire}
Cws1_3 s1_3 vss {cwire}
Cws1_3b s1_3b vss {cwire}
Cws2_3 s2_3 vss {cwire}
Cws2_3b s2_3b vss {cwire}
Cwp4 p4 vss {cwire}
Cwp4b p4b vss {cwire}
Cws0_4 s0_4 vss {cwire}
Cws0_4b s0_4b vss {cwire}
Cws1_4 s1_4 vss {cwire}
Cws1_4b s1_4b vss {cwire}
Cws2_4 s2_4 vss {cwire}
Cws2_4b s2_4b vss {cwire}
Cwp5 p5 vss {cwire}
Cwp5b p5b vss {cwire}
Cws0_5 s0_5 vss {cwire}
Cws0_5b s0_5b vss {cwire}
Cws1_5 s1_5 vss {cwire}
Cws1_5b s1_5b vss {cwire}
Cws2_5 s2_5 vss {cwire}
Cws2_5b s2_5b vss {cwire}
Cwp6 p6 vss {cwire}
Cwp6b p6b vss {cwire}
Cws0_6 s0_6 vss {cwire}
Cws0_6b s0_6b vss {cwire}
Cws1_6 s1_6 vss {cwire}
Cws1_6b s1_6b vss {cwire}
Cws2_6 s2_6 vss {cwire}
Cws2_6b s2_6b vss {cwire}
Cwp7 p7 vss {cwire}
Cwp7b p7b vss {cwire}
Cws0_7 s0_7 vss {cwire}
Cws0_7b s0_7b vss {cwire}
Cws1_7 s1_7 vss {cwire}
Cws1_7b s1_7b vss {cwire}
Cws2_7 s2_7 vss {cwire}
Cws2_7b s2_7b vss {cwire}
Cwp8 p8 vss {cwire}
Cwp8b p8b vss {cwire}
Cws0_8 s0_8 vss {cwire}
Cws0_8b s0_8b vss {cwire}
Cws1_8 s1_8 vss {cwire}
Cws1_8b s1_8b vss {cwire}
Cws2_8 s2_8 vss {cwire}
Cws2_8b s2_8b vss {cwire}
Cwp9 p9 vss {cwire}
Cwp9b p9b vss {cwire}
Cws0_9 s0_9 vss {cwire}
Cws0_9b s0_9b vss {cwire}
Cws1_9 s1_9 vss {cwire}
Cws1_9b s1_9b vss {cwire}
Cws2_9 s2_9 vss {cwire}
Cws2_9b s2_9b vss {cwire}

* DIFFUSION
Cjvregd vregd vss {1760*cjfin}
Cjck ck vss {64*cjfin}
Cjckb ckb vss {64*cjfin}
Cjckd ckd vss {64*cjfin}
Cjq q vss {160*cjfin}
Cjqb qb vss {160*cjfin}
Cjp0 p0 vss {160*cjfin}
Cjp0b p0b vss {160*cjfin}
Cjs0_0 s0_0 vss {32*cjfin}
Cjs0_0b s0_0b vss {32*cjfin}
Cjs1_0 s1_0 vss {32*cjfin}
Cjs1_0b s1_0b vss {32*cjfin}
Cjs2_0 s2_0 vss {64*cjfin}
Cjs2_0b s2_0b vss {64*cjfin}
Cjp1 p1 vss {160*cjfin}
Cjp1b p1b vss {160*cjfin}
Cjs0_1 s0_1 vss {32*cjfin}
Cjs0_1b s0_1b vss {32*cjfin}
Cjs1_1 s1_1 vss {32*cjfin}
Cjs1_1b s1_1b vss {32*cjfin}
Cjs2_1 s2_1 vss {64*cjfin}
Cjs2_1b s2_1b vss {64*cjfin}
Cjp2 p2 vss {160*cjfin}
Cjp2b p2b vss {160*cjfin}
Cjs0_2 s0_2 vss {32*cjfin}
Cjs0_2b s0_2b vss {32*cjfin}
Cjs1_2 s1_2 vss {32*cjfin}
Cjs1_2b s1_2b vss {32*cjfin}
Cjs2_2 s2_2 vss {64*cjfin}
Cjs2_2b s2_2b vss {64*cjfin}
Cjp3 p3 vss {160*cjfin}
Cjp3b p3b vss {160*cjfin}
Cjs0_3 s0_3 vss {32*cjfin}
Cjs0_3b s0_3b vss {32*cjfin}
Cjs1_3 s1_3 vss {32*cjfin}
Cjs1_3b s1_3b vss {32*cjfin}
Cjs2_3 s2_3 vss {64*cjfin}
Cjs2_3b s2_3b vss {64*cjfin}
Cjp4 p4 vss {160*cjfin}
Cjp4b p4b vss {160*cjfin}
Cjs0_4 s0_4 vss {32*cjfin}
Cjs0_4b s0_4b vss {32*cjfin}
Cjs1_4 s1_4 vss {32*cjfin}
Cjs1_4b s1_4b vss {32*cjfin}
Cjs2_4 s2_4 vss {64*cjfin}
Cjs2_4b s2_4b vss {64*cjfin}
Cjp5 p5 vss {160*cjfin}
Cjp5b p5b vss {160*cjfin}
Cjs0_5 s0_5 vss {32*cjfin}
Cjs0_5b s0_5b vss {32*cjfin}
Cjs1_5 s1_5 vss {32*cjfin}
Cjs1_5b s1_5b vss {32*cjfin}
Cjs2_5 s2_5 vss {64*cjfin}
Cjs2_5b s2_5b vss {64*cjfin}
Cjp6 p6 vss {160*cjfin}
Cjp6b p6b vss {160*cjfin}
Cjs0_6 s0_6 vss {32*cjfin}
Cjs0_6b s0_6b vss {32*cjfin}
Cjs1_6 s1_6 vss {32*cjfin}
Cjs1_6b s1_6b vss {32*cjfin}
Cjs2_6 s2_6 vss {64*cjfin}
Cjs2_6b s2_6b vss {64*cjfin}
Cjp7 p7 vss {160*cjfin}
Cjp7b p7b vss {160*cjfin}
Cjs0_7 s0_7 vss {32*cjfin}
Cjs0_7b s0_7b vss {32*cjfin}
Cjs1_7 s1_7 vss {32*cjfin}
Cjs1_7b s1_7b vss {32*cjfin}
Cjs2_7 s2_7 vss {64*cjfin}
Cjs2_7b s2_7b vss {64*cjfin}
Cjp8 p8 vss {160*cjfin}
Cjp8b p8b vss {160*cjfin}
Cjs0_8 s0_8 vss {32*cjfin}
Cjs0_8b s0_8b vss {32*cjfin}
Cjs1_8 s1_8 vss {32*cjfin}
Cjs1_8b s1_8b vss {32*cjfin}
Cjs2_8 s2_8 vss {64*cjfin}
Cjs2_8b s2_8b vss {64*cjfin}
Cjp9 p9 vss {160*cjfin}
Cjp9b p9b vss {160*cjfin}
Cjs0_9 s0_9 vss {32*cjfin}
Cjs0_9b s0_9b vss {32*cjfin}
Cjs1_9 s1_9 vss {32*cjfin}
Cjs1_9b s1_9b vss {32*cjfin}
Cjs2_9 s2_9 vss {64*cjfin}
Cjs2_9b s2_9b vss {64*cjfin}
.ends dline
