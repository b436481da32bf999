line bench: bias, regulator and delay line with VCTRL held, the band stepped under a clock
.include header.inc
.include cells.inc
.include line.inc

* SUPPLIES AND ENABLES
* The line's VDD and VREGD currents pass through their own zero-volt sources.
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Rbias_en hi bias_en 1k
Cbias_en bias_en 0 1f
Rreg_en hi reg_en 1k
Creg_en reg_en 0 1f
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Vctrl vctrl 0 {vctrl}

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vregd reg_en ireg reg
Vline_reg vregd vregd_line 0
Vline_dd vdd vdd_line 0
Xline vdd_line 0 vregd_line ck band0 band1 band2 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ t0b t1b t2b t3b t4b t5b t6b t7b t8b dline

* BIAS LOADS
Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4  $ stands for the pump mirror that the bias output feeds
Cicp icp 0 {4*cjfin}
Cvtap vtap 0 1f

* BAND BITS
* The sources themselves come from line.inc with the clock.
Rband0 band0_src band0 1k
Cband0 band0 0 1f
Rband1 band1_src band1 1k
Cband1 band1 0 1f
Rband2 band2_src band2 1k
Cband2 band2 0 1f

* TAP LOADS
* 5 fF on every restored tap and its complement, the same on each
Cl0 t0 0 5f
Cl1 t1 0 5f
Cl2 t2 0 5f
Cl3 t3 0 5f
Cl4 t4 0 5f
Cl5 t5 0 5f
Cl6 t6 0 5f
Cl7 t7 0 5f
Cl8 t8 0 5f
Clb0 t0b 0 5f
Clb1 t1b 0 5f
Clb2 t2b 0 5f
Clb3 t3b 0 5f
Clb4 t4b 0 5f
Clb5 t5b 0 5f
Clb6 t6b 0 5f
Clb7 t7b 0 5f
Clb8 t8b 0 5f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&step
wrdata line.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(vregd) v(xreg.gate) i(vline_reg) i(vline_dd)
quit
.endc
.end
