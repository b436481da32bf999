* RING SUPPLY REGULATOR
.subckt reg vdd vss vctrl vreg reg_en ireg

* TAIL
* The 10 uA reference is mirrored 20 times, so each input device runs near 100 uA and keeps
* gm at 1.6 mS at ss and 105 C for the noise budget.
Nd ireg ireg vss vss nmos_lvt l=42n nfin=4
Nt tail_mirror ireg vss vss nmos_lvt l=42n nfin=80
Nen tail reg_en tail_mirror vss nmos_lvt l=21n nfin=320  $ wide for a few mV of drop, opens the tail when disabled

* INPUT PAIR AND MIRROR
* vreg goes to the diode side, so the pass device closes the loop with negative feedback.
* The pair is long for gain and offset. 128 fins keep it in weak inversion, so the tail stays
* near 70 mV at VCTRL 0.35 V and still carries 140 uA there (tt).
* The mirror is wide so its diode sits near the pass gate voltage, which keeps the systematic
* offset under 6 mV at ss with VCTRL 0.55 V.
N1 mirror vreg tail vss nmos_lvt l=84n nfin=128
N2 gate vctrl tail vss nmos_lvt l=84n nfin=128
N3 mirror mirror vdd vdd pmos_lvt l=42n nfin=96
N4 gate mirror vdd vdd pmos_lvt l=42n nfin=96

* PASS DEVICE
* 2048 fins carry 4.6 mA at ss with 0.115 V across them and the gate still 0.1 V above the tail.
Npass vreg gate vdd vdd pmos_lvt l=21n nfin=2048
Noff gate reg_en vdd vdd pmos_lvt l=21n nfin=4         $ small, since the tail is already open when it conducts

* COMPENSATION
* The gate capacitor to vdd sets the dominant pole and makes the gate follow vdd, so the pass
* device rejects supply steps above the loop bandwidth as well.
Cc gate vdd {2p*cscale}
Cd vreg vss {2p*cscale}

* WIRE LOAD
Cw1 tail_mirror vss {cwire}
Cw2 tail vss {cwire}
Cw3 mirror vss {cwire}
Cw4 gate vss {cwire}
Cw5 vreg vss {cwire}
.ends reg
