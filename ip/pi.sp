* PHASE INTERPOLATOR
.subckt pi vdd vss t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 ck ckb

* CODE COMPLEMENTS
* The decoder is static and runs at one fin a device.
NC0n code0b code0 vss vss nmos_lvt l=21n nfin=1
NC0p code0b code0 vdd vdd pmos_lvt l=21n nfin=1
NC1n code1b code1 vss vss nmos_lvt l=21n nfin=1
NC1p code1b code1 vdd vdd pmos_lvt l=21n nfin=1
NC2n code2b code2 vss vss nmos_lvt l=21n nfin=1
NC2p code2b code2 vdd vdd pmos_lvt l=21n nfin=1
NC3n code3b code3 vss vss nmos_lvt l=21n nfin=1
NC3p code3b code3 vdd vdd pmos_lvt l=21n nfin=1
NC4n code4b code4 vss vss nmos_lvt l=21n nfin=1
NC4p code4b code4 vdd vdd pmos_lvt l=21n nfin=1
NC5n code5b code5 vss vss nmos_lvt l=21n nfin=1
NC5p code5b code5 vdd vdd pmos_lvt l=21n nfin=1

* FOLD
* In an odd sector the odd tap starts it, so code3 inverts the step and slice 8 stays on the odd
* mux. The odd weight is then code[2:0] in an even sector and 8 - code[2:0] in an odd one.
NF0a fold0 code0 f0x vss nmos_lvt l=21n nfin=1  $ fold = code xor code3
NF0b f0x code3 vss vss nmos_lvt l=21n nfin=1
NF0c fold0 code0b f0y vss nmos_lvt l=21n nfin=1
NF0d f0y code3b vss vss nmos_lvt l=21n nfin=1
NF0e f0z code0 vdd vdd pmos_lvt l=21n nfin=1
NF0f f0z code3 vdd vdd pmos_lvt l=21n nfin=1
NF0g fold0 code0b f0z vdd pmos_lvt l=21n nfin=1
NF0h fold0 code3b f0z vdd pmos_lvt l=21n nfin=1
NF1a fold1 code1 f1x vss nmos_lvt l=21n nfin=1
NF1b f1x code3 vss vss nmos_lvt l=21n nfin=1
NF1c fold1 code1b f1y vss nmos_lvt l=21n nfin=1
NF1d f1y code3b vss vss nmos_lvt l=21n nfin=1
NF1e f1z code1 vdd vdd pmos_lvt l=21n nfin=1
NF1f f1z code3 vdd vdd pmos_lvt l=21n nfin=1
NF1g fold1 code1b f1z vdd pmos_lvt l=21n nfin=1
NF1h fold1 code3b f1z vdd pmos_lvt l=21n nfin=1
NF2a fold2 code2 f2x vss nmos_lvt l=21n nfin=1
NF2b f2x code3 vss vss nmos_lvt l=21n nfin=1
NF2c fold2 code2b f2y vss nmos_lvt l=21n nfin=1
NF2d f2y code3b vss vss nmos_lvt l=21n nfin=1
NF2e f2z code2 vdd vdd pmos_lvt l=21n nfin=1
NF2f f2z code3 vdd vdd pmos_lvt l=21n nfin=1
NF2g fold2 code2b f2z vdd pmos_lvt l=21n nfin=1
NF2h fold2 code3b f2z vdd pmos_lvt l=21n nfin=1

* STEERING
* steer<j> puts slice j on the odd mux, thermometer of fold[2:0] for j = 1 to 7
NW1a steer1b fold0 vss vss nmos_lvt l=21n nfin=1  $ fold >= 1
NW1b steer1b fold1 vss vss nmos_lvt l=21n nfin=1
NW1c steer1b fold2 vss vss nmos_lvt l=21n nfin=1
NW1d w1x fold2 vdd vdd pmos_lvt l=21n nfin=1
NW1e w1y fold1 w1x vdd pmos_lvt l=21n nfin=1
NW1f steer1b fold0 w1y vdd pmos_lvt l=21n nfin=1
NW2a steer2b fold1 vss vss nmos_lvt l=21n nfin=1  $ fold >= 2
NW2b steer2b fold2 vss vss nmos_lvt l=21n nfin=1
NW2c w2x fold2 vdd vdd pmos_lvt l=21n nfin=1
NW2d steer2b fold1 w2x vdd pmos_lvt l=21n nfin=1
NW3a steer3b fold2 vss vss nmos_lvt l=21n nfin=1  $ fold >= 3
NW3b steer3b fold1 w3x vss nmos_lvt l=21n nfin=1
NW3c w3x fold0 vss vss nmos_lvt l=21n nfin=1
NW3d w3y fold2 vdd vdd pmos_lvt l=21n nfin=1
NW3e steer3b fold1 w3y vdd pmos_lvt l=21n nfin=1
NW3f steer3b fold0 w3y vdd pmos_lvt l=21n nfin=1
NW4a steer4b fold2 vss vss nmos_lvt l=21n nfin=1  $ fold >= 4
NW4b steer4b fold2 vdd vdd pmos_lvt l=21n nfin=1
NW5a steer5b fold2 w5x vss nmos_lvt l=21n nfin=1  $ fold >= 5
NW5b w5x fold1 vss vss nmos_lvt l=21n nfin=1
NW5c w5x fold0 vss vss nmos_lvt l=21n nfin=1
NW5d steer5b fold2 vdd vdd pmos_lvt l=21n nfin=1
NW5e w5y fold1 vdd vdd pmos_lvt l=21n nfin=1
NW5f steer5b fold0 w5y vdd pmos_lvt l=21n nfin=1
NW6a steer6b fold2 w6x vss nmos_lvt l=21n nfin=1  $ fold >= 6
NW6b w6x fold1 vss vss nmos_lvt l=21n nfin=1
NW6c steer6b fold2 vdd vdd pmos_lvt l=21n nfin=1
NW6d steer6b fold1 vdd vdd pmos_lvt l=21n nfin=1
NW7a steer7b fold2 w7x vss nmos_lvt l=21n nfin=1  $ fold = 7
NW7b w7x fold1 w7y vss nmos_lvt l=21n nfin=1
NW7c w7y fold0 vss vss nmos_lvt l=21n nfin=1
NW7d steer7b fold2 vdd vdd pmos_lvt l=21n nfin=1
NW7e steer7b fold1 vdd vdd pmos_lvt l=21n nfin=1
NW7f steer7b fold0 vdd vdd pmos_lvt l=21n nfin=1
NS1n steer1 steer1b vss vss nmos_lvt l=21n nfin=1
NS1p steer1 steer1b vdd vdd pmos_lvt l=21n nfin=1
NS2n steer2 steer2b vss vss nmos_lvt l=21n nfin=1
NS2p steer2 steer2b vdd vdd pmos_lvt l=21n nfin=1
NS3n steer3 steer3b vss vss nmos_lvt l=21n nfin=1
NS3p steer3 steer3b vdd vdd pmos_lvt l=21n nfin=1
NS4n steer4 steer4b vss vss nmos_lvt l=21n nfin=1
NS4p steer4 steer4b vdd vdd pmos_lvt l=21n nfin=1
NS5n steer5 steer5b vss vss nmos_lvt l=21n nfin=1
NS5p steer5 steer5b vdd vdd pmos_lvt l=21n nfin=1
NS6n steer6 steer6b vss vss nmos_lvt l=21n nfin=1
NS6p steer6 steer6b vdd vdd pmos_lvt l=21n nfin=1
NS7n steer7 steer7b vss vss nmos_lvt l=21n nfin=1
NS7p steer7 steer7b vdd vdd pmos_lvt l=21n nfin=1
NS8n steer8 code3b vss vss nmos_lvt l=21n nfin=1  $ slice 8 follows code3
NS8p steer8 code3b vdd vdd pmos_lvt l=21n nfin=1
NS8in steer8b steer8 vss vss nmos_lvt l=21n nfin=1
NS8ip steer8b steer8 vdd vdd pmos_lvt l=21n nfin=1

* ODD MUX SELECT
* code[5:4] picks t1, t3, t5 or t7
ND1a sel1b code5b d1x vss nmos_lvt l=21n nfin=1
ND1b d1x code4b vss vss nmos_lvt l=21n nfin=1
ND1c sel1b code5b vdd vdd pmos_lvt l=21n nfin=1
ND1d sel1b code4b vdd vdd pmos_lvt l=21n nfin=1
ND1in sel1 sel1b vss vss nmos_lvt l=21n nfin=1
ND1ip sel1 sel1b vdd vdd pmos_lvt l=21n nfin=1
ND3a sel3b code5b d3x vss nmos_lvt l=21n nfin=1
ND3b d3x code4 vss vss nmos_lvt l=21n nfin=1
ND3c sel3b code5b vdd vdd pmos_lvt l=21n nfin=1
ND3d sel3b code4 vdd vdd pmos_lvt l=21n nfin=1
ND3in sel3 sel3b vss vss nmos_lvt l=21n nfin=1
ND3ip sel3 sel3b vdd vdd pmos_lvt l=21n nfin=1
ND5a sel5b code5 d5x vss nmos_lvt l=21n nfin=1
ND5b d5x code4b vss vss nmos_lvt l=21n nfin=1
ND5c sel5b code5 vdd vdd pmos_lvt l=21n nfin=1
ND5d sel5b code4b vdd vdd pmos_lvt l=21n nfin=1
ND5in sel5 sel5b vss vss nmos_lvt l=21n nfin=1
ND5ip sel5 sel5b vdd vdd pmos_lvt l=21n nfin=1
ND7a sel7b code5 d7x vss nmos_lvt l=21n nfin=1
ND7b d7x code4 vss vss nmos_lvt l=21n nfin=1
ND7c sel7b code5 vdd vdd pmos_lvt l=21n nfin=1
ND7d sel7b code4 vdd vdd pmos_lvt l=21n nfin=1
ND7in sel7 sel7b vss vss nmos_lvt l=21n nfin=1
ND7ip sel7 sel7b vdd vdd pmos_lvt l=21n nfin=1

* EVEN MUX SELECT
* code[5:4] + code3 picks t8, t2, t4 or t6, so sectors 7 and 0 share t8
NE0a index0 code4 e0x vss nmos_lvt l=21n nfin=1
NE0b e0x code3 vss vss nmos_lvt l=21n nfin=1
NE0c index0 code4b e0y vss nmos_lvt l=21n nfin=1
NE0d e0y code3b vss vss nmos_lvt l=21n nfin=1
NE0e e0z code4 vdd vdd pmos_lvt l=21n nfin=1
NE0f e0z code3 vdd vdd pmos_lvt l=21n nfin=1
NE0g index0 code4b e0z vdd pmos_lvt l=21n nfin=1
NE0h index0 code3b e0z vdd pmos_lvt l=21n nfin=1
NE0in index0b index0 vss vss nmos_lvt l=21n nfin=1
NE0ip index0b index0 vdd vdd pmos_lvt l=21n nfin=1
NECa carryb code4 ecx vss nmos_lvt l=21n nfin=1
NECb ecx code3 vss vss nmos_lvt l=21n nfin=1
NECc carryb code4 vdd vdd pmos_lvt l=21n nfin=1
NECd carryb code3 vdd vdd pmos_lvt l=21n nfin=1
NECin carry carryb vss vss nmos_lvt l=21n nfin=1
NECip carry carryb vdd vdd pmos_lvt l=21n nfin=1
NE1a index1 code5 e1x vss nmos_lvt l=21n nfin=1
NE1b e1x carry vss vss nmos_lvt l=21n nfin=1
NE1c index1 code5b e1y vss nmos_lvt l=21n nfin=1
NE1d e1y carryb vss vss nmos_lvt l=21n nfin=1
NE1e e1z code5 vdd vdd pmos_lvt l=21n nfin=1
NE1f e1z carry vdd vdd pmos_lvt l=21n nfin=1
NE1g index1 code5b e1z vdd pmos_lvt l=21n nfin=1
NE1h index1 carryb e1z vdd pmos_lvt l=21n nfin=1
NE1in index1b index1 vss vss nmos_lvt l=21n nfin=1
NE1ip index1b index1 vdd vdd pmos_lvt l=21n nfin=1
ND8a sel8b index1b d8x vss nmos_lvt l=21n nfin=1
ND8b d8x index0b vss vss nmos_lvt l=21n nfin=1
ND8c sel8b index1b vdd vdd pmos_lvt l=21n nfin=1
ND8d sel8b index0b vdd vdd pmos_lvt l=21n nfin=1
ND8in sel8 sel8b vss vss nmos_lvt l=21n nfin=1
ND8ip sel8 sel8b vdd vdd pmos_lvt l=21n nfin=1
ND2a sel2b index1b d2x vss nmos_lvt l=21n nfin=1
ND2b d2x index0 vss vss nmos_lvt l=21n nfin=1
ND2c sel2b index1b vdd vdd pmos_lvt l=21n nfin=1
ND2d sel2b index0 vdd vdd pmos_lvt l=21n nfin=1
ND2in sel2 sel2b vss vss nmos_lvt l=21n nfin=1
ND2ip sel2 sel2b vdd vdd pmos_lvt l=21n nfin=1
ND4a sel4b index1 d4x vss nmos_lvt l=21n nfin=1
ND4b d4x index0b vss vss nmos_lvt l=21n nfin=1
ND4c sel4b index1 vdd vdd pmos_lvt l=21n nfin=1
ND4d sel4b index0b vdd vdd pmos_lvt l=21n nfin=1
ND4in sel4 sel4b vss vss nmos_lvt l=21n nfin=1
ND4ip sel4 sel4b vdd vdd pmos_lvt l=21n nfin=1
ND6a sel6b index1 d6x vss nmos_lvt l=21n nfin=1
ND6b d6x index0 vss vss nmos_lvt l=21n nfin=1
ND6c sel6b index1 vdd vdd pmos_lvt l=21n nfin=1
ND6d sel6b index0 vdd vdd pmos_lvt l=21n nfin=1
ND6in sel6 sel6b vss vss nmos_lvt l=21n nfin=1
ND6ip sel6 sel6b vdd vdd pmos_lvt l=21n nfin=1

* MUXES
* One tri-state inverter a tap, the odd taps onto odd and the even taps onto even. The enable
* devices sit at the output, so an off inverter loads its mux output with their diffusion only.
NM1a mp1 t1 vdd vdd pmos_lvt l=21n nfin=4  $ 0.5 fF on the tap; the output edge is 41 ps 20-80% into the eight units
NM1b odd sel1b mp1 vdd pmos_lvt l=21n nfin=4
NM1c odd sel1 mn1 vss nmos_lvt l=21n nfin=4
NM1d mn1 t1 vss vss nmos_lvt l=21n nfin=4
NM2a mp2 t2 vdd vdd pmos_lvt l=21n nfin=4
NM2b even sel2b mp2 vdd pmos_lvt l=21n nfin=4
NM2c even sel2 mn2 vss nmos_lvt l=21n nfin=4
NM2d mn2 t2 vss vss nmos_lvt l=21n nfin=4
NM3a mp3 t3 vdd vdd pmos_lvt l=21n nfin=4
NM3b odd sel3b mp3 vdd pmos_lvt l=21n nfin=4
NM3c odd sel3 mn3 vss nmos_lvt l=21n nfin=4
NM3d mn3 t3 vss vss nmos_lvt l=21n nfin=4
NM4a mp4 t4 vdd vdd pmos_lvt l=21n nfin=4
NM4b even sel4b mp4 vdd pmos_lvt l=21n nfin=4
NM4c even sel4 mn4 vss nmos_lvt l=21n nfin=4
NM4d mn4 t4 vss vss nmos_lvt l=21n nfin=4
NM5a mp5 t5 vdd vdd pmos_lvt l=21n nfin=4
NM5b odd sel5b mp5 vdd pmos_lvt l=21n nfin=4
NM5c odd sel5 mn5 vss nmos_lvt l=21n nfin=4
NM5d mn5 t5 vss vss nmos_lvt l=21n nfin=4
NM6a mp6 t6 vdd vdd pmos_lvt l=21n nfin=4
NM6b even sel6b mp6 vdd pmos_lvt l=21n nfin=4
NM6c even sel6 mn6 vss nmos_lvt l=21n nfin=4
NM6d mn6 t6 vss vss nmos_lvt l=21n nfin=4
NM7a mp7 t7 vdd vdd pmos_lvt l=21n nfin=4
NM7b odd sel7b mp7 vdd pmos_lvt l=21n nfin=4
NM7c odd sel7 mn7 vss nmos_lvt l=21n nfin=4
NM7d mn7 t7 vss vss nmos_lvt l=21n nfin=4
NM8a mp8 t8 vdd vdd pmos_lvt l=21n nfin=4
NM8b even sel8b mp8 vdd pmos_lvt l=21n nfin=4
NM8c even sel8 mn8 vss nmos_lvt l=21n nfin=4
NM8d mn8 t8 vss vss nmos_lvt l=21n nfin=4

* INTERPOLATOR
* Eight equal slices, each a tri-state inverter on odd and one on even, exactly one of them on.
* The mix capacitor slows mix to about 50 ps 20-80%, so the late units still count when it
* crosses. On 2-fin units the steps of a sector ran from 1.61 down to 0.44 LSB without it,
* from 1.28 to 0.62 with 10 fF and from 1.24 to 0.72 with 20 fF. On these 4-fin units the
* 40 fF gives 1.21 to 0.73 at tt.
NU1a op1 odd vdd vdd pmos_lvt l=21n nfin=4  $ 2 fins gave the same steps within 0.02 LSB, 4 for matching
NU1b mix steer1b op1 vdd pmos_lvt l=21n nfin=4
NU1c mix steer1 on1 vss nmos_lvt l=21n nfin=4
NU1d on1 odd vss vss nmos_lvt l=21n nfin=4
NU1e ep1 even vdd vdd pmos_lvt l=21n nfin=4
NU1f mix steer1 ep1 vdd pmos_lvt l=21n nfin=4
NU1g mix steer1b en1 vss nmos_lvt l=21n nfin=4
NU1h en1 even vss vss nmos_lvt l=21n nfin=4
NU2a op2 odd vdd vdd pmos_lvt l=21n nfin=4
NU2b mix steer2b op2 vdd pmos_lvt l=21n nfin=4
NU2c mix steer2 on2 vss nmos_lvt l=21n nfin=4
NU2d on2 odd vss vss nmos_lvt l=21n nfin=4
NU2e ep2 even vdd vdd pmos_lvt l=21n nfin=4
NU2f mix steer2 ep2 vdd pmos_lvt l=21n nfin=4
NU2g mix steer2b en2 vss nmos_lvt l=21n nfin=4
NU2h en2 even vss vss nmos_lvt l=21n nfin=4
NU3a op3 odd vdd vdd pmos_lvt l=21n nfin=4
NU3b mix steer3b op3 vdd pmos_lvt l=21n nfin=4
NU3c mix steer3 on3 vss nmos_lvt l=21n nfin=4
NU3d on3 odd vss vss nmos_lvt l=21n nfin=4
NU3e ep3 even vdd vdd pmos_lvt l=21n nfin=4
NU3f mix steer3 ep3 vdd pmos_lvt l=21n nfin=4
NU3g mix steer3b en3 vss nmos_lvt l=21n nfin=4
NU3h en3 even vss vss nmos_lvt l=21n nfin=4
NU4a op4 odd vdd vdd pmos_lvt l=21n nfin=4
NU4b mix steer4b op4 vdd pmos_lvt l=21n nfin=4
NU4c mix steer4 on4 vss nmos_lvt l=21n nfin=4
NU4d on4 odd vss vss nmos_lvt l=21n nfin=4
NU4e ep4 even vdd vdd pmos_lvt l=21n nfin=4
NU4f mix steer4 ep4 vdd pmos_lvt l=21n nfin=4
NU4g mix steer4b en4 vss nmos_lvt l=21n nfin=4
NU4h en4 even vss vss nmos_lvt l=21n nfin=4
NU5a op5 odd vdd vdd pmos_lvt l=21n nfin=4
NU5b mix steer5b op5 vdd pmos_lvt l=21n nfin=4
NU5c mix steer5 on5 vss nmos_lvt l=21n nfin=4
NU5d on5 odd vss vss nmos_lvt l=21n nfin=4
NU5e ep5 even vdd vdd pmos_lvt l=21n nfin=4
NU5f mix steer5 ep5 vdd pmos_lvt l=21n nfin=4
NU5g mix steer5b en5 vss nmos_lvt l=21n nfin=4
NU5h en5 even vss vss nmos_lvt l=21n nfin=4
NU6a op6 odd vdd vdd pmos_lvt l=21n nfin=4
NU6b mix steer6b op6 vdd pmos_lvt l=21n nfin=4
NU6c mix steer6 on6 vss nmos_lvt l=21n nfin=4
NU6d on6 odd vss vss nmos_lvt l=21n nfin=4
NU6e ep6 even vdd vdd pmos_lvt l=21n nfin=4
NU6f mix steer6 ep6 vdd pmos_lvt l=21n nfin=4
NU6g mix steer6b en6 vss nmos_lvt l=21n nfin=4
NU6h en6 even vss vss nmos_lvt l=21n nfin=4
NU7a op7 odd vdd vdd pmos_lvt l=21n nfin=4
NU7b mix steer7b op7 vdd pmos_lvt l=21n nfin=4
NU7c mix steer7 on7 vss nmos_lvt l=21n nfin=4
NU7d on7 odd vss vss nmos_lvt l=21n nfin=4
NU7e ep7 even vdd vdd pmos_lvt l=21n nfin=4
NU7f mix steer7 ep7 vdd pmos_lvt l=21n nfin=4
NU7g mix steer7b en7 vss nmos_lvt l=21n nfin=4
NU7h en7 even vss vss nmos_lvt l=21n nfin=4
NU8a op8 odd vdd vdd pmos_lvt l=21n nfin=4
NU8b mix steer8b op8 vdd pmos_lvt l=21n nfin=4
NU8c mix steer8 on8 vss nmos_lvt l=21n nfin=4
NU8d on8 odd vss vss nmos_lvt l=21n nfin=4
NU8e ep8 even vdd vdd pmos_lvt l=21n nfin=4
NU8f mix steer8 ep8 vdd pmos_lvt l=21n nfin=4
NU8g mix steer8b en8 vss nmos_lvt l=21n nfin=4
NU8h en8 even vss vss nmos_lvt l=21n nfin=4
Cmix mix vss {40f*cscale}

* OUTPUT BUFFER
* ckb_pre is the complement of mixb and ck_pre its copy through an always-on pass gate, and
* the latch pulls the two together, so ck rises as ckb falls.
NB1n mixb mix vss vss nmos_lvt l=21n nfin=8  $ ck duty 0.499 to 0.505 over the codes at tt
NB1p mixb mix vdd vdd pmos_lvt l=21n nfin=8
NB2n ckb_pre mixb vss vss nmos_lvt l=21n nfin=4
NB2p ckb_pre mixb vdd vdd pmos_lvt l=21n nfin=4
NTn ck_pre vdd mixb vss nmos_lvt l=21n nfin=3  $ 3 fins: ckb falls 0.4 ps after ck rises, 1.1 ps at 4 and -0.7 ps at 2
NTp ck_pre vss mixb vdd pmos_lvt l=21n nfin=3
NL1n ckb_pre ck_pre vss vss nmos_lvt l=21n nfin=2  $ latch at half the drive
NL1p ckb_pre ck_pre vdd vdd pmos_lvt l=21n nfin=2
NL2n ck_pre ckb_pre vss vss nmos_lvt l=21n nfin=2
NL2p ck_pre ckb_pre vdd vdd pmos_lvt l=21n nfin=2
NB3n ck ck_pre vss vss nmos_lvt l=21n nfin=6  $ 5.4 ps 20-80% into one sampler at tt
NB3p ck ck_pre vdd vdd pmos_lvt l=21n nfin=6
NB4n ckb ckb_pre vss vss nmos_lvt l=21n nfin=6
NB4p ckb ckb_pre vdd vdd pmos_lvt l=21n nfin=6

* WIRE LOADS
Cwcode0b code0b vss {cwire}
Cwcode1b code1b vss {cwire}
Cwcode2b code2b vss {cwire}
Cwcode3b code3b vss {cwire}
Cwcode4b code4b vss {cwire}
Cwcode5b code5b vss {cwire}
Cwfold0 fold0 vss {cwire}
Cwf0x f0x vss {cwire}
Cwf0y f0y vss {cwire}
Cwf0z f0z vss {cwire}
Cwfold1 fold1 vss {cwire}
Cwf1x f1x vss {cwire}
Cwf1y f1y vss {cwire}
Cwf1z f1z vss {cwire}
Cwfold2 fold2 vss {cwire}
Cwf2x f2x vss {cwire}
Cwf2y f2y vss {cwire}
Cwf2z f2z vss {cwire}
Cwsteer1b steer1b vss {cwire}
Cww1x w1x vss {cwire}
Cww1y w1y vss {cwire}
Cwsteer2b steer2b vss {cwire}
Cww2x w2x vss {cwire}
Cwsteer3b steer3b vss {cwire}
Cww3x w3x vss {cwire}
Cww3y w3y vss {cwire}
Cwsteer4b steer4b vss {cwire}
Cwsteer5b steer5b vss {cwire}
Cww5x w5x vss {cwire}
Cww5y w5y vss {cwire}
Cwsteer6b steer6b vss {cwire}
Cww6x w6x vss {cwire}
Cwsteer7b steer7b vss {cwire}
Cww7x w7x vss {cwire}
Cww7y w7y vss {cwire}
Cwsteer1 steer1 vss {cwire}
Cwsteer2 steer2 vss {cwire}
Cwsteer3 steer3 vss {cwire}
Cwsteer4 steer4 vss {cwire}
Cwsteer5 steer5 vss {cwire}
Cwsteer6 steer6 vss {cwire}
Cwsteer7 steer7 vss {cwire}
Cwsteer8 steer8 vss {cwire}
Cwsteer8b steer8b vss {cwire}
Cwsel1b sel1b vss {cwire}
Cwd1x d1x vss {cwire}
Cwsel1 sel1 vss {cwire}
Cwsel3b sel3b vss {cwire}
Cwd3x d3x vss {cwire}
Cwsel3 sel3 vss {cwire}
Cwsel5b sel5b vss {cwire}
Cwd5x d5x vss {cwire}
Cwsel5 sel5 vss {cwire}
Cwsel7b sel7b vss {cwire}
Cwd7x d7x vss {cwire}
Cwsel7 sel7 vss {cwire}
Cwindex0 index0 vss {cwire}
Cwe0x e0x vss {cwire}
Cwe0y e0y vss {cwire}
Cwe0z e0z vss {cwire}
Cwindex0b index0b vss {cwire}
Cwcarryb carryb vss {cwire}
Cwecx ecx vss {cwire}
Cwcarry carry vss {cwire}
Cwindex1 index1 vss {cwire}
Cwe1x e1x vss {cwire}
Cwe1y e1y vss {cwire}
Cwe1z e1z vss {cwire}
Cwindex1b index1b vss {cwire}
Cwsel8b sel8b vss {cwire}
Cwd8x d8x vss {cwire}
Cwsel8 sel8 vss {cwire}
Cwsel2b sel2b vss {cwire}
Cwd2x d2x vss {cwire}
Cwsel2 sel2 vss {cwire}
Cwsel4b sel4b vss {cwire}
Cwd4x d4x vss {cwire}
Cwsel4 sel4 vss {cwire}
Cwsel6b sel6b vss {cwire}
Cwd6x d6x vss {cwire}
Cwsel6 sel6 vss {cwire}
Cwmp1 mp1 vss {cwire}
Cwodd odd vss {cwire}
Cwmn1 mn1 vss {cwire}
Cwmp2 mp2 vss {cwire}
Cweven even vss {cwire}
Cwmn2 mn2 vss {cwire}
Cwmp3 mp3 vss {cwire}
Cwmn3 mn3 vss {cwire}
Cwmp4 mp4 vss {cwire}
Cwmn4 mn4 vss {cwire}
Cwmp5 mp5 vss {cwire}
Cwmn5 mn5 vss {cwire}
Cwmp6 mp6 vss {cwire}
Cwmn6 mn6 vss {cwire}
Cwmp7 mp7 vss {cwire}
Cwmn7 mn7 vss {cwire}
Cwmp8 mp8 vss {cwire}
Cwmn8 mn8 vss {cwire}
Cwop1 op1 vss {cwire}
Cwmix mix vss {cwire}
Cwon1 on1 vss {cwire}
Cwep1 ep1 vss {cwire}
Cwen1 en1 vss {cwire}
Cwop2 op2 vss {cwire}
Cwon2 on2 vss {cwire}
Cwep2 ep2 vss {cwire}
Cwen2 en2 vss {cwire}
Cwop3 op3 vss {cwire}
Cwon3 on3 vss {cwire}
Cwep3 ep3 vss {cwire}
Cwen3 en3 vss {cwire}
Cwop4 op4 vss {cwire}
Cwon4 on4 vss {cwire}
Cwep4 ep4 vss {cwire}
Cwen4 en4 vss {cwire}
Cwop5 op5 vss {cwire}
Cwon5 on5 vss {cwire}
Cwep5 ep5 vss {cwire}
Cwen5 en5 vss {cwire}
Cwop6 op6 vss {cwire}
Cwon6 on6 vss {cwire}
Cwep6 ep6 vss {cwire}
Cwen6 en6 vss {cwire}
Cwop7 op7 vss {cwire}
Cwon7 on7 vss {cwire}
Cwep7 ep7 vss {cwire}
Cwen7 en7 vss {cwire}
Cwop8 op8 vss {cwire}
Cwon8 on8 vss {cwire}
Cwep8 ep8 vss {cwire}
Cwen8 en8 vss {cwire}
Cwmixb mixb vss {cwire}
Cwckb_pre ckb_pre vss {cwire}
Cwck_pre ck_pre vss {cwire}
Cwck ck vss {cwire}
Cwckb ckb vss {cwire}

* DIFFUSION
Cjcode0b code0b vss {2*cjfin}
Cjcode1b code1b vss {2*cjfin}
Cjcode2b code2b vss {2*cjfin}
Cjcode3b code3b vss {2*cjfin}
Cjcode4b code4b vss {2*cjfin}
Cjcode5b code5b vss {2*cjfin}
Cjfold0 fold0 vss {4*cjfin}
Cjf0x f0x vss {2*cjfin}
Cjf0y f0y vss {2*cjfin}
Cjf0z f0z vss {4*cjfin}
Cjfold1 fold1 vss {4*cjfin}
Cjf1x f1x vss {2*cjfin}
Cjf1y f1y vss {2*cjfin}
Cjf1z f1z vss {4*cjfin}
Cjfold2 fold2 vss {4*cjfin}
Cjf2x f2x vss {2*cjfin}
Cjf2y f2y vss {2*cjfin}
Cjf2z f2z vss {4*cjfin}
Cjsteer1b steer1b vss {4*cjfin}
Cjw1x w1x vss {2*cjfin}
Cjw1y w1y vss {2*cjfin}
Cjsteer2b steer2b vss {3*cjfin}
Cjw2x w2x vss {2*cjfin}
Cjsteer3b steer3b vss {4*cjfin}
Cjw3x w3x vss {2*cjfin}
Cjw3y w3y vss {3*cjfin}
Cjsteer4b steer4b vss {2*cjfin}
Cjsteer5b steer5b vss {3*cjfin}
Cjw5x w5x vss {3*cjfin}
Cjw5y w5y vss {2*cjfin}
Cjsteer6b steer6b vss {3*cjfin}
Cjw6x w6x vss {2*cjfin}
Cjsteer7b steer7b vss {4*cjfin}
Cjw7x w7x vss {2*cjfin}
Cjw7y w7y vss {2*cjfin}
Cjsteer1 steer1 vss {2*cjfin}
Cjsteer2 steer2 vss {2*cjfin}
Cjsteer3 steer3 vss {2*cjfin}
Cjsteer4 steer4 vss {2*cjfin}
Cjsteer5 steer5 vss {2*cjfin}
Cjsteer6 steer6 vss {2*cjfin}
Cjsteer7 steer7 vss {2*cjfin}
Cjsteer8 steer8 vss {2*cjfin}
Cjsteer8b steer8b vss {2*cjfin}
Cjsel1b sel1b vss {3*cjfin}
Cjd1x d1x vss {2*cjfin}
Cjsel1 sel1 vss {2*cjfin}
Cjsel3b sel3b vss {3*cjfin}
Cjd3x d3x vss {2*cjfin}
Cjsel3 sel3 vss {2*cjfin}
Cjsel5b sel5b vss {3*cjfin}
Cjd5x d5x vss {2*cjfin}
Cjsel5 sel5 vss {2*cjfin}
Cjsel7b sel7b vss {3*cjfin}
Cjd7x d7x vss {2*cjfin}
Cjsel7 sel7 vss {2*cjfin}
Cjindex0 index0 vss {4*cjfin}
Cje0x e0x vss {2*cjfin}
Cje0y e0y vss {2*cjfin}
Cje0z e0z vss {4*cjfin}
Cjindex0b index0b vss {2*cjfin}
Cjcarryb carryb vss {3*cjfin}
Cjecx ecx vss {2*cjfin}
Cjcarry carry vss {2*cjfin}
Cjindex1 index1 vss {4*cjfin}
Cje1x e1x vss {2*cjfin}
Cje1y e1y vss {2*cjfin}
Cje1z e1z vss {4*cjfin}
Cjindex1b index1b vss {2*cjfin}
Cjsel8b sel8b vss {3*cjfin}
Cjd8x d8x vss {2*cjfin}
Cjsel8 sel8 vss {2*cjfin}
Cjsel2b sel2b vss {3*cjfin}
Cjd2x d2x vss {2*cjfin}
Cjsel2 sel2 vss {2*cjfin}
Cjsel4b sel4b vss {3*cjfin}
Cjd4x d4x vss {2*cjfin}
Cjsel4 sel4 vss {2*cjfin}
Cjsel6b sel6b vss {3*cjfin}
Cjd6x d6x vss {2*cjfin}
Cjsel6 sel6 vss {2*cjfin}
Cjmp1 mp1 vss {8*cjfin}
Cjodd odd vss {32*cjfin}
Cjmn1 mn1 vss {8*cjfin}
Cjmp2 mp2 vss {8*cjfin}
Cjeven even vss {32*cjfin}
Cjmn2 mn2 vss {8*cjfin}
Cjmp3 mp3 vss {8*cjfin}
Cjmn3 mn3 vss {8*cjfin}
Cjmp4 mp4 vss {8*cjfin}
Cjmn4 mn4 vss {8*cjfin}
Cjmp5 mp5 vss {8*cjfin}
Cjmn5 mn5 vss {8*cjfin}
Cjmp6 mp6 vss {8*cjfin}
Cjmn6 mn6 vss {8*cjfin}
Cjmp7 mp7 vss {8*cjfin}
Cjmn7 mn7 vss {8*cjfin}
Cjmp8 mp8 vss {8*cjfin}
Cjmn8 mn8 vss {8*cjfin}
Cjop1 op1 vss {8*cjfin}
Cjmix mix vss {128*cjfin}
Cjon1 on1 vss {8*cjfin}
Cjep1 ep1 vss {8*cjfin}
Cjen1 en1 vss {8*cjfin}
Cjop2 op2 vss {8*cjfin}
Cjon2 on2 vss {8*cjfin}
Cjep2 ep2 vss {8*cjfin}
Cjen2 en2 vss {8*cjfin}
Cjop3 op3 vss {8*cjfin}
Cjon3 on3 vss {8*cjfin}
Cjep3 ep3 vss {8*cjfin}
Cjen3 en3 vss {8*cjfin}
Cjop4 op4 vss {8*cjfin}
Cjon4 on4 vss {8*cjfin}
Cjep4 ep4 vss {8*cjfin}
Cjen4 en4 vss {8*cjfin}
Cjop5 op5 vss {8*cjfin}
Cjon5 on5 vss {8*cjfin}
Cjep5 ep5 vss {8*cjfin}
Cjen5 en5 vss {8*cjfin}
Cjop6 op6 vss {8*cjfin}
Cjon6 on6 vss {8*cjfin}
Cjep6 ep6 vss {8*cjfin}
Cjen6 en6 vss {8*cjfin}
Cjop7 op7 vss {8*cjfin}
Cjon7 on7 vss {8*cjfin}
Cjep7 ep7 vss {8*cjfin}
Cjen7 en7 vss {8*cjfin}
Cjop8 op8 vss {8*cjfin}
Cjon8 on8 vss {8*cjfin}
Cjep8 ep8 vss {8*cjfin}
Cjen8 en8 vss {8*cjfin}
Cjmixb mixb vss {22*cjfin}
Cjckb_pre ckb_pre vss {12*cjfin}
Cjck_pre ck_pre vss {10*cjfin}
Cjck ck vss {12*cjfin}
Cjckb ckb vss {12*cjfin}
.ends pi
