* DESKEW DLL TOP
.subckt deskew vdd vss pad data bias_en reg_en tsel0 tsel1 preset band0 band1 band2
+ trim0 trim1 trim2 trim3 trim4 pump_en start cal_rst cal_clk cmp_out
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5
+ ck_i ck_ib ck_q ck_qb q0 q1 q2 q3 early0 early1 early2 early3 vwin0 vwin1 ck_ctrl vctrl vregd

* BIAS AND SUPPLY
Xbias vdd vss bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd vss vctrl vregd reg_en ireg reg

* RECEIVER AND LINE
Xrx vdd vss pad ck ckd rxbuf
Xline vdd vss vregd ck band0 band1 band2 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ t0b t1b t2b t3b t4b t5b t6b t7b t8b dline
Xdiv vdd vss ckd vdd vdd ck_ctrl div

* START GATES, DETECTOR, PUMP AND CAPACITOR
* REF passes only t0 edges that follow the first FB edge, so the detector never pairs an
* input edge with the line edge it caused.
Xsfb vdd vss t8 t8 start fb dstart
Xsref vdd vss t0 fb start ref dstart
Xpfd vdd vss ref fb up upb dn dnb pfd
Xcp vdd vss up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap
+ cal_rst cal_clk cmp_out cp
Xcap vctrl vss dcap

* PHASE AND WINDOW SAMPLERS
Xpsmp vdd vss t0 t2 t4 t6 t8 vctrl ck_ctrl early0 early1 early2 early3 vwin0 vwin1 psmp

* INTERPOLATORS AND DATA SAMPLERS
Xpii vdd vss t1 t2 t3 t4 t5 t6 t7 t8 code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 ck_i ck_ib pi
Xpiq vdd vss t1 t2 t3 t4 t5 t6 t7 t8 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 ck_q ck_qb pi
Xsi vdd vss data ck_i q0 smp
Xsq vdd vss data ck_q q1 smp
Xsib vdd vss data ck_ib q2 smp
Xsqb vdd vss data ck_qb q3 smp

.ends deskew
