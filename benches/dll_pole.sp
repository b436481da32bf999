dll bench regulator pole: transistor bias and regulator into the fitted line's load
.include header.inc
.include cells.inc
.include pole.inc

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Rbias_en hi bias_en 1k
Rreg_en hi reg_en 1k
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4  $ stands for the pump mirror that the bias output feeds
Cicp icp 0 {4*cjfin}
Xreg vdd 0 vctrl vregd reg_en ireg reg

* FITTED LINE LOAD
Bline vregd 0 I = iline*pwr(v(vregd)/vlock, exponent)

* VCTRL STEP
Vctrl vctrl_src 0 PWL(0 {vstart} {tstep} {vstart} {tstep+edge} {vstart+vstep})
Rctrl vctrl_src vctrl 1k

.options method=trap chgtol=1e-16
.control
tran 1p $&stop 0 $&step
set wr_singlescale
wrdata pole.txt v(vregd)
quit
.endc
.end
