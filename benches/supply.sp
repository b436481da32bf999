supply bench: regulator and ring at mid-band, VDD stepped by +5% and -5%
.include header.inc
.include netlist.inc
.include inverter.sp
.include params.inc

* SUPPLY
* The first step goes up 5% with a 100 ps edge, the second from there to 5% below
* nominal, both through 0.2 Ohm.
Vsrc vdd_src 0 PWL(0 {vdd} {tup} {vdd} {tup+tedge} {vdd*1.05} {tdown} {vdd*1.05} {tdown+tedge} {vdd*0.95})
Rsrc vdd_src vdd 0.2

* CONTROLS
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Cbias_en bias_en 0 1f
Vreg_en reg_en_src 0 {vdd}
Rreg_en reg_en_src reg_en 1k
Creg_en reg_en 0 1f
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Vband0 band0_src 0 {vdd*bit0}
Vband1 band1_src 0 {vdd*bit1}
Vband2 band2_src 0 {vdd*bit2}
Vband3 band3_src 0 {vdd*bit3}
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k
Cband0 band0 0 1f
Cband1 band1 0 1f
Cband2 band2 0 1f
Cband3 band3 0 1f
Vrst rst_in 0 {vdd}
Xrst 0 vdd rst_in rst INVx1_ASAP7_75t_L

* VCTRL THROUGH THE FILTER RESISTOR
* A 10 mV step at the end gives the regulator's closed-loop response with the
* running ring as its load.
Vctrl vctrl_src 0 PWL(0 {vctrl} {tctl} {vctrl} {tctl+20p} {vctrl+dvctl})
Rctrl vctrl_src vctrl {rfilter}
Cctrl vctrl 0 {cwire}

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Vring vreg vreg_ring 0
Xring vreg_ring 0 rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf

* LOADS
Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4
Cvtap vtap 0 1f
Xload_i 0 vdd ck_i ck_i_y INVx1_ASAP7_75t_L
Xload_q 0 vdd ck_q ck_q_y INVx1_ASAP7_75t_L
Xload_ib 0 vdd ck_ib ck_ib_y INVx1_ASAP7_75t_L
Xload_qb 0 vdd ck_qb ck_qb_y INVx1_ASAP7_75t_L
Cwire_i ck_i 0 10f
Cwire_q ck_q 0 10f
Cwire_ib ck_ib 0 10f
Cwire_qb ck_qb 0 10f
Xload_div 0 vdd ck_div ck_div_y INVx1_ASAP7_75t_L
* Each load output carries its six drain fins and a wire; bare, its fast edge collapsed the step
Cload_i ck_i_y 0 {6*cjfin+cwire}
Cload_q ck_q_y 0 {6*cjfin+cwire}
Cload_ib ck_ib_y 0 {6*cjfin+cwire}
Cload_qb ck_qb_y 0 {6*cjfin+cwire}
Cload_div ck_div_y 0 {6*cjfin+cwire}

.option method=trap
.include tran.inc
.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(p0)-v(p4) v(vreg) v(vdd) i(vring)
.endc
.end
