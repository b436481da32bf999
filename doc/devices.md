# ASAP7 LVT device data

Made by `make devices` (tools/devices.py), one fin, at each corner's process, supply and temperature.
All figures are from ngspice on the kit's BSIM-CMG models (schematic).

- Vth is the gate voltage at 100 nA per fin with |Vds| = 50 mV.
- Ion is the drain current at |Vgs| = |Vds| = VDD.
- Ibias, gm/Id and ro are taken at |Vgs| = 0.45 V and |Vds| = 0.35 V; gain is gm·ro there.

| corner | device | L | Vth (mV) | Ion (uA/fin) | Ibias (uA/fin) | gm/Id (1/V) | ro (kOhm) | gm·ro |
|---|---|---|---|---|---|---|---|---|
| tt | nmos_lvt | 21n | 197 | 42.8 | 14.71 | 6.7 | 179 | 17.5 |
| tt | nmos_lvt | 42n | 214 | 34.4 | 10.70 | 7.6 | 260 | 21.1 |
| tt | pmos_lvt | 21n | 196 | 38.0 | 10.75 | 7.2 | 130 | 10.1 |
| tt | pmos_lvt | 42n | 215 | 25.8 | 6.71 | 7.9 | 284 | 15.1 |
| ss | nmos_lvt | 21n | 171 | 29.4 | 11.42 | 6.1 | 220 | 15.4 |
| ss | nmos_lvt | 42n | 193 | 23.0 | 8.13 | 6.9 | 314 | 17.7 |
| ss | pmos_lvt | 21n | 148 | 24.2 | 8.63 | 5.7 | 143 | 7.1 |
| ss | pmos_lvt | 42n | 172 | 15.7 | 5.35 | 6.2 | 291 | 9.7 |
| ff | nmos_lvt | 21n | 198 | 60.5 | 19.11 | 6.7 | 133 | 17.1 |
| ff | nmos_lvt | 42n | 214 | 49.2 | 14.25 | 7.7 | 194 | 21.2 |
| ff | pmos_lvt | 21n | 208 | 56.6 | 13.72 | 7.8 | 103 | 11.0 |
| ff | pmos_lvt | 42n | 225 | 40.3 | 8.71 | 8.7 | 235 | 17.9 |
