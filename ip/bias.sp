* BIAS
.subckt bias vdd vss bias_en tsel0 tsel1 icp ireg vtap

* BETA MULTIPLIER
* The core runs in weak inversion on many short fins. Offset sigma here depends on the fin count
* only, and at 0.665 V a strong-inversion core drops little more than 0.1 V across R1, while the
* long gates it needs slow start-up to hundreds of ns. N1 runs at 16 times the current density of
* N2, so R1 drops n*UT*ln(16), about 76 mV at tt, and the current goes as T/R as before.
N1 nbias nbias vss vss nmos_lvt l=84n nfin=512      $ 40 uA, 4x N2's branch so its offset weighs half
N2 pbias nbias rtop vss nmos_lvt l=84n nfin=2048    $ 10 uA, a sixteenth of N1's density
N3 nbias pbias psrc3 vdd pmos_lvt l=84n nfin=800    $ 4x N4 with a quarter of its resistor
N4 pbias pbias psrc4 vdd pmos_lvt l=84n nfin=200
R1 rtop vss {7.55k*rscale}
* The 50 mV across each PMOS source resistor cuts the mirror's share of the offset about 2.5 times
* and leaves N2 0.3 V of drain headroom at 0.665 V.
R7 vdd psrc3 {1.25k*rscale}
R8 vdd psrc4 {5k*rscale}

* OUTPUTS
* Each output copies a whole core branch with its resistor, so the copy's own offset is divided by
* 1 + gm*R, near 3.8, and N1 does not enter twice as it would through a plain mirror.
N5 icp_cut nbias rout vss nmos_lvt l=84n nfin=2048  $ copy of N2 and R1
R6 rout vss {7.55k*rscale}
N6 ireg_cut pbias psrc6 vdd pmos_lvt l=84n nfin=200 $ copy of N4 and R8
R9 vdd psrc6 {5k*rscale}

* OUTPUT SWITCHES
* With the block off, the wide copies leak tens of nA from their drains at 105 C, and a switch in
* the source leg still left 10 to 20 nA. The switches sit at the drains instead, and the node
* between is pulled to the rail where the output rests when off, so the open switch has no
* voltage across it.
N22 icp bias_en icp_cut vss nmos_lvt l=42n nfin=16   $ leaves N5 0.29 V or more, near N2's drain
N23 ireg enable_b ireg_cut vdd pmos_lvt l=42n nfin=16
N24 icp_cut bias_en vdd vdd pmos_lvt l=84n nfin=1    $ carries N5's leakage when off, 1 nA when on
N25 ireg_cut enable_b vss vss nmos_lvt l=84n nfin=1

* ENABLE
N7 enable_b bias_en vss vss nmos_lvt l=21n nfin=1  $ drives a few small gates
N8 enable_b bias_en vdd vdd pmos_lvt l=21n nfin=1
N9 pbias bias_en vdd vdd pmos_lvt l=21n nfin=2     $ PMOS gates to vdd when off
N10 nbias enable_b vss vss nmos_lvt l=21n nfin=2   $ NMOS gates to vss when off

* START-UP
* kick is high only while nbias is low and the block is enabled. nbias runs at only 0.18 to 0.24 V,
* so N12 is wide and the load long, which holds kick under 15 mV once the core runs.
N11 kick enable_b vdd vdd pmos_lvt l=2u nfin=1
N12 kick nbias vss vss nmos_lvt l=21n nfin=16
N13 kick enable_b vss vss nmos_lvt l=21n nfin=1
N14 pbias kick vss vss nmos_lvt l=21n nfin=1       $ pulls pbias down to seed current

* TAP LADDER
* Taps are ratios of vdd (0.5, 9/14 and 11/14), so they move 5% with the supply.
N15 foot bias_en vss vss nmos_lvt l=21n nfin=4     $ 2.6 mV at the 2 uA ladder current
R2 vdd tap_high {75k*rscale}
R3 tap_high tap_mid {50k*rscale}
R4 tap_mid tap_low {50k*rscale}
R5 tap_low foot {175k*rscale}

* TAP SELECT
* PMOS switches pass 0.45 V and 0.55 V with Vsg above 0.45 V, and an NMOS passes 0.35 V,
* so no switch needs a complementary partner.
N16 tsel1_b tsel1 vss vss nmos_lvt l=21n nfin=1
N17 tsel1_b tsel1 vdd vdd pmos_lvt l=21n nfin=1
N18 upper tsel1 tap_mid vdd pmos_lvt l=21n nfin=2
N19 upper tsel1_b tap_high vdd pmos_lvt l=21n nfin=2
N20 vtap tsel0 upper vdd pmos_lvt l=21n nfin=2
N21 vtap tsel0 tap_low vss nmos_lvt l=21n nfin=2

* DIFFUSION
Cj1 nbias vss {1314*cjfin}
Cj2 pbias vss {2251*cjfin}
Cj3 rtop vss {2048*cjfin}
Cj4 psrc3 vss {800*cjfin}
Cj5 psrc4 vss {200*cjfin}
Cj6 icp_cut vss {2065*cjfin}
Cj7 rout vss {2048*cjfin}
Cj8 icp vss {16*cjfin}
Cj9 ireg_cut vss {217*cjfin}
Cj10 psrc6 vss {200*cjfin}
Cj11 ireg vss {16*cjfin}
Cj12 enable_b vss {2*cjfin}
Cj13 kick vss {18*cjfin}
Cj14 foot vss {4*cjfin}
Cj15 tsel1_b vss {2*cjfin}
Cj16 upper vss {6*cjfin}
Cj17 tap_mid vss {2*cjfin}
Cj18 tap_high vss {2*cjfin}
Cj19 vtap vss {4*cjfin}
Cj20 tap_low vss {2*cjfin}

* WIRE LOAD
Cw1 nbias vss {cwire}
Cw2 pbias vss {cwire}
Cw3 rtop vss {cwire}
Cw4 psrc3 vss {cwire}
Cw5 psrc4 vss {cwire}
Cw6 icp_cut vss {cwire}
Cw7 rout vss {cwire}
Cw8 icp vss {cwire}
Cw9 ireg_cut vss {cwire}
Cw10 psrc6 vss {cwire}
Cw11 ireg vss {cwire}
Cw12 enable_b vss {cwire}
Cw13 kick vss {cwire}
Cw14 foot vss {cwire}
Cw15 tsel1_b vss {cwire}
Cw16 upper vss {cwire}
Cw17 tap_mid vss {cwire}
Cw18 tap_high vss {cwire}
Cw19 vtap vss {cwire}
Cw20 tap_low vss {cwire}
.ends bias
