loop bench ring point: regulated ring supply held, buffers as load
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include ring.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg 0 {vring}
Vrst rst 0 0

* BAND BITS
Vb0 b0src 0 {vdd*bit0}
Rb0 b0src band0 1k
Vb1 b1src 0 {vdd*bit1}
Rb1 b1src band1 1k
Vb2 b2src 0 {vdd*bit2}
Rb2 b2src band2 1k
Vb3 b3src 0 {vdd*bit3}
Rb3 b3src band3 1k

* RING AND BUFFERS
Xring vreg 0 rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf

* LOADS
Xld_i 0 vdd ck_i ld_i INVx1_ASAP7_75t_L
Xld_q 0 vdd ck_q ld_q INVx1_ASAP7_75t_L
Xld_ib 0 vdd ck_ib ld_ib INVx1_ASAP7_75t_L
Xld_qb 0 vdd ck_qb ld_qb INVx1_ASAP7_75t_L
Cld_i ck_i 0 9f
Cld_q ck_q 0 9f
Cld_ib ck_ib 0 9f
Cld_qb ck_qb 0 9f
Cld_iy ld_i 0 1f
Cld_qy ld_q 0 1f
Cld_iby ld_ib 0 1f
Cld_qby ld_qb 0 1f
Xld_div 0 vdd ck_div ld_div INVx1_ASAP7_75t_L
Cld_divy ld_div 0 1f

.options method=trap chgtol=1e-16
.control
tran $&step $&stop 0 $&step
wrdata ring.txt v(p0)-v(p4) i(vreg) v(p0)+v(p4)
quit
.endc
.end
