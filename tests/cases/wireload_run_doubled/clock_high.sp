divider with its clock held high tt
* tt cwire=3e-16
.param vdd=0.7
.param cwire=3e-16
.include INVx1_ASAP7_75t_L.sp
Cwck ck vss {cwire}
.end
