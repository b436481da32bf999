pump bench lock state: bias, regulator input, PFD, pump and filter with REF and FB from kit inverters
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include ripple.inc

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vbias_en s_bias_en 0 {vdd}
Rbias_en s_bias_en bias_en 1k
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Vreg_en s_reg_en 0 {vdd}
Rreg_en s_reg_en reg_en 1k
Vpump_en s_pump_en 0 {vdd}
Rpump_en s_pump_en pump_en 1k
Rpreset preset 0 1k
Vcal_rst s_cal_rst 0 {vdd}
Rcal_rst s_cal_rst cal_rst 1k
Rcal_clk cal_clk 0 1k

* TRIM CODE
Vtrim0 s_trim0 0 {vdd*bit0}
Rtrim0 s_trim0 trim0 1k
Vtrim1 s_trim1 0 {vdd*bit1}
Rtrim1 s_trim1 trim1 1k
Vtrim2 s_trim2 0 {vdd*bit2}
Rtrim2 s_trim2 trim2 1k
Vtrim3 s_trim3 0 {vdd*bit3}
Rtrim3 s_trim3 trim3 1k
Vtrim4 s_trim4 0 {vdd*bit4}
Rtrim4 s_trim4 trim4 1k

* BLOCKS
* The regulator is here for its input devices on VCTRL. A resistor draws the ring's current in
* its place, sized as RING_LOAD_OHMS in tools/pumpdeck.py.
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Rring vreg 0 {ring_load}
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap cal_rst cal_clk cmp_out cp
Xcmp_load 0 vdd cmp_out cmp_y INVx1_ASAP7_75t_L

* FILTER
* Every current into VCTRL reaches the filter through the ammeter.
Vlf vctrl lf_in 0
Xlf lf_in 0 lf

* REF AND FB
Xref_drv 0 vdd s_ref ref INVx1_ASAP7_75t_L
Cref ref 0 {cwire}
Xfb_drv 0 vdd s_fb fb INVx1_ASAP7_75t_L
Cfb fb 0 {cwire}

.options method=trap chgtol=1e-16
.control
tran $&step $&stop 0 $&cap
set wr_singlescale
wrdata ripple.txt v(ref) v(fb) i(vlf) v(up) v(dn)
quit
.endc
.end
