dll bench lock run: the whole deskew DLL on transistors from a settled state
.include header.inc
.include cells.inc
.include deskew.inc
.include INVx1_ASAP7_75t_L.sp
.include lock.inc

* SUPPLIES
* Bench drivers and loads sit on their own supply, so VDD's current is the DLL's alone.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* PAD AND DATA LANE
Rpad pad_src pad 50
Cpad pad 0 100f
Rdata data_src data 50

* DLL
Xdll vdd 0 pad data bias_en reg_en tsel0 tsel1 preset band0 band1 band2
+ trim0 trim1 trim2 trim3 trim4 pump_en start cal_rst cal_clk cmp_out
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5
+ ck_i ck_ib ck_q ck_qb q0 q1 q2 q3 early0 early1 early2 early3 vwin0 vwin1 ck_ctrl vctrl vregd deskew

* OUTPUT LOADS
* Each output drives a kit inverter, as the controller's and the deserializer's first gates would.
Xlq0 0 vdrv q0 lq0 INVx1_ASAP7_75t_L
Xlq1 0 vdrv q1 lq1 INVx1_ASAP7_75t_L
Xlq2 0 vdrv q2 lq2 INVx1_ASAP7_75t_L
Xlq3 0 vdrv q3 lq3 INVx1_ASAP7_75t_L
Xle0 0 vdrv early0 le0 INVx1_ASAP7_75t_L
Xle1 0 vdrv early1 le1 INVx1_ASAP7_75t_L
Xle2 0 vdrv early2 le2 INVx1_ASAP7_75t_L
Xle3 0 vdrv early3 le3 INVx1_ASAP7_75t_L
Xlw0 0 vdrv vwin0 lw0 INVx1_ASAP7_75t_L
Xlw1 0 vdrv vwin1 lw1 INVx1_ASAP7_75t_L
Xlck 0 vdrv ck_ctrl lck INVx1_ASAP7_75t_L
Xlcm 0 vdrv cmp_out lcm INVx1_ASAP7_75t_L
* the inverters' own next stage; a bare inverter output stalls trap integration
Clq0 lq0 0 1f
Clq1 lq1 0 1f
Clq2 lq2 0 1f
Clq3 lq3 0 1f
Cle0 le0 0 1f
Cle1 le1 0 1f
Cle2 le2 0 1f
Cle3 le3 0 1f
Clw0 lw0 0 1f
Clw1 lw1 0 1f
Clck lck 0 1f
Clcm lcm 0 1f
Cck_i ck_i 0 1f
Cck_ib ck_ib 0 1f
Cck_q ck_q 0 1f
Cck_qb ck_qb 0 1f

* Gmin stepping failed on this deck at every corner after about 70 CPU s, and source stepping
* then found the same operating point, so it goes straight to source stepping.
.options method=trap chgtol=1e-16 gminsteps=0
.control
tran 0.5p $&stop 0 $&step
set wr_singlescale
wrdata lock.txt v(xdll.ref) v(xdll.fb) v(vctrl) i(vdd) v(xdll.t0) v(xdll.t8) v(early0) v(early1) v(early2) v(early3) v(vwin0) v(vwin1) v(vregd) v(ck_ctrl)
quit
.endc
.end
