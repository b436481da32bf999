dll bench settling run: transistor bias, regulator, detector, pump, capacitor and start gates around a fitted line
.include header.inc
.include cells.inc
.include settle.inc

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Rbias_en hi bias_en 1k
Rreg_en hi reg_en 1k
Rcal_rst hi cal_rst 1k
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Rcal_clk cal_clk 0 1k
Vpreset preset_src 0 PWL(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
Rpreset preset_src preset 1k
Vstart start_src 0 PWL(0 0 {trelease} 0 {trelease+edge} {vdd})
Rstart start_src start 1k
Vpump pump_src 0 PWL(0 0 {tpump} 0 {tpump+edge} {vdd*pump})
Rpump pump_src pump_en 1k

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vregd reg_en ireg reg
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap
+ cal_rst cal_clk cmp_out cp
Ccmp cmp_out 0 1f
Xcap vctrl 0 dcap

* FITTED LINE
* Each edge spends one period in the line and takes the mean delay over its flight, which a
* pole at half a period stands for. D follows the line's fit against VREGD, and the first and
* last stages are tanh edges at VREGD swing that the line's own restorers take to VDD.
Efly fly_src 0 vregd 0 1
Rfly fly_src fly 1k
Cfly fly 0 {period/2/1000}
Bdelay delay 0 V = exp(lnd0 + slope*(v(fly) - vlock) + curve*(v(fly) - vlock)^2)
Bn0 n0 0 V = v(vregd)/2*(1 + tanh(sharp*sin(2*pi*fin*(time - lead))))
Bn0b n0b 0 V = v(vregd)/2*(1 - tanh(sharp*sin(2*pi*fin*(time - lead))))
Bn8 n8 0 V = v(vregd)/2*(1 + tanh(sharp*sin(2*pi*fin*(time - lead - v(delay)))))
Bn8b n8b 0 V = v(vregd)/2*(1 - tanh(sharp*sin(2*pi*fin*(time - lead - v(delay)))))
Bline vregd 0 I = iline*pwr(v(vregd)/vlock, exponent)

* START GATES
Xsfb vdd 0 t8 t8 start fb dstart
Xsref vdd 0 t0 fb start ref dstart

.ic v(cmp_out)=0 v(xcp.qb)={vdd}
* Gmin stepping failed on this deck at tt before source stepping found the operating point,
* as on the lock deck, so it goes straight to source stepping.
.options method=trap chgtol=1e-16 gminsteps=0
.control
tran 0.5p $&stop 0 $&step
set wr_singlescale
wrdata settle.txt v(ref) v(fb) v(vctrl) v(vregd) v(t0) v(t8) v(up) v(dn)
quit
.endc
.end
