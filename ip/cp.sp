* SELF-CALIBRATED CHARGE PUMP
.subckt cp vdd vss up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap cal_rst cal_clk cmp_out

* BIAS
* The 10 uA diode sets 0.025 uA/fin, weak inversion, so the sources saturate
* within about 4 UT. Its 400 fins give 50 uA of Icp, so the filter resistor
* halves at the same bandwidth and its noise with it. The UP source keeps 65 mV
* at ss with VCTRL at 0.55 V, where Iup is 15% below its value at vmid. The
* sources on icp keep four times the first cut's fins, since the offset between
* this diode and the UP source sets most of the spread of Icp.
Npd icp icp vdd vdd pmos_lvt l=42n nfin=400
Cpb icp vdd {200f*cscale}

* DN TRIM DAC
* Base 372 fins is 75% of nominal, LSB 8 fins. The switched branches feed the
* NMOS diode, so main and replica DN sinks follow one gate and track the code.
Npb nbias icp vdd vdd pmos_lvt l=42n nfin=372
Np0 d0 icp vdd vdd pmos_lvt l=42n nfin=8
Np1 d1 icp vdd vdd pmos_lvt l=42n nfin=16
Np2 d2 icp vdd vdd pmos_lvt l=42n nfin=32
Np3 d3 icp vdd vdd pmos_lvt l=42n nfin=64
Np4 d4 icp vdd vdd pmos_lvt l=42n nfin=128
Ns0 d0 trim0 nbias vss nmos_lvt l=21n nfin=4
Ns1 d1 trim1 nbias vss nmos_lvt l=21n nfin=4
Ns2 d2 trim2 nbias vss nmos_lvt l=21n nfin=4
Ns3 d3 trim3 nbias vss nmos_lvt l=21n nfin=4
Ns4 d4 trim4 nbias vss nmos_lvt l=21n nfin=4
Nnd nbias nbias vss vss nmos_lvt l=42n nfin=145
Cnb nbias vss {200f*cscale}

* MAIN SOURCES
* 50 uA from 5x the diode and 500/145 of the DAC current, both at the
* diodes' own current density.
Nup nup icp vdd vdd pmos_lvt l=42n nfin=2000
Ndn ndn nbias vss vss nmos_lvt l=42n nfin=500

* STEERING
* The dump path carries the same two-switch stack as the main path, its second
* switch held on, so nup and ndn sit at the same voltage whichever way they are
* steered and the switching charge is the same on both edges.
Nsu1 xu upb nup vdd pmos_lvt l=21n nfin=24
Nsu2 vctrl enb xu vdd pmos_lvt l=21n nfin=24
Nsu3 yu up nup vdd pmos_lvt l=21n nfin=24
Nsu5 dump vss yu vdd pmos_lvt l=21n nfin=24
Nsu4 dump pump_en nup vdd pmos_lvt l=21n nfin=24
Nsd1 xd dn ndn vss nmos_lvt l=21n nfin=24
Nsd2 vctrl pump_en xd vss nmos_lvt l=21n nfin=24
Nsd3 yd dnb ndn vss nmos_lvt l=21n nfin=24
Nsd5 dump vdd yd vss nmos_lvt l=21n nfin=24
Nsd4 dump enb ndn vss nmos_lvt l=21n nfin=24
Cdump dump vss {500f*cscale}

* CONTROL INVERTERS
Nie1 enb pump_en vss vss nmos_lvt l=21n nfin=2
Nie2 enb pump_en vdd vdd pmos_lvt l=21n nfin=2
Nip1 presetb preset vss vss nmos_lvt l=21n nfin=2
Nip2 presetb preset vdd vdd pmos_lvt l=21n nfin=2
Nir1 rstb cal_rst vss vss nmos_lvt l=21n nfin=2
Nir2 rstb cal_rst vdd vdd pmos_lvt l=21n nfin=2

* DUMP BUFFER
* Pair A makes dump follow VCTRL, so the steered sources see no step. Its tail
* opens in preset, leaving dump to the preset amplifier alone.
Nba1 oa vctrl ta vss nmos_lvt l=42n nfin=32
Nba2 dump dump ta vss nmos_lvt l=42n nfin=32
Nbt1 ta nbias ts vss nmos_lvt l=42n nfin=1200  $ about 100 uA, twice the pump current
Nbts ts presetb vss vss nmos_lvt l=21n nfin=64  $ tail switch, 1/20 of the tail's drop
Nbl1 oa oa vdd vdd pmos_lvt l=42n nfin=192
Nbl2 dump oa vdd vdd pmos_lvt l=42n nfin=192
Npre vctrl presetb dump vdd pmos_lvt l=21n nfin=192  $ tens of ohms, so dump has headroom with 350 uA into R

* PRESET AMPLIFIER
* Two stages, so VCTRL reaches vtap within a few mV where one stage at
* 0.665 V left 24 mV. The first stage senses VCTRL itself, through the switch.
* Each load carries 20 uA in 64 fins and the output device 160 uA in 512 fins,
* one current density, so the first stage balances with VCTRL on vtap.
Nbb1 pd vctrl tb vss nmos_lvt l=42n nfin=32
Nbb2 pa vtap tb vss nmos_lvt l=42n nfin=32
Nbt2 tb nbias tq vss nmos_lvt l=42n nfin=400  $ 40 uA from the 0.1 uA/fin diode
Nbq tq preset vss vss nmos_lvt l=21n nfin=16
Npl1 pd pd vdd vdd pmos_lvt l=42n nfin=64
Npl2 pa pd vdd vdd pmos_lvt l=42n nfin=64
Npof pa preset vdd vdd pmos_lvt l=21n nfin=4  $ holds the output device off outside preset
Npo dump pa vdd vdd pmos_lvt l=42n nfin=512  $ holds VCTRL on vtap while R passes 350 uA into C1
Nsk dump nbias sq vss nmos_lvt l=42n nfin=1600  $ 160 uA, so a step down to vlow settles in 256 cycles at ss and 0 C
Nsq sq preset vss vss nmos_lvt l=21n nfin=64
* Miller capacitor with a nulling resistor above 1/gm of the output device:
* without it pa's pole meets the output's and the stage rings at 370 MHz.
Cc pa cz {1p*cscale}
Rz cz dump {2k*rscale}

* REPLICA
* While parked the replica currents go to the dump node and vrep sits on VCTRL
* through an idle switch, so no mismatch current reaches VCTRL. Crep makes one
* LSB over 4 ns about 18 mV. The replica sink is half an LSB weaker than the
* main one, so the search, which stops at the last code with DN too weak,
* lands on the code nearest the balance.
Nrup nru icp vdd vdd pmos_lvt l=42n nfin=2000
Nrdn nrd nbias vss vss nmos_lvt l=42n nfin=496
Nru1 vrep cal_rst nru vdd pmos_lvt l=21n nfin=24
Nru2 dump rstb nru vdd pmos_lvt l=21n nfin=24
Nrd1 vrep rstb nrd vss nmos_lvt l=21n nfin=24
Nrd2 dump cal_rst nrd vss nmos_lvt l=21n nfin=24
Nrsw vrep rstb vctrl vdd pmos_lvt l=21n nfin=4
Crep vrep vss {100f*cscale}

* STRONGARM COMPARATOR
Nct tn cal_clk vss vss nmos_lvt l=21n nfin=16
Nci1 xp vrep tn vss nmos_lvt l=21n nfin=16
Nci2 xn vctrl tn vss nmos_lvt l=21n nfin=16
Ncn1 op on xp vss nmos_lvt l=21n nfin=8
Ncn2 on op xn vss nmos_lvt l=21n nfin=8
Ncp1 op on vdd vdd pmos_lvt l=21n nfin=8
Ncp2 on op vdd vdd pmos_lvt l=21n nfin=8
Ncr1 op cal_clk vdd vdd pmos_lvt l=21n nfin=4
Ncr2 on cal_clk vdd vdd pmos_lvt l=21n nfin=4
Ncr3 xp cal_clk vdd vdd pmos_lvt l=21n nfin=4
Ncr4 xn cal_clk vdd vdd pmos_lvt l=21n nfin=4

* DECISION LATCH
Nla1 cmp_out op vdd vdd pmos_lvt l=21n nfin=2
Nla2 cmp_out qb vdd vdd pmos_lvt l=21n nfin=2
Nla3 cmp_out op la vss nmos_lvt l=21n nfin=2
Nla4 la qb vss vss nmos_lvt l=21n nfin=2
Nlb1 qb on vdd vdd pmos_lvt l=21n nfin=2
Nlb2 qb cmp_out vdd vdd pmos_lvt l=21n nfin=2
Nlb3 qb on lb vss nmos_lvt l=21n nfin=2
Nlb4 lb cmp_out vss vss nmos_lvt l=21n nfin=2

* DIFFUSION
Cj1 icp vss {400*cjfin}
Cj2 nbias vss {537*cjfin}
Cj3 d0 vss {12*cjfin}
Cj4 d1 vss {20*cjfin}
Cj5 d2 vss {36*cjfin}
Cj6 d3 vss {68*cjfin}
Cj7 d4 vss {132*cjfin}
Cj8 nup vss {2072*cjfin}
Cj9 ndn vss {572*cjfin}
Cj10 xu vss {48*cjfin}
Cj11 vctrl vss {244*cjfin}
Cj12 yu vss {48*cjfin}
Cj13 dump vss {2672*cjfin}
Cj14 xd vss {48*cjfin}
Cj15 yd vss {48*cjfin}
Cj16 enb vss {4*cjfin}
Cj17 presetb vss {4*cjfin}
Cj18 rstb vss {4*cjfin}
Cj19 oa vss {224*cjfin}
Cj20 ta vss {1264*cjfin}
Cj21 tb vss {464*cjfin}
Cj34 ts vss {1264*cjfin}
Cj35 pd vss {96*cjfin}
Cj36 pa vss {100*cjfin}
Cj37 tq vss {416*cjfin}
Cj38 sq vss {1664*cjfin}
Cj22 nru vss {2048*cjfin}
Cj23 nrd vss {544*cjfin}
Cj24 vrep vss {52*cjfin}
Cj25 tn vss {48*cjfin}
Cj26 xp vss {28*cjfin}
Cj27 xn vss {28*cjfin}
Cj28 op vss {20*cjfin}
Cj29 on vss {20*cjfin}
Cj30 cmp_out vss {6*cjfin}
Cj31 la vss {4*cjfin}
Cj32 qb vss {6*cjfin}
Cj33 lb vss {4*cjfin}

* WIRE LOADS
Cw1 nbias vss {cwire}
Cw2 d0 vss {cwire}
Cw3 d1 vss {cwire}
Cw4 d2 vss {cwire}
Cw5 d3 vss {cwire}
Cw6 d4 vss {cwire}
Cw7 nup vss {cwire}
Cw8 ndn vss {cwire}
Cw9 xu vss {cwire}
Cw10 xd vss {cwire}
Cw11 dump vss {cwire}
Cw31 yu vss {cwire}
Cw32 yd vss {cwire}
Cw12 enb vss {cwire}
Cw13 presetb vss {cwire}
Cw14 rstb vss {cwire}
Cw15 oa vss {cwire}
Cw16 ta vss {cwire}
Cw17 tb vss {cwire}
Cw33 ts vss {cwire}
Cw34 pd vss {cwire}
Cw35 pa vss {cwire}
Cw36 tq vss {cwire}
Cw37 sq vss {cwire}
Cw18 vrep vss {cwire}
Cw29 nru vss {cwire}
Cw30 nrd vss {cwire}
Cw19 tn vss {cwire}
Cw20 xp vss {cwire}
Cw21 xn vss {cwire}
Cw22 op vss {cwire}
Cw23 on vss {cwire}
Cw24 qb vss {cwire}
Cw25 la vss {cwire}
Cw26 lb vss {cwire}
Cw27 cmp_out vss {cwire}
Cw28 vctrl vss {cwire}
.ends cp
