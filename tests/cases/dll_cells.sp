* cut-down cells for the dll bench's netlist readers
.subckt cp vdd vss vctrl
Crep vrep vss {100f*cscale}
.ends cp
.subckt dcap vctrl vss
C1 vctrl vss {1.5p*cscale}
Cw1 vctrl vss {cwire}
.ends dcap
.subckt drestore vdd vss in inb out outb
.ends drestore
