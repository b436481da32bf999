* START GATE
.subckt dstart vdd vss in arm start out

* ARMING LATCH
* s1 = start & (arm | s1), set by the level on arm and cleared while start is low
N01 s1b start na vss nmos_lvt l=21n nfin=2
N02 na arm vss vss nmos_lvt l=21n nfin=1
N03 na s1 vss vss nmos_lvt l=21n nfin=2
N04 s1b start vdd vdd pmos_lvt l=21n nfin=2
N05 pa arm vdd vdd pmos_lvt l=21n nfin=1
N06 s1b s1 pa vdd pmos_lvt l=21n nfin=2
N07 s1 s1b vss vss nmos_lvt l=21n nfin=2
N08 s1 s1b vdd vdd pmos_lvt l=21n nfin=2

* CLOCK AND CLEAR
N09 inb in vss vss nmos_lvt l=21n nfin=2
N10 inb in vdd vdd pmos_lvt l=21n nfin=2
N11 startb start vss vss nmos_lvt l=21n nfin=1
N12 startb start vdd vdd pmos_lvt l=21n nfin=1

* ENABLE FLOP
* Master open while in is high, slave open while in is low, so en changes only just
* after a falling edge of in and out can't start a pulse part way up.
N13 m in s1 vss nmos_lvt l=21n nfin=2
N14 m inb s1 vdd pmos_lvt l=21n nfin=2
N15 mb m nm vss nmos_lvt l=21n nfin=2
N16 nm start vss vss nmos_lvt l=21n nfin=2
N17 mb m vdd vdd pmos_lvt l=21n nfin=2
N18 mb start vdd vdd pmos_lvt l=21n nfin=2
N19 pm mb vdd vdd pmos_lvt l=21n nfin=2
N20 m in pm vdd pmos_lvt l=21n nfin=2
N21 m inb qm vss nmos_lvt l=21n nfin=2
N22 qm mb vss vss nmos_lvt l=21n nfin=2
N23 sl inb mb vss nmos_lvt l=21n nfin=2
N24 sl in mb vdd pmos_lvt l=21n nfin=2
N25 en sl vss vss nmos_lvt l=21n nfin=2
N26 en startb vss vss nmos_lvt l=21n nfin=2
N27 ps startb vdd vdd pmos_lvt l=21n nfin=2
N28 en sl ps vdd pmos_lvt l=21n nfin=2
N29 pl en vdd vdd pmos_lvt l=21n nfin=2
N30 sl inb pl vdd pmos_lvt l=21n nfin=2
N31 sl in ql vss nmos_lvt l=21n nfin=2
N32 ql en vss vss nmos_lvt l=21n nfin=2

* PASS GATE
N33 outb in ng vss nmos_lvt l=21n nfin=4
N34 ng en vss vss nmos_lvt l=21n nfin=4
N35 outb in vdd vdd pmos_lvt l=21n nfin=3
N36 outb en vdd vdd pmos_lvt l=21n nfin=1
N37 out outb vss vss nmos_lvt l=21n nfin=4
N38 out outb vdd vdd pmos_lvt l=21n nfin=5

* WIRE LOADS
Cws1b s1b vss {cwire}
Cwna na vss {cwire}
Cwpa pa vss {cwire}
Cws1 s1 vss {cwire}
Cwinb inb vss {cwire}
Cwstartb startb vss {cwire}
Cwm m vss {cwire}
Cwmb mb vss {cwire}
Cwnm nm vss {cwire}
Cwpm pm vss {cwire}
Cwqm qm vss {cwire}
Cwsl sl vss {cwire}
Cwen en vss {cwire}
Cwps ps vss {cwire}
Cwpl pl vss {cwire}
Cwql ql vss {cwire}
Cwoutb outb vss {cwire}
Cwng ng vss {cwire}
Cwout out vss {cwire}

* DIFFUSION
Cjs1b s1b vss {6*cjfin}
Cjna na vss {5*cjfin}
Cjpa pa vss {3*cjfin}
Cjs1 s1 vss {8*cjfin}
Cjinb inb vss {4*cjfin}
Cjstartb startb vss {2*cjfin}
Cjm m vss {8*cjfin}
Cjmb mb vss {10*cjfin}
Cjnm nm vss {4*cjfin}
Cjpm pm vss {4*cjfin}
Cjqm qm vss {4*cjfin}
Cjsl sl vss {8*cjfin}
Cjen en vss {6*cjfin}
Cjps ps vss {4*cjfin}
Cjpl pl vss {4*cjfin}
Cjql ql vss {4*cjfin}
Cjoutb outb vss {8*cjfin}
Cjng ng vss {8*cjfin}
Cjout out vss {9*cjfin}
.ends dstart
