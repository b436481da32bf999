dll bench charge curve: transistor bias, detector and pump at the input rate into a held VCTRL
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include pump.inc

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Rbias_en hi bias_en 1k
Rpump_en hi pump_en 1k
Rcal_rst hi cal_rst 1k
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Rpreset preset 0 1k
Rcal_clk cal_clk 0 1k

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Nireg ireg ireg 0 0 nmos_lvt l=42n nfin=4  $ stands for the regulator's tail mirror on ireg
Cjireg ireg 0 {4*cjfin}
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb vc icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap
+ cal_rst cal_clk cmp_out cp
Ccmp cmp_out 0 1f

* HELD VCTRL
* The ammeter sees the pump's current, positive for UP.
Vam vc vctrl 0
Vhold vctrl 0 {vctrl}

* CLOCKS
* Kit inverters drive REF and FB, so their sources are the complements.
Xrefdrv 0 vdd refsrc ref INVx1_ASAP7_75t_L
Xfbdrv 0 vdd fbsrc fb INVx1_ASAP7_75t_L
Cref ref 0 {cwire}
Cfb fb 0 {cwire}

.ic v(cmp_out)=0 v(xcp.qb)={vdd}
* Gmin stepping failed on this deck at tt before source stepping found the operating point,
* as on the lock deck, so it goes straight to source stepping.
.options method=trap chgtol=1e-16 gminsteps=0
.control
tran 0.5p $&stop 0 $&step
set wr_singlescale
wrdata pump.txt v(ref) v(fb) i(vam) v(up) v(dn)
quit
.endc
.end
