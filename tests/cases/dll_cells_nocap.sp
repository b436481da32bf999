* cells whose dcap holds a bare capacitor, not {VALUE*cscale}
.subckt dcap vctrl vss
C1 vctrl vss 1.5p
.ends dcap
