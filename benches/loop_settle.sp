loop bench settling run: transistor bias, regulator, PFD, pump and filter around a fitted ring
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include settle.inc

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Rbias_en hi bias_en 1k
Rreg_en hi reg_en 1k
Rcal_rst hi cal_rst 1k
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Rpreset preset 0 1k
Rcal_clk cal_clk 0 1k
Vpump_en pump_src 0 {vdd*pump}
Rpump_en pump_src pump_en 1k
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

* REF
* The inverter turns the falling source edge at tref0 into the first rising REF edge.
Vref refsrc 0 PULSE({vdd} 0 {tref0} {edge} {edge} {0.5/fref-edge} {1/fref})
Xrefdrv 0 vdd refsrc ref INVx1_ASAP7_75t_L
Cref ref 0 {cwire}

* FITTED RING AND DIVIDER
* The ring's phase is kept as its excess over fref*time, in FB cycles, so the node stays small.
* The FB source falls, and FB rises, as fref*time + xph passes a whole number. FB falls again
* when the window source does, a quarter cycle after REF rises, so that the step meets that
* edge at a breakpoint. The window is a bench timing source and never reaches the PFD.
Bphase 0 xph I = exp(lnf0 + gain*(v(vreg)-vlock) + curve*(v(vreg)-vlock)^2)/ndiv - fref
Cphase xph 0 1
Bring vreg 0 I = iring*pwr(v(vreg)/vlock, exponent)
Vwindow window 0 PULSE(0 1 {tref0-0.25/fref} {edge} {edge} {0.5/fref-edge} {1/fref})
Bfb fbsrc 0 V = {vdd}*(1 - 0.5*(1 + tanh({sharp}*sin(2*pi*(fref*time + v(xph)))))*v(window))

* FB PATH
* FB leaves the divider from its 2-fin slave node through a 4-fin buffer, with edges of 5 to
* 9 ps. A kit inverter's 4 to 5 ps edge put the PFD's balance 0.3 to 1.0 ps later than in the
* whole deck, so the fitted divider drives a copy of that path.
Xfbdrv 0 vdd fbsrc fba INVx1_ASAP7_75t_L
Cfba fba 0 {cwire}
Nfbm_p fbm fba vdd vdd pmos_lvt l=21n nfin=2
Nfbm_n fbm fba 0 0 nmos_lvt l=21n nfin=2
Cfbm fbm 0 {4*cjfin+cwire}
Nfbs_n fbs vdd fbm 0 nmos_lvt l=21n nfin=2  $ the slave's pass gate, always open
Nfbs_p fbs 0 fbm vdd pmos_lvt l=21n nfin=2
Nfbq_p fbq fbs vdd vdd pmos_lvt l=21n nfin=2  $ the slave's own inverter and the gate load
Nfbq_n fbq fbs 0 0 nmos_lvt l=21n nfin=2
Cfbq fbq 0 {4*cjfin+cwire}
Nfbl_p fbl fbs vdd vdd pmos_lvt l=21n nfin=2
Nfbl_n fbl fbs 0 0 nmos_lvt l=21n nfin=2
Cfbl fbl 0 {4*cjfin+cwire}
Cfbs fbs 0 {8*cjfin+cwire}
Nfb_p fb fbs vdd vdd pmos_lvt l=21n nfin=4  $ the divider's output buffer
Nfb_n fb fbs 0 0 nmos_lvt l=21n nfin=4
Cfb fb 0 {8*cjfin+cwire}

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap
+ cal_rst cal_clk cmp_out cp
Ccmp cmp_out 0 1f
Xlf vctrl 0 lf

* The decision latch and the PFD latches start in one state, because a start at their
* metastable points collapses the step and, in the PFD, pumps VCTRL.
.ic v(cmp_out)=0 v(xcp.qb)={vdd} v(xph)={xph0} v(vctrl)={vstart} v(xlf.nz)={vstart}
.ic v(xpfd.xu)={vdd} v(xpfd.xub)=0 v(xpfd.upn)={vdd} v(xpfd.ua)=0
.ic v(xpfd.xd)={vdd} v(xpfd.xdb)=0 v(xpfd.dnn)={vdd} v(xpfd.da)=0 v(xpfd.rstb)={vdd} v(xpfd.rst)=0

.options method=trap chgtol=1e-16
.control
tran $&step $&stop 0 $&step
wrdata settle.txt v(ref) v(fb) v(vctrl) v(xlf.nz) v(vreg) v(xreg.gate) v(xph) v(up) v(dn)
quit
.endc
.end
