# Block ports

Every block is one subcircuit in `ip/NAME.sp`, and `ip/pll.sp` only connects them. Digital controls swing between vss and vdd and are active high. Node voltages below are at tt.

## bias

`.subckt bias vdd vss bias_en tsel0 tsel1 icp ireg vtap`

| Port | Direction | Meaning |
|---|---|---|
| bias_en | in | starts the beta multiplier; low turns every output off |
| tsel0, tsel1 | in | preset tap: 00 vmid (0.45 V), 01 vlow (0.35 V), 10 vhigh (0.55 V) |
| icp | out | sinks 10 uA from the pump's PMOS diode (node near vdd − 0.3 V) |
| ireg | out | sources 10 uA into the regulator's NMOS diode (node near 0.3 V) |
| vtap | out | the selected tap, a high-impedance voltage for the pump's buffer input |

## reg

`.subckt reg vdd vss vctrl vreg reg_en ireg`

| Port | Direction | Meaning |
|---|---|---|
| vctrl | in | loop control voltage, 0.35 to 0.55 V |
| vreg | out | ring supply, following vctrl within 10 mV |
| reg_en | in | low turns the pass device off |
| ireg | in | 10 uA from bias |

## ring

`.subckt ring vreg vss rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7`

| Port | Direction | Meaning |
|---|---|---|
| vreg | supply | from reg |
| rst | in | high holds a differential state so the ring can't settle in its even-loop latch state |
| band0 to band3 | in | switched-capacitor code, band 15 is the fastest |
| p0 to p7 | out | eight phases 45° apart, p(k+4) the complement of p(k) |

## buf

`.subckt buf vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div`

| Port | Direction | Meaning |
|---|---|---|
| p0 to p7 | in | ring phases at VREG swing; every one sees the same load |
| ck_i, ck_ib | out | from p0 and p4, to the serializer (a kit inverter input plus wire, 10 fF) |
| ck_q, ck_qb | out | from p2 and p6, to the serializer |
| ck_div | out | to the divider input |

## div

`.subckt div vdd vss ck nsel0 nsel1 fb`

| Port | Direction | Meaning |
|---|---|---|
| ck | in | ck_div from buf |
| nsel0, nsel1 | in | N = 10 + 2·(2·nsel1 + nsel0): 10, 12, 14 or 16 |
| fb | out | divided clock to the PFD |

## pfd

`.subckt pfd vdd vss ref fb up upb dn dnb`

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 250 MHz reference, buffered inside |
| fb | in | divider output |
| up, upb, dn, dnb | out | pump commands and their complements |

## cp

`.subckt cp vdd vss up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap cal_rst cal_clk cmp_out`

| Port | Direction | Meaning |
|---|---|---|
| up, upb, dn, dnb | in | from pfd; up sources Icp (about 50 uA) into vctrl, dn sinks it |
| vctrl | inout | the filter node |
| icp | in | 10 uA bias, drawn out of the pump's PMOS diode |
| trim0 to trim4 | in | DN current from 75% (0) to 125% (31) of nominal |
| pump_en | in | low steers both currents to the dump node |
| preset | in | high opens the dump buffer's follower and lets the two-stage preset amplifier drive vctrl to vtap through the preset switch |
| vtap | in | preset voltage from bias |
| cal_rst | in | high precharges the replica node to vctrl; low lets it integrate Iup − Idn |
| cal_clk | in | rising edge strobes the comparator |
| cmp_out | out | high when the replica node ended above vctrl, so DN is too weak and the code must rise |

## lf

`.subckt lf vctrl vss`: R = 490 Ohm in series with C1 = 380 pF, C2 = 3.2 pF in parallel, each scaled by rscale or cscale.
