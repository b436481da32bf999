* JULEP-CLOCK TOP
.subckt pll vdd vss ref nsel0 nsel1 band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ bias_en reg_en ring_rst pump_en preset tsel0 tsel1 cal_rst cal_clk cmp_out
+ ck_i ck_q ck_ib ck_qb fb vctrl vreg

* BIAS AND SUPPLY
Xbias vdd vss bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd vss vctrl vreg reg_en ireg reg

* OSCILLATOR AND BUFFERS
Xring vreg vss ring_rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf
Xdiv vdd vss ck_div nsel0 nsel1 fb div

* DETECTOR, PUMP AND FILTER
Xpfd vdd vss ref fb up upb dn dnb pfd
Xcp vdd vss up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap
+ cal_rst cal_clk cmp_out cp
Xlf vctrl vss lf

.ends pll
