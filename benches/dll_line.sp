dll bench line fit: transistor receiver and line with VREGD held at steps
.include header.inc
.include cells.inc
.include INVx1_ASAP7_75t_L.sp
.include line.inc

* SUPPLIES
* The tap loads sit on their own supply, so VREGD's current is the line's alone.
Vdd vdd 0 {vdd}
Vld vld 0 {vdd}

* BLOCKS
Vline vregd vregd_line 0
Xrx vdd 0 pad ck ckd rxbuf
Cckd ckd 0 1.5f
Xline vdd 0 vregd_line ck band0 band1 band2 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ t0b t1b t2b t3b t4b t5b t6b t7b t8b dline

* TAP LOADS
Xl0 0 vld t0 l0 INVx1_ASAP7_75t_L
Xl1 0 vld t1 l1 INVx1_ASAP7_75t_L
Xl2 0 vld t2 l2 INVx1_ASAP7_75t_L
Xl3 0 vld t3 l3 INVx1_ASAP7_75t_L
Xl4 0 vld t4 l4 INVx1_ASAP7_75t_L
Xl5 0 vld t5 l5 INVx1_ASAP7_75t_L
Xl6 0 vld t6 l6 INVx1_ASAP7_75t_L
Xl7 0 vld t7 l7 INVx1_ASAP7_75t_L
Xl8 0 vld t8 l8 INVx1_ASAP7_75t_L
Cl0 l0 0 1f
Cl1 l1 0 1f
Cl2 l2 0 1f
Cl3 l3 0 1f
Cl4 l4 0 1f
Cl5 l5 0 1f
Cl6 l6 0 1f
Cl7 l7 0 1f
Cl8 l8 0 1f

* PAD
Rpad pad_src pad 50
Cpad pad 0 100f

.options method=trap chgtol=1e-16
.control
tran 0.5p $&stop 0 $&step
set wr_singlescale
wrdata line.txt v(t0) v(t8) i(vline) v(vregd)
quit
.endc
.end
