* PHASE-FREQUENCY DETECTOR
.subckt pfd vdd vss ref fb up upb dn dnb

* INPUT BUFFERS
* identical on ref and fb to keep the two paths matched
* second stage three fins, it drives both latch gates of its side
N1 refb ref vss vss nmos_lvt l=21n nfin=2
N2 refb ref vdd vdd pmos_lvt l=21n nfin=2
N3 refi refb vss vss nmos_lvt l=21n nfin=3
N4 refi refb vdd vdd pmos_lvt l=21n nfin=3
N5 fbb fb vss vss nmos_lvt l=21n nfin=2
N6 fbb fb vdd vdd pmos_lvt l=21n nfin=2
N7 fbi fbb vss vss nmos_lvt l=21n nfin=3
N8 fbi fbb vdd vdd pmos_lvt l=21n nfin=3

* UP SIDE
* arm latch, cleared by rst and rearmed while refi is low
N11 pu1 rst vdd vdd pmos_lvt l=21n nfin=2
N12 xu refi pu1 vdd pmos_lvt l=21n nfin=2
N13 xu xub pu1 vdd pmos_lvt l=21n nfin=2
N14 xu rst vss vss nmos_lvt l=21n nfin=2
N15 xu refi nu1 vss nmos_lvt l=21n nfin=1
N16 nu1 xub vss vss nmos_lvt l=21n nfin=1
N17 xub xu vss vss nmos_lvt l=21n nfin=1
N18 xub xu vdd vdd pmos_lvt l=21n nfin=1
* output latch, upn = !(xu & (refi | ua)) while rstb is high
* stacks of three take three fins to set upn within about 12 ps at tt
N19 upn xu vdd vdd pmos_lvt l=21n nfin=2
N20 upn rstb vdd vdd pmos_lvt l=21n nfin=3
N21 upn refi pu2 vdd pmos_lvt l=21n nfin=2
N22 pu2 ua vdd vdd pmos_lvt l=21n nfin=2
N23 upn rstb nu3 vss nmos_lvt l=21n nfin=3
N24 nu3 xu nu2 vss nmos_lvt l=21n nfin=3
N25 nu2 refi vss vss nmos_lvt l=21n nfin=3
N26 nu2 ua vss vss nmos_lvt l=21n nfin=2
N27 ua upn vss vss nmos_lvt l=21n nfin=3
N28 ua upn vdd vdd pmos_lvt l=21n nfin=4
* drivers
* both outputs sit two stages after upn (inverters for upb, gate and inverter for up)
* PMOS fins 1.5x NMOS after the Ion ratio at ss (24.2 against 29.4 uA/fin)
N29 upb ua vss vss nmos_lvt l=21n nfin=4
N30 upb ua vdd vdd pmos_lvt l=21n nfin=6
N31 upn vdd ub vss nmos_lvt l=21n nfin=2
N32 upn vss ub vdd pmos_lvt l=21n nfin=2
N33 up ub vss vss nmos_lvt l=21n nfin=4
N34 up ub vdd vdd pmos_lvt l=21n nfin=6

* DN SIDE
* arm latch
N41 pd1 rst vdd vdd pmos_lvt l=21n nfin=2
N42 xd fbi pd1 vdd pmos_lvt l=21n nfin=2
N43 xd xdb pd1 vdd pmos_lvt l=21n nfin=2
N44 xd rst vss vss nmos_lvt l=21n nfin=2
N45 xd fbi nd1 vss nmos_lvt l=21n nfin=1
N46 nd1 xdb vss vss nmos_lvt l=21n nfin=1
N47 xdb xd vss vss nmos_lvt l=21n nfin=1
N48 xdb xd vdd vdd pmos_lvt l=21n nfin=1
* output latch
N49 dnn xd vdd vdd pmos_lvt l=21n nfin=2
N50 dnn rstb vdd vdd pmos_lvt l=21n nfin=3
N51 dnn fbi pd2 vdd pmos_lvt l=21n nfin=2
N52 pd2 da vdd vdd pmos_lvt l=21n nfin=2
N53 dnn rstb nd3 vss nmos_lvt l=21n nfin=3
N54 nd3 xd nd2 vss nmos_lvt l=21n nfin=3
N55 nd2 fbi vss vss nmos_lvt l=21n nfin=3
N56 nd2 da vss vss nmos_lvt l=21n nfin=2
N57 da dnn vss vss nmos_lvt l=21n nfin=3
N58 da dnn vdd vdd pmos_lvt l=21n nfin=4
* drivers
N59 dnb da vss vss nmos_lvt l=21n nfin=4
N60 dnb da vdd vdd pmos_lvt l=21n nfin=6
N61 dnn vdd db vss nmos_lvt l=21n nfin=2
N62 dnn vss db vdd pmos_lvt l=21n nfin=2
N63 dn db vss vss nmos_lvt l=21n nfin=4
N64 dn db vdd vdd pmos_lvt l=21n nfin=6

* RESET
* three-fin series NMOS set the reset loop to 22 ps at tt, the shortest that
* still lets the lagging pulse pass 95% of VDD at tt
N71 rstb ua vdd vdd pmos_lvt l=21n nfin=2
N72 rstb da vdd vdd pmos_lvt l=21n nfin=2
N73 rstb ua nr1 vss nmos_lvt l=21n nfin=3
N74 nr1 da vss vss nmos_lvt l=21n nfin=3
N75 rst rstb vss vss nmos_lvt l=21n nfin=2
N76 rst rstb vdd vdd pmos_lvt l=21n nfin=2

* WIRE LOADS
Cw1 refb vss {cwire}
Cw2 refi vss {cwire}
Cw3 fbb vss {cwire}
Cw4 fbi vss {cwire}
Cw5 pu1 vss {cwire}
Cw6 rst vss {cwire}
Cw7 xu vss {cwire}
Cw8 xub vss {cwire}
Cw9 nu1 vss {cwire}
Cw10 upn vss {cwire}
Cw11 rstb vss {cwire}
Cw12 pu2 vss {cwire}
Cw13 ua vss {cwire}
Cw14 nu3 vss {cwire}
Cw15 nu2 vss {cwire}
Cw16 ub vss {cwire}
Cw17 pd1 vss {cwire}
Cw18 xd vss {cwire}
Cw19 xdb vss {cwire}
Cw20 nd1 vss {cwire}
Cw21 dnn vss {cwire}
Cw22 pd2 vss {cwire}
Cw23 da vss {cwire}
Cw24 nd3 vss {cwire}
Cw25 nd2 vss {cwire}
Cw26 db vss {cwire}
Cw27 nr1 vss {cwire}
Cw28 up vss {cwire}
Cw29 upb vss {cwire}
Cw30 dn vss {cwire}
Cw31 dnb vss {cwire}
.ends pfd
