# Power-on run

`make poweron CORNER=ss` (`benches/poweron.py` with its deck `benches/poweron.sp`) starts bias, regulator, ring, buffers, divider, pump and filter on transistors from 0 V and drives the control pins through kit inverters with the controller's timing. bias_en rises at 4 ns, reg_en and preset (vmid tap) 25 reference cycles later, and ring_rst falls 256 cycles after that, with band 8, N = 16, trim code 16 and the pump off. The PFD is left out, because the pump's currents go to the dump node while pump_en is low. The first count is taken as the controller takes it, FB rising edges from the falling REF edge 30.5 cycles after the ring release to the one 32 cycles later, and it is compared with the count of the same band with VCTRL held at the tap.

One run at ss on the schematic, without mismatch, on the netlists of commit f4cf878:

| Figure | ss |
|---|---|
| First count, count with VCTRL held at the tap | 13, 12.89 |
| VCTRL against the tap, worst over the window | -0.17 mV |
| VCTRL against the tap at the window start and at the ring release | -0.16, -0.20 mV |
| C1 against the tap at the window start | -12.8 mV |
| Ring in the window, held at the tap | 1.6082, 1.6111 GHz |
| CPU | 1664 s |

VCTRL came within 5 mV of the tap 59.5 ns after the preset started and within 1 mV after 490 ns. Band 8 at ss moves its count by one edge for 14.5 mV of VCTRL (8.64 GHz/V), so the first count has about 14 mV to spare. tt and ff were not run. The run is not in CI, because its CPU would take CI past 9000 s.
