.subckt INVx1_ASAP7_75t_L VSS VDD A Y
.ends
