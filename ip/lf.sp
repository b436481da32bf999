* LOOP FILTER
.subckt lf vctrl vss
R1 vctrl nz {2.6k*rscale}
C1 nz vss {85p*cscale}
C2 vctrl vss {1.4p*cscale}
Cw1 nz vss {cwire}
.ends lf
