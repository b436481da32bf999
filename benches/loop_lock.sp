loop bench lock run: the whole PLL on transistors started a known skew off lock
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include pll.inc
.include lock.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vser vser 0 {vdd}

* CONTROLS
Vhi hi 0 {vdd}
Rbias_en hi bias_en 1k
Rreg_en hi reg_en 1k
Rcal_rst hi cal_rst 1k
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Rpreset preset 0 1k
Rcal_clk cal_clk 0 1k
Rring_rst ring_rst 0 1k
Rpump_en pump_src pump_en 1k
Vb0 b0src 0 {vdd*band0}
Rb0 b0src band0 1k
Vb1 b1src 0 {vdd*band1}
Rb1 b1src band1 1k
Vb2 b2src 0 {vdd*band2}
Rb2 b2src band2 1k
Vb3 b3src 0 {vdd*band3}
Rb3 b3src band3 1k
Vt0 t0src 0 {vdd*trim0}
Rt0 t0src trim0 1k
Vt1 t1src 0 {vdd*trim1}
Rt1 t1src trim1 1k
Vt2 t2src 0 {vdd*trim2}
Rt2 t2src trim2 1k
Vt3 t3src 0 {vdd*trim3}
Rt3 t3src trim3 1k
Vt4 t4src 0 {vdd*trim4}
Rt4 t4src trim4 1k
Vn0 n0src 0 {vdd*nsel0}
Rn0 n0src nsel0 1k
Vn1 n1src 0 {vdd*nsel1}
Rn1 n1src nsel1 1k

* REF
Xrefdrv 0 vdrv refsrc ref INVx1_ASAP7_75t_L
Cref ref 0 {cwire}

* PLL
Xpll vdd 0 ref nsel0 nsel1 band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ bias_en reg_en ring_rst pump_en preset tsel0 tsel1 cal_rst cal_clk cmp_out
+ ck_i ck_q ck_ib ck_qb fb vctrl vreg pll
Ccmp cmp_out 0 1f

* SERIALIZER INPUTS
* Each output drives a kit inverter and 9 fF of wire. The inverter output carries 1 fF
* because a bare one stalls trap integration.
Xld_i 0 vser ck_i ld_i INVx1_ASAP7_75t_L
Xld_q 0 vser ck_q ld_q INVx1_ASAP7_75t_L
Xld_ib 0 vser ck_ib ld_ib INVx1_ASAP7_75t_L
Xld_qb 0 vser ck_qb ld_qb INVx1_ASAP7_75t_L
Cld_i ck_i 0 9f
Cld_q ck_q 0 9f
Cld_ib ck_ib 0 9f
Cld_qb ck_qb 0 9f
Cld_iy ld_i 0 1f
Cld_qy ld_q 0 1f
Cld_iby ld_ib 0 1f
Cld_qby ld_qb 0 1f

.options method=trap chgtol=1e-16
.control
tran $&step $&stop 0 $&step
wrdata lock.txt v(ref) v(fb) v(vctrl) i(vdd) v(xpll.xlf.nz) v(xpll.up) v(xpll.dn) v(xpll.p0)-v(xpll.p4) v(vreg) v(xpll.xreg.gate) v(xpll.ck_div)
* the state at the last time point, from which a later run can start
let last = length(time) - 1
print v(xpll.p0)[last] v(xpll.p1)[last] v(xpll.p2)[last] v(xpll.p3)[last] v(xpll.p4)[last] v(xpll.p5)[last] v(xpll.p6)[last] v(xpll.p7)[last]
print v(xpll.xring.s0_0)[last] v(xpll.xring.s0_1)[last] v(xpll.xring.s0_2)[last] v(xpll.xring.s0_3)[last] v(xpll.xring.s0_4)[last] v(xpll.xring.s0_5)[last] v(xpll.xring.s0_6)[last] v(xpll.xring.s0_7)[last]
print v(xpll.xring.s1_0)[last] v(xpll.xring.s1_1)[last] v(xpll.xring.s1_2)[last] v(xpll.xring.s1_3)[last] v(xpll.xring.s1_4)[last] v(xpll.xring.s1_5)[last] v(xpll.xring.s1_6)[last] v(xpll.xring.s1_7)[last]
print v(xpll.xring.s2_0)[last] v(xpll.xring.s2_1)[last] v(xpll.xring.s2_2)[last] v(xpll.xring.s2_3)[last] v(xpll.xring.s2_4)[last] v(xpll.xring.s2_5)[last] v(xpll.xring.s2_6)[last] v(xpll.xring.s2_7)[last]
print v(xpll.xring.s3_0)[last] v(xpll.xring.s3_1)[last] v(xpll.xring.s3_2)[last] v(xpll.xring.s3_3)[last] v(xpll.xring.s3_4)[last] v(xpll.xring.s3_5)[last] v(xpll.xring.s3_6)[last] v(xpll.xring.s3_7)[last]
print v(vreg)[last] v(xpll.xreg.gate)[last] v(xpll.xcp.dump)[last]
quit
.endc
.end
