iq bench: regulator, ring and quadrature buffers with the serializer loads
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include iq.inc

* SUPPLY AND ENABLES
Vdd vdd 0 {vdd}
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Cbias_en bias_en 0 1f
Vreg_en reg_en_src 0 {vdd}
Rreg_en reg_en_src reg_en 1k
Creg_en reg_en 0 1f
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k

* BAND BITS
Vband0 band0_src 0 {vdd*bit0}
Rband0 band0_src band0 1k
Cband0 band0 0 1f
Vband1 band1_src 0 {vdd*bit1}
Rband1 band1_src band1 1k
Cband1 band1 0 1f
Vband2 band2_src 0 {vdd*bit2}
Rband2 band2_src band2 1k
Cband2 band2 0 1f
Vband3 band3_src 0 {vdd*bit3}
Rband3 band3_src band3 1k
Cband3 band3 0 1f

* VCTRL THROUGH THE FILTER RESISTOR
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl {rfilter}

* RESET HELD LOW
Vrst rst_in 0 {vdd}
Xrst 0 vdd rst_in rst INVx1_ASAP7_75t_L

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Xring vreg 0 rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf

* BIAS LOADS
Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4
Cjicp icp 0 {4*cjfin}
Cvtap vtap 0 1f

* SERIALIZER CLOCK INPUTS
Xload_i 0 vdd ck_i load_i INVx1_ASAP7_75t_L
Cwire_i ck_i 0 10f
Xload_q 0 vdd ck_q load_q INVx1_ASAP7_75t_L
Cwire_q ck_q 0 10f
Xload_ib 0 vdd ck_ib load_ib INVx1_ASAP7_75t_L
Cwire_ib ck_ib 0 10f
Xload_qb 0 vdd ck_qb load_qb INVx1_ASAP7_75t_L
Cwire_qb ck_qb 0 10f

* DIVIDER INPUT
Xload_div 0 vdd ck_div load_div INVx1_ASAP7_75t_L

* LOAD OUTPUTS
* Six drain fins and a wire on each. Bare, their 2 ps edges collapsed the step of one or two
* seeds in 16 at ff.
Cload_i load_i 0 {6*cjfin+cwire}
Cload_q load_q 0 {6*cjfin+cwire}
Cload_ib load_ib 0 {6*cjfin+cwire}
Cload_qb load_qb 0 {6*cjfin+cwire}
Cload_div load_div 0 {6*cjfin+cwire}

* Plain Newton fails from the start state and gmin stepping takes over, so the operating point
* starts with gmin stepping: 2606 against 2707 iterations for seed 16 at tt, the same error.
.options method=trap noopiter
.control
set wr_singlescale
set wr_vecnames
tran $&step $&stop $&record $&step
wrdata iq.txt v(ck_i) v(ck_q) v(ck_ib) v(ck_qb) v(vreg) v(xreg.gate) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xring.s0_0) v(xring.s0_1) v(xring.s0_2) v(xring.s0_3) v(xring.s0_4) v(xring.s0_5) v(xring.s0_6) v(xring.s0_7) v(xring.s1_0) v(xring.s1_1) v(xring.s1_2) v(xring.s1_3) v(xring.s1_4) v(xring.s1_5) v(xring.s1_6) v(xring.s1_7) v(xring.s2_0) v(xring.s2_1) v(xring.s2_2) v(xring.s2_3) v(xring.s2_4) v(xring.s2_5) v(xring.s2_6) v(xring.s2_7) v(xring.s3_0) v(xring.s3_1) v(xring.s3_2) v(xring.s3_3) v(xring.s3_4) v(xring.s3_5) v(xring.s3_6) v(xring.s3_7)
quit
.endc
.end
