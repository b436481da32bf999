* LOOP FILTER
.subckt lf vctrl vss
R1 vctrl nz {1.3k*rscale}
C1 nz vss {170p*cscale}
C2 vctrl vss {2.8p*cscale}
Cw1 nz vss {cwire}
.ends lf
