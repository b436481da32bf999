loop bench regulator pole: transistor bias and regulator into the fitted ring's load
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
Xreg vdd 0 vctrl vreg reg_en ireg reg

* FITTED RING LOAD
* The settling run's load, the ring's supply current as a power of VREG.
Bring vreg 0 I = iring*pwr(v(vreg)/vlock, exponent)

* VCTRL STEP THROUGH THE FILTER RESISTOR
Vctrl vctrl_src 0 PWL(0 {vstart} {tstep} {vstart} {tstep+edge} {vstart+vstep})
Rctrl vctrl_src vctrl {rfilter}

.options method=trap chgtol=1e-16
.control
tran $&step $&stop 0 $&step
wrdata pole.txt v(vreg)
quit
.endc
.end
