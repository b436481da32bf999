* RING SUPPLY REGULATOR
.subckt reg vdd vss vctrl vreg reg_en ireg

* TAIL
* The 10 uA reference is mirrored 30 times, so each input device runs near 150 uA. That
* holds the input noise under 5 nV/rtHz from 1 to 125 MHz at ss and 105 C.
Nd ireg ireg vss vss nmos_lvt l=42n nfin=4
Nt tail_mirror ireg vss vss nmos_lvt l=42n nfin=120
Nen tail reg_en tail_mirror vss nmos_lvt l=21n nfin=480  $ wide for a few mV of drop, opens the tail when disabled

* INPUT PAIR AND MIRROR
* vreg goes to the diode side, so the pass device closes the loop with negative feedback.
* The pair is long for gain and offset. 192 fins keep it in weak inversion, so the tail stays
* near 75 mV at VCTRL 0.35 V (ss) and the pair keeps 0.33 V across it.
* The mirror is wide so its diode sits near the pass gate voltage, which keeps the systematic
* offset under 8 mV at ss with VCTRL 0.55 V and 5 mA of load.
N1 mirror vreg tail vss nmos_lvt l=84n nfin=192
N2 gate vctrl tail vss nmos_lvt l=84n nfin=192
N3 mirror mirror vdd vdd pmos_lvt l=42n nfin=144
N4 gate mirror vdd vdd pmos_lvt l=42n nfin=144

* PASS DEVICE
* 3072 fins keep VREG within 4 mV of VCTRL at ss, with 0.115 V across them and the fastest
* band running.
Npass vreg gate vdd vdd pmos_lvt l=21n nfin=3072
Noff gate reg_en vdd vdd pmos_lvt l=21n nfin=4         $ small, since the tail is already open when it conducts

* COMPENSATION
* The gate capacitor to vdd sets the dominant pole and makes the gate follow vdd, so the pass
* device rejects supply steps above the loop bandwidth as well.
Cc gate vdd {2p*cscale}
Cd vreg vss {2p*cscale}

* DIFFUSION
Cj1 ireg vss {4*cjfin}
Cj2 tail_mirror vss {600*cjfin}
Cj3 tail vss {864*cjfin}
Cj4 mirror vss {336*cjfin}
Cj5 gate vss {340*cjfin}
Cj6 vreg vss {3072*cjfin}

* WIRE LOAD
Cw1 tail_mirror vss {cwire}
Cw2 tail vss {cwire}
Cw3 mirror vss {cwire}
Cw4 gate vss {cwire}
Cw5 vreg vss {cwire}
.ends reg
