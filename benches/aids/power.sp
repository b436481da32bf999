power bench: the whole PLL in lock, each block on its own supply ammeter
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include split.inc
.include loads.inc
.include power.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vser vser 0 {vdd}

* AMMETERS
Vmbias vdd vdd_bias 0
Vmreg vdd vdd_reg 0
Vmbuf vdd vdd_buf 0
Vmdiv vdd vdd_div 0
Vmpfd vdd vdd_pfd 0
Vmcp vdd vdd_cp 0
* the ring draws from VREG, so its meter sits inside the regulator's share
Vmring vreg vreg_ring 0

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
Xpll vdd_bias vdd_reg vdd_buf vdd_div vdd_pfd vdd_cp vreg_ring 0 ref nsel0 nsel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 bias_en reg_en ring_rst pump_en preset tsel0 tsel1 cal_rst cal_clk cmp_out
+ ck_i ck_q ck_ib ck_qb fb vctrl vreg pll
Ccmp cmp_out 0 1f

.options method=trap chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step
wrdata power.txt v(ref) v(fb) v(xpll.p0)-v(xpll.p4) v(vctrl) v(vreg) i(vdd) i(vmbias) i(vmreg) i(vmring) i(vmbuf) i(vmdiv) i(vmpfd) i(vmcp)
quit
.endc
.end
