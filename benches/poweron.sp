power-on bench: supply, bias, preset and the first band 8 count from 0 V
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include run.inc

* SUPPLIES
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vdrv vdrv 0 PWL(0 0 {ramp} {vdd})
Vser vser 0 PWL(0 0 {ramp} {vdd})

* REF
* The source is the complement of REF, since a kit inverter drives the pin. With the detector
* left out, REF only times the count, so it is held high until two cycles before the ring is
* released, which saves the fine steps of about 560 edges.
Vref s_ref 0 PULSE(0 {vdd} {ref_first-tref/2} {edge} {edge} {tref/2-edge} {tref})
Xref 0 vdrv s_ref ref INVx1_ASAP7_75t_L
Cref ref 0 1f
Xld_ref 0 vdrv ref ld_ref INVx1_ASAP7_75t_L
Cld_ref ld_ref 0 1f

* SEQUENCED CONTROLS
* Each pin is driven by a kit inverter from the complement of the controller's output, and
* every source rises with the supply so that no inverter input sits above its rail.
Vbias_en s_bias_en 0 PWL(0 0 {ramp} {vdd} {t_bias} {vdd} {t_bias+edge} 0)
Xbias_en 0 vdrv s_bias_en bias_en INVx1_ASAP7_75t_L
Cbias_en bias_en 0 {cwire}
Vreg_en s_reg_en 0 PWL(0 0 {ramp} {vdd} {t_preset} {vdd} {t_preset+edge} 0)
Xreg_en 0 vdrv s_reg_en reg_en INVx1_ASAP7_75t_L
Creg_en reg_en 0 {cwire}
Vpreset s_preset 0 PWL(0 0 {ramp} {vdd} {t_preset} {vdd} {t_preset+edge} 0)
Xpreset 0 vdrv s_preset preset INVx1_ASAP7_75t_L
Cpreset preset 0 {cwire}
Vring_rst s_ring_rst 0 PWL(0 0 {t_release} 0 {t_release+edge} {vdd})
Xring_rst 0 vdrv s_ring_rst ring_rst INVx1_ASAP7_75t_L
Cring_rst ring_rst 0 {cwire}

* STATIC CONTROLS
* Band 8, trim code 16, N = 16, tap vmid, pump off, replica parked, strobe low. Each bit
* follows the driver supply through 1 kOhm, as a flop output held since reset would.
Rband0 band0 0 1k
Rband1 band1 0 1k
Rband2 band2 0 1k
Rband3 vdrv band3 1k
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 vdrv trim4 1k
Rnsel0 vdrv nsel0 1k
Rnsel1 vdrv nsel1 1k
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Rpump_en pump_en 0 1k
Rcal_rst vdrv cal_rst 1k
Rcal_clk cal_clk 0 1k

* PUMP COMMANDS
* The detector is left out. With FB quiet it holds UP, and with the pump off both currents go
* to the dump node whatever the commands are, so the pump sees a detector at rest.
Rup up 0 1k
Rupb vdrv upb 1k
Rdn dn 0 1k
Rdnb vdrv dnb 1k

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Xring vreg 0 ring_rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf
Xdiv vdd 0 ck_div nsel0 nsel1 fb div
Xcp vdd 0 up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap
+ cal_rst cal_clk cmp_out cp
Xlf vctrl 0 lf
Ccmp cmp_out 0 1f

* NEXT STAGES
* Each serializer input is a kit inverter and 9 fF of wire, and FB drives the controller's
* counter, a kit inverter here. A bare inverter output stalls trap integration, so each
* carries 1 fF.
Xld_i 0 vser ck_i ld_i INVx1_ASAP7_75t_L
Xld_q 0 vser ck_q ld_q INVx1_ASAP7_75t_L
Xld_ib 0 vser ck_ib ld_ib INVx1_ASAP7_75t_L
Xld_qb 0 vser ck_qb ld_qb INVx1_ASAP7_75t_L
Cld_i ck_i 0 9f
Cld_q ck_q 0 9f
Cld_ib ck_ib 0 9f
Cld_qb ck_qb 0 9f
Cld_iy ld_i 0 1f
Cld_qy ld_q 0 1f
Cld_iby ld_ib 0 1f
Cld_qby ld_qb 0 1f
Xld_fb 0 vser fb ld_fb INVx1_ASAP7_75t_L
Cld_fb fb 0 {cwire}
Cld_fby ld_fb 0 1f

.options method=trap chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
save ref fb vctrl vtap xlf.nz vreg p0 p4
tran $&step $&stop 0 $&cap uic
wrdata poweron.txt v(ref) v(fb) v(vctrl) v(vtap) v(xlf.nz) v(vreg) v(p0)-v(p4)
rusage totiter traniter tranpoints
quit
.endc
.end
