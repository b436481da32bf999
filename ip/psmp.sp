* PHASE SAMPLERS AND WINDOW COMPARATORS
.subckt psmp vdd vss t0 t2 t4 t6 t8 vctrl wclk early0 early1 early2 early3 vwin0 vwin1

* REFERENCES
Rr1 vdd ref {175k*rscale}
Rr2 ref vss {225k*rscale}
Cr ref vss {40f*cscale}
Rw1 vdd vhigh {150k*rscale}
Rw2 vhigh vlow {200k*rscale}
Rw3 vlow vss {350k*rscale}
Cwh vhigh vss {100f*cscale}
Cwl vlow vss {100f*cscale}

* PHASE SAMPLER ON t2
Nt0 tail0 t2 vss vss nmos_lvt l=21n nfin=8
Ni0a xp0 t0 tail0 vss nmos_lvt l=21n nfin=8
Ni0b xn0 ref tail0 vss nmos_lvt l=21n nfin=8
Nc0a op0 on0 xp0 vss nmos_lvt l=21n nfin=4
Nc0b on0 op0 xn0 vss nmos_lvt l=21n nfin=4
Nc0c op0 on0 vdd vdd pmos_lvt l=21n nfin=4
Nc0d on0 op0 vdd vdd pmos_lvt l=21n nfin=4
Nr0a op0 t2 vdd vdd pmos_lvt l=21n nfin=2
Nr0b on0 t2 vdd vdd pmos_lvt l=21n nfin=2
Nr0c xp0 t2 vdd vdd pmos_lvt l=21n nfin=2
Nr0d xn0 t2 vdd vdd pmos_lvt l=21n nfin=2
Nl0a early0 op0 vdd vdd pmos_lvt l=21n nfin=2
Nl0b early0 qb0 vdd vdd pmos_lvt l=21n nfin=2
Nl0c early0 op0 la0 vss nmos_lvt l=21n nfin=2
Nl0d la0 qb0 vss vss nmos_lvt l=21n nfin=2
Nl0e qb0 on0 vdd vdd pmos_lvt l=21n nfin=2
Nl0f qb0 early0 vdd vdd pmos_lvt l=21n nfin=2
Nl0g qb0 on0 lb0 vss nmos_lvt l=21n nfin=2
Nl0h lb0 early0 vss vss nmos_lvt l=21n nfin=2

* PHASE SAMPLER ON t4
Nt1 tail1 t4 vss vss nmos_lvt l=21n nfin=8
Ni1a xp1 t0 tail1 vss nmos_lvt l=21n nfin=8
Ni1b xn1 ref tail1 vss nmos_lvt l=21n nfin=8
Nc1a op1 on1 xp1 vss nmos_lvt l=21n nfin=4
Nc1b on1 op1 xn1 vss nmos_lvt l=21n nfin=4
Nc1c op1 on1 vdd vdd pmos_lvt l=21n nfin=4
Nc1d on1 op1 vdd vdd pmos_lvt l=21n nfin=4
Nr1a op1 t4 vdd vdd pmos_lvt l=21n nfin=2
Nr1b on1 t4 vdd vdd pmos_lvt l=21n nfin=2
Nr1c xp1 t4 vdd vdd pmos_lvt l=21n nfin=2
Nr1d xn1 t4 vdd vdd pmos_lvt l=21n nfin=2
Nl1a early1 op1 vdd vdd pmos_lvt l=21n nfin=2
Nl1b early1 qb1 vdd vdd pmos_lvt l=21n nfin=2
Nl1c early1 op1 la1 vss nmos_lvt l=21n nfin=2
Nl1d la1 qb1 vss vss nmos_lvt l=21n nfin=2
Nl1e qb1 on1 vdd vdd pmos_lvt l=21n nfin=2
Nl1f qb1 early1 vdd vdd pmos_lvt l=21n nfin=2
Nl1g qb1 on1 lb1 vss nmos_lvt l=21n nfin=2
Nl1h lb1 early1 vss vss nmos_lvt l=21n nfin=2

* PHASE SAMPLER ON t6
Nt2 tail2 t6 vss vss nmos_lvt l=21n nfin=8
Ni2a xp2 t0 tail2 vss nmos_lvt l=21n nfin=8
Ni2b xn2 ref tail2 vss nmos_lvt l=21n nfin=8
Nc2a op2 on2 xp2 vss nmos_lvt l=21n nfin=4
Nc2b on2 op2 xn2 vss nmos_lvt l=21n nfin=4
Nc2c op2 on2 vdd vdd pmos_lvt l=21n nfin=4
Nc2d on2 op2 vdd vdd pmos_lvt l=21n nfin=4
Nr2a op2 t6 vdd vdd pmos_lvt l=21n nfin=2
Nr2b on2 t6 vdd vdd pmos_lvt l=21n nfin=2
Nr2c xp2 t6 vdd vdd pmos_lvt l=21n nfin=2
Nr2d xn2 t6 vdd vdd pmos_lvt l=21n nfin=2
Nl2a early2 op2 vdd vdd pmos_lvt l=21n nfin=2
Nl2b early2 qb2 vdd vdd pmos_lvt l=21n nfin=2
Nl2c early2 op2 la2 vss nmos_lvt l=21n nfin=2
Nl2d la2 qb2 vss vss nmos_lvt l=21n nfin=2
Nl2e qb2 on2 vdd vdd pmos_lvt l=21n nfin=2
Nl2f qb2 early2 vdd vdd pmos_lvt l=21n nfin=2
Nl2g qb2 on2 lb2 vss nmos_lvt l=21n nfin=2
Nl2h lb2 early2 vss vss nmos_lvt l=21n nfin=2

* PHASE SAMPLER ON t8
Nt3 tail3 t8 vss vss nmos_lvt l=21n nfin=8
Ni3a xp3 t0 tail3 vss nmos_lvt l=21n nfin=8
Ni3b xn3 ref tail3 vss nmos_lvt l=21n nfin=8
Nc3a op3 on3 xp3 vss nmos_lvt l=21n nfin=4
Nc3b on3 op3 xn3 vss nmos_lvt l=21n nfin=4
Nc3c op3 on3 vdd vdd pmos_lvt l=21n nfin=4
Nc3d on3 op3 vdd vdd pmos_lvt l=21n nfin=4
Nr3a op3 t8 vdd vdd pmos_lvt l=21n nfin=2
Nr3b on3 t8 vdd vdd pmos_lvt l=21n nfin=2
Nr3c xp3 t8 vdd vdd pmos_lvt l=21n nfin=2
Nr3d xn3 t8 vdd vdd pmos_lvt l=21n nfin=2
Nl3a early3 op3 vdd vdd pmos_lvt l=21n nfin=2
Nl3b early3 qb3 vdd vdd pmos_lvt l=21n nfin=2
Nl3c early3 op3 la3 vss nmos_lvt l=21n nfin=2
Nl3d la3 qb3 vss vss nmos_lvt l=21n nfin=2
Nl3e qb3 on3 vdd vdd pmos_lvt l=21n nfin=2
Nl3f qb3 early3 vdd vdd pmos_lvt l=21n nfin=2
Nl3g qb3 on3 lb3 vss nmos_lvt l=21n nfin=2
Nl3h lb3 early3 vss vss nmos_lvt l=21n nfin=2

* WINDOW COMPARATOR, LOW
* Each evaluation kicks VCTRL through the input device. With 8-fin inputs the two comparators
* moved VCTRL by 0.18 mV on every edge of wclk, 0.4 ps of D, which the loop then corrected
* (tt, 2.5 GHz, pump off). The inputs are 2 fins.
Nt4 tail4 wclk vss vss nmos_lvt l=21n nfin=8
Ni4a xp4 vctrl tail4 vss nmos_lvt l=21n nfin=2   $ 10 mV offset sigma against a 100 mV window
Ni4b xn4 vlow tail4 vss nmos_lvt l=21n nfin=2
Nc4a op4 on4 xp4 vss nmos_lvt l=21n nfin=4
Nc4b on4 op4 xn4 vss nmos_lvt l=21n nfin=4
Nc4c op4 on4 vdd vdd pmos_lvt l=21n nfin=4
Nc4d on4 op4 vdd vdd pmos_lvt l=21n nfin=4
Nr4a op4 wclk vdd vdd pmos_lvt l=21n nfin=2
Nr4b on4 wclk vdd vdd pmos_lvt l=21n nfin=2
Nr4c xp4 wclk vdd vdd pmos_lvt l=21n nfin=2
Nr4d xn4 wclk vdd vdd pmos_lvt l=21n nfin=2
Nb4a set4 op4 vss vss nmos_lvt l=21n nfin=2
Nb4b set4 op4 vdd vdd pmos_lvt l=21n nfin=2
Nb4c reset4 on4 vss vss nmos_lvt l=21n nfin=2
Nb4d reset4 on4 vdd vdd pmos_lvt l=21n nfin=2
Nl4a pa4 reset4 vdd vdd pmos_lvt l=21n nfin=2
Nl4b vwin0 qb4 pa4 vdd pmos_lvt l=21n nfin=2
Nl4c vwin0 reset4 vss vss nmos_lvt l=21n nfin=2
Nl4d vwin0 qb4 vss vss nmos_lvt l=21n nfin=2
Nl4e pb4 set4 vdd vdd pmos_lvt l=21n nfin=2
Nl4f qb4 vwin0 pb4 vdd pmos_lvt l=21n nfin=2
Nl4g qb4 set4 vss vss nmos_lvt l=21n nfin=2
Nl4h qb4 vwin0 vss vss nmos_lvt l=21n nfin=2

* WINDOW COMPARATOR, HIGH
Nt5 tail5 wclk vss vss nmos_lvt l=21n nfin=8
Ni5a xp5 vctrl tail5 vss nmos_lvt l=21n nfin=2   $ as the low comparator
Ni5b xn5 vhigh tail5 vss nmos_lvt l=21n nfin=2
Nc5a op5 on5 xp5 vss nmos_lvt l=21n nfin=4
Nc5b on5 op5 xn5 vss nmos_lvt l=21n nfin=4
Nc5c op5 on5 vdd vdd pmos_lvt l=21n nfin=4
Nc5d on5 op5 vdd vdd pmos_lvt l=21n nfin=4
Nr5a op5 wclk vdd vdd pmos_lvt l=21n nfin=2
Nr5b on5 wclk vdd vdd pmos_lvt l=21n nfin=2
Nr5c xp5 wclk vdd vdd pmos_lvt l=21n nfin=2
Nr5d xn5 wclk vdd vdd pmos_lvt l=21n nfin=2
Nb5a set5 op5 vss vss nmos_lvt l=21n nfin=2
Nb5b set5 op5 vdd vdd pmos_lvt l=21n nfin=2
Nb5c reset5 on5 vss vss nmos_lvt l=21n nfin=2
Nb5d reset5 on5 vdd vdd pmos_lvt l=21n nfin=2
Nl5a pa5 reset5 vdd vdd pmos_lvt l=21n nfin=2
Nl5b vwin1 qb5 pa5 vdd pmos_lvt l=21n nfin=2
Nl5c vwin1 reset5 vss vss nmos_lvt l=21n nfin=2
Nl5d vwin1 qb5 vss vss nmos_lvt l=21n nfin=2
Nl5e pb5 set5 vdd vdd pmos_lvt l=21n nfin=2
Nl5f qb5 vwin1 pb5 vdd pmos_lvt l=21n nfin=2
Nl5g qb5 set5 vss vss nmos_lvt l=21n nfin=2
Nl5h qb5 vwin1 vss vss nmos_lvt l=21n nfin=2

* WIRE LOADS
Cw1 ref vss {cwire}
Cw2 vlow vss {cwire}
Cw3 vhigh vss {cwire}
Cw4 tail0 vss {cwire}
Cw5 xp0 vss {cwire}
Cw6 xn0 vss {cwire}
Cw7 op0 vss {cwire}
Cw8 on0 vss {cwire}
Cw9 early0 vss {cwire}
Cw10 la0 vss {cwire}
Cw11 qb0 vss {cwire}
Cw12 lb0 vss {cwire}
Cw13 tail1 vss {cwire}
Cw14 xp1 vss {cwire}
Cw15 xn1 vss {cwire}
Cw16 op1 vss {cwire}
Cw17 on1 vss {cwire}
Cw18 early1 vss {cwire}
Cw19 la1 vss {cwire}
Cw20 qb1 vss {cwire}
Cw21 lb1 vss {cwire}
Cw22 tail2 vss {cwire}
Cw23 xp2 vss {cwire}
Cw24 xn2 vss {cwire}
Cw25 op2 vss {cwire}
Cw26 on2 vss {cwire}
Cw27 early2 vss {cwire}
Cw28 la2 vss {cwire}
Cw29 qb2 vss {cwire}
Cw30 lb2 vss {cwire}
Cw31 tail3 vss {cwire}
Cw32 xp3 vss {cwire}
Cw33 xn3 vss {cwire}
Cw34 op3 vss {cwire}
Cw35 on3 vss {cwire}
Cw36 early3 vss {cwire}
Cw37 la3 vss {cwire}
Cw38 qb3 vss {cwire}
Cw39 lb3 vss {cwire}
Cw40 tail4 vss {cwire}
Cw41 xp4 vss {cwire}
Cw42 xn4 vss {cwire}
Cw43 op4 vss {cwire}
Cw44 on4 vss {cwire}
Cw45 set4 vss {cwire}
Cw46 reset4 vss {cwire}
Cw47 pa4 vss {cwire}
Cw48 vwin0 vss {cwire}
Cw49 pb4 vss {cwire}
Cw50 qb4 vss {cwire}
Cw51 tail5 vss {cwire}
Cw52 xp5 vss {cwire}
Cw53 xn5 vss {cwire}
Cw54 op5 vss {cwire}
Cw55 on5 vss {cwire}
Cw56 set5 vss {cwire}
Cw57 reset5 vss {cwire}
Cw58 pa5 vss {cwire}
Cw59 vwin1 vss {cwire}
Cw60 pb5 vss {cwire}
Cw61 qb5 vss {cwire}

* DIFFUSION
Cj1 tail0 vss {24*cjfin}
Cj2 xp0 vss {14*cjfin}
Cj3 xn0 vss {14*cjfin}
Cj4 op0 vss {10*cjfin}
Cj5 on0 vss {10*cjfin}
Cj6 early0 vss {6*cjfin}
Cj7 la0 vss {4*cjfin}
Cj8 qb0 vss {6*cjfin}
Cj9 lb0 vss {4*cjfin}
Cj10 tail1 vss {24*cjfin}
Cj11 xp1 vss {14*cjfin}
Cj12 xn1 vss {14*cjfin}
Cj13 op1 vss {10*cjfin}
Cj14 on1 vss {10*cjfin}
Cj15 early1 vss {6*cjfin}
Cj16 la1 vss {4*cjfin}
Cj17 qb1 vss {6*cjfin}
Cj18 lb1 vss {4*cjfin}
Cj19 tail2 vss {24*cjfin}
Cj20 xp2 vss {14*cjfin}
Cj21 xn2 vss {14*cjfin}
Cj22 op2 vss {10*cjfin}
Cj23 on2 vss {10*cjfin}
Cj24 early2 vss {6*cjfin}
Cj25 la2 vss {4*cjfin}
Cj26 qb2 vss {6*cjfin}
Cj27 lb2 vss {4*cjfin}
Cj28 tail3 vss {24*cjfin}
Cj29 xp3 vss {14*cjfin}
Cj30 xn3 vss {14*cjfin}
Cj31 op3 vss {10*cjfin}
Cj32 on3 vss {10*cjfin}
Cj33 early3 vss {6*cjfin}
Cj34 la3 vss {4*cjfin}
Cj35 qb3 vss {6*cjfin}
Cj36 lb3 vss {4*cjfin}
Cj37 tail4 vss {12*cjfin}
Cj38 xp4 vss {8*cjfin}
Cj39 xn4 vss {8*cjfin}
Cj40 op4 vss {10*cjfin}
Cj41 on4 vss {10*cjfin}
Cj42 set4 vss {4*cjfin}
Cj43 reset4 vss {4*cjfin}
Cj44 pa4 vss {4*cjfin}
Cj45 vwin0 vss {6*cjfin}
Cj46 pb4 vss {4*cjfin}
Cj47 qb4 vss {6*cjfin}
Cj48 tail5 vss {12*cjfin}
Cj49 xp5 vss {8*cjfin}
Cj50 xn5 vss {8*cjfin}
Cj51 op5 vss {10*cjfin}
Cj52 on5 vss {10*cjfin}
Cj53 set5 vss {4*cjfin}
Cj54 reset5 vss {4*cjfin}
Cj55 pa5 vss {4*cjfin}
Cj56 vwin1 vss {6*cjfin}
Cj57 pb5 vss {4*cjfin}
Cj58 qb5 vss {6*cjfin}
.ends psmp
