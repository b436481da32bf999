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
N20 upn rstb vdd vdd pmos_lvt l=21n nfin=6
N21 upn refi pu2 vdd pmos_lvt l=21n nfin=2
N22 pu2 ua vdd vdd pmos_lvt l=21n nfin=2
N23 upn rstb nu3 vss nmos_lvt l=21n nfin=3
N24 nu3 xu nu2 vss nmos_lvt l=21n nfin=3
N25 nu2 refi vss vss nmos_lvt l=21n nfin=3
N26 nu2 ua vss vss nmos_lvt l=21n nfin=2
N27 ua upn vss vss nmos_lvt l=21n nfin=4
N28 ua upn vdd vdd pmos_lvt l=21n nfin=6
* drivers
* Both outputs sit three stages after upn, up through inverters and upb through a
* gate and two inverters. The chains restore the lagging pulse to full swing, and
* ua drives only the loop, so the reset stays short.
N29 ua1 upn vss vss nmos_lvt l=21n nfin=4
N30 ua1 upn vdd vdd pmos_lvt l=21n nfin=5
N37 ua2 ua1 vss vss nmos_lvt l=21n nfin=3
N38 ua2 ua1 vdd vdd pmos_lvt l=21n nfin=4
N39 up ua2 vss vss nmos_lvt l=21n nfin=4
N40 up ua2 vdd vdd pmos_lvt l=21n nfin=6
N31 upn vdd ub vss nmos_lvt l=21n nfin=2
N32 upn vss ub vdd pmos_lvt l=21n nfin=2
N33 ub2 ub vss vss nmos_lvt l=21n nfin=3
N34 ub2 ub vdd vdd pmos_lvt l=21n nfin=4
N35 upb ub2 vss vss nmos_lvt l=21n nfin=4
N36 upb ub2 vdd vdd pmos_lvt l=21n nfin=6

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
N50 dnn rstb vdd vdd pmos_lvt l=21n nfin=6
N51 dnn fbi pd2 vdd pmos_lvt l=21n nfin=2
N52 pd2 da vdd vdd pmos_lvt l=21n nfin=2
N53 dnn rstb nd3 vss nmos_lvt l=21n nfin=3
N54 nd3 xd nd2 vss nmos_lvt l=21n nfin=3
N55 nd2 fbi vss vss nmos_lvt l=21n nfin=3
N56 nd2 da vss vss nmos_lvt l=21n nfin=2
N57 da dnn vss vss nmos_lvt l=21n nfin=4
N58 da dnn vdd vdd pmos_lvt l=21n nfin=6
* drivers
N59 da1 dnn vss vss nmos_lvt l=21n nfin=4
N60 da1 dnn vdd vdd pmos_lvt l=21n nfin=5
N67 da2 da1 vss vss nmos_lvt l=21n nfin=3
N68 da2 da1 vdd vdd pmos_lvt l=21n nfin=4
N69 dn da2 vss vss nmos_lvt l=21n nfin=4
N70 dn da2 vdd vdd pmos_lvt l=21n nfin=6
N61 dnn vdd db vss nmos_lvt l=21n nfin=2
N62 dnn vss db vdd pmos_lvt l=21n nfin=2
N63 db2 db vss vss nmos_lvt l=21n nfin=3
N64 db2 db vdd vdd pmos_lvt l=21n nfin=4
N65 dnb db2 vss vss nmos_lvt l=21n nfin=4
N66 dnb db2 vdd vdd pmos_lvt l=21n nfin=6

* RESET
* The NAND sets the overlap against the swing of the lagging pulse: 24.8 ps and 95.3%
* of VDD at ss with the diffusion estimate in. rst is driven hard because a short
* reset pulse that fails to flip an arm latch lets it set its output again.
N71 rstb ua vdd vdd pmos_lvt l=21n nfin=2
N72 rstb da vdd vdd pmos_lvt l=21n nfin=2
N73 rstb ua nr1 vss nmos_lvt l=21n nfin=5
N74 nr1 da vss vss nmos_lvt l=21n nfin=4
N75 rst rstb vss vss nmos_lvt l=21n nfin=4
N76 rst rstb vdd vdd pmos_lvt l=21n nfin=6

* DIFFUSION
Cj1 refb vss {4*cjfin}
Cj2 refi vss {6*cjfin}
Cj3 fbb vss {4*cjfin}
Cj4 fbi vss {6*cjfin}
Cj5 pu1 vss {6*cjfin}
Cj6 xu vss {7*cjfin}
Cj7 nu1 vss {2*cjfin}
Cj8 xub vss {2*cjfin}
Cj9 upn vss {17*cjfin}
Cj10 pu2 vss {4*cjfin}
Cj11 nu3 vss {6*cjfin}
Cj12 nu2 vss {8*cjfin}
Cj13 ua vss {10*cjfin}
Cj14 ua1 vss {9*cjfin}
Cj15 ua2 vss {7*cjfin}
Cj16 up vss {10*cjfin}
Cj17 ub vss {4*cjfin}
Cj18 ub2 vss {7*cjfin}
Cj19 upb vss {10*cjfin}
Cj20 pd1 vss {6*cjfin}
Cj21 xd vss {7*cjfin}
Cj22 nd1 vss {2*cjfin}
Cj23 xdb vss {2*cjfin}
Cj24 dnn vss {17*cjfin}
Cj25 pd2 vss {4*cjfin}
Cj26 nd3 vss {6*cjfin}
Cj27 nd2 vss {8*cjfin}
Cj28 da vss {10*cjfin}
Cj29 da1 vss {9*cjfin}
Cj30 da2 vss {7*cjfin}
Cj31 dn vss {10*cjfin}
Cj32 db vss {4*cjfin}
Cj33 db2 vss {7*cjfin}
Cj34 dnb vss {10*cjfin}
Cj35 rstb vss {9*cjfin}
Cj36 nr1 vss {9*cjfin}
Cj37 rst vss {10*cjfin}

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
Cw32 ua1 vss {cwire}
Cw33 ua2 vss {cwire}
Cw34 ub2 vss {cwire}
Cw35 da1 vss {cwire}
Cw36 da2 vss {cwire}
Cw37 db2 vss {cwire}
.ends pfd
