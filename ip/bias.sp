* BIAS
.subckt bias vdd vss bias_en tsel0 tsel1 icp ireg vtap

* BETA MULTIPLIER
* The core sits in moderate inversion. The pump current tracks the filter resistor only in part.
* It goes as R to the power -1.1 to -1.4 and rises about 1.3 times from 0 to 105 C.
N1 nbias nbias vss vss nmos_lvt l=84n nfin=4      $ 2.5 uA/fin, Vgs 0.36 V at tt
N2 pbias nbias rtop vss nmos_lvt l=84n nfin=16    $ 4x diode area, 73 mV across R1
N3 nbias pbias vdd vdd pmos_lvt l=84n nfin=8      $ 1.25 uA/fin, Vsg 0.35 V at tt
N4 pbias pbias vdd vdd pmos_lvt l=84n nfin=8
R1 rtop vss {7.3k*rscale}

* OUTPUT MIRRORS
* 84n rather than 42n halves the off leakage of N6 at 105 C and keeps icp and ireg within 2%.
N5 icp nbias vss vss nmos_lvt l=84n nfin=4        $ 1:1 with N1
N6 ireg pbias vdd vdd pmos_lvt l=84n nfin=8       $ 1:1 with N4

* ENABLE
N7 enable_b bias_en vss vss nmos_lvt l=21n nfin=1  $ drives three gates only
N8 enable_b bias_en vdd vdd pmos_lvt l=21n nfin=1
N9 pbias bias_en vdd vdd pmos_lvt l=21n nfin=2     $ PMOS gates to vdd when off
N10 nbias enable_b vss vss nmos_lvt l=21n nfin=2   $ NMOS gates to vss when off

* START-UP
* kick is high only while nbias is low and the block is enabled. The load is long so that
* N12 holds kick near 10 mV once the core runs.
N11 kick enable_b vdd vdd pmos_lvt l=1u nfin=1
N12 kick nbias vss vss nmos_lvt l=21n nfin=2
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
Cj1 nbias vss {14*cjfin}
Cj2 pbias vss {27*cjfin}
Cj3 rtop vss {16*cjfin}
Cj4 icp vss {4*cjfin}
Cj5 ireg vss {8*cjfin}
Cj6 enable_b vss {2*cjfin}
Cj7 kick vss {4*cjfin}
Cj8 foot vss {4*cjfin}
Cj9 tsel1_b vss {2*cjfin}
Cj10 upper vss {6*cjfin}
Cj11 tap_mid vss {2*cjfin}
Cj12 tap_high vss {2*cjfin}
Cj13 vtap vss {4*cjfin}
Cj14 tap_low vss {2*cjfin}

* WIRE LOAD
Cw1 nbias vss {cwire}
Cw2 pbias vss {cwire}
Cw3 rtop vss {cwire}
Cw4 enable_b vss {cwire}
Cw5 kick vss {cwire}
Cw6 foot vss {cwire}
Cw7 tap_high vss {cwire}
Cw8 tap_mid vss {cwire}
Cw9 tap_low vss {cwire}
Cw10 tsel1_b vss {cwire}
Cw11 upper vss {cwire}
Cw12 icp vss {cwire}
Cw13 ireg vss {cwire}
Cw14 vtap vss {cwire}
.ends bias
