* DATA SAMPLER
.subckt smp vdd vss data ck q

* REFERENCE
* The reference sits at 9/16 of VDD, not at half. At VDD/2 the reference device discharges its
* side far more slowly than the lane device at VDD, so a rising bit was taken 8 ps later than a
* falling one (tt, 11 ps at ss). At 9/16 the two are taken within 2.5 ps at every corner.
Rtop vdd ref {175k*rscale}
Rbot ref vss {225k*rscale}
Cref ref vss {20f*cscale}  $ holds ref within a few mV of the kickback

* STRONGARM COMPARATOR
* Half the pump comparator's fins. The sampler then decides within 32 ps at ss for a lane edge
* 2 ps or more from its sampling instant, and ck carries about 1 fF, well inside the 10 fF that
* the interpolator drives.
Ntail tail ck vss vss nmos_lvt l=21n nfin=8
Nin1 xp data tail vss nmos_lvt l=21n nfin=8   $ 0.4 fF on the lane, 5 mV offset sigma
Nin2 xn ref tail vss nmos_lvt l=21n nfin=8
Ncn1 op on xp vss nmos_lvt l=21n nfin=4
Ncn2 on op xn vss nmos_lvt l=21n nfin=4
Ncp1 op on vdd vdd pmos_lvt l=21n nfin=4
Ncp2 on op vdd vdd pmos_lvt l=21n nfin=4
Nrs1 op ck vdd vdd pmos_lvt l=21n nfin=2      $ 48 uA at ss restores op in about 20 ps of the 125 ps low phase
Nrs2 on ck vdd vdd pmos_lvt l=21n nfin=2
Nrs3 xp ck vdd vdd pmos_lvt l=21n nfin=2
Nrs4 xn ck vdd vdd pmos_lvt l=21n nfin=2

* DECISION LATCH
* q holds each decision for a whole period and changes 20 to 35 ps after ck (tt), into a kit inverter.
Nla1 q op vdd vdd pmos_lvt l=21n nfin=2
Nla2 q qb vdd vdd pmos_lvt l=21n nfin=2
Nla3 q op la vss nmos_lvt l=21n nfin=2
Nla4 la qb vss vss nmos_lvt l=21n nfin=2
Nlb1 qb on vdd vdd pmos_lvt l=21n nfin=2
Nlb2 qb q vdd vdd pmos_lvt l=21n nfin=2
Nlb3 qb on lb vss nmos_lvt l=21n nfin=2
Nlb4 lb q vss vss nmos_lvt l=21n nfin=2

* WIRE LOADS
Cw1 ref vss {cwire}
Cw2 tail vss {cwire}
Cw3 xp vss {cwire}
Cw4 xn vss {cwire}
Cw5 op vss {cwire}
Cw6 on vss {cwire}
Cw7 q vss {cwire}
Cw8 qb vss {cwire}
Cw9 la vss {cwire}
Cw10 lb vss {cwire}

* DIFFUSION
Cj1 tail vss {24*cjfin}
Cj2 xp vss {14*cjfin}
Cj3 xn vss {14*cjfin}
Cj4 op vss {10*cjfin}
Cj5 on vss {10*cjfin}
Cj6 q vss {6*cjfin}
Cj7 qb vss {6*cjfin}
Cj8 la vss {4*cjfin}
Cj9 lb vss {4*cjfin}
.ends smp
