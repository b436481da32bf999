* FORWARDED-CLOCK RECEIVER
.subckt rxbuf vdd vss pad ck ckd

* FIRST STAGE
* The pad edge is slow (30 ps through 50 Ohm into 100 fF), so the duty cycle follows this
* stage's trip point. At 8:6 it trips at 0.348, 0.338 and 0.362 V at tt, ss and ff, within
* 6 mV of VDD/2 at each corner.
N1n x pad vss vss nmos_lvt l=21n nfin=6   $ 9.2 to 9.9 ps 20-80% at x (ss) into the output stage
N1p x pad vdd vdd pmos_lvt l=21n nfin=8   $ trip point at VDD/2

* OUTPUT STAGE
* ck drives the line's input stage. 16/20 gives 10.4 ps 20-80% at ss into
* that load and 16.0 ps with twice the line's input.
N2n ck x vss vss nmos_lvt l=21n nfin=16   $ edge rate at ss
N2p ck x vdd vdd pmos_lvt l=21n nfin=20   $ 18.9 against 25.7 uA a fin at VDD/2 (ss), equal edges

* DIVIDER OUTPUT
* The divider's input load changes with its state. On ck it moved the line's input edges by
* 0.2 to 0.4 ps every other cycle (tt, 2.5 GHz), which the detector reads as skew, so the
* divider has its own stage.
N3n ckd x vss vss nmos_lvt l=21n nfin=6   $ the divider's 24 fins of clock gate
N3p ckd x vdd vdd pmos_lvt l=21n nfin=8   $ as the first stage, equal edges

* WIRE LOADS
Cwx x vss {cwire}
Cwck ck vss {cwire}
Cwckd ckd vss {cwire}

* DIFFUSION
Cjx x vss {14*cjfin}
Cjck ck vss {36*cjfin}
Cjckd ckd vss {14*cjfin}
.ends rxbuf
