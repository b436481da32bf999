# Power-on run

`benches/poweron.py` with its deck `benches/poweron.sp` starts bias, regulator, ring, buffers, divider, pump and filter on transistors from 0 V and drives the control pins through kit inverters with the controller's timing. bias_en rises at 4 ns, reg_en and preset (vmid tap) 25 reference cycles later, and ring_rst falls 256 cycles after that, with band 8, N = 16, trim code 16 and the pump off. The PFD is left out, because the pump's currents go to the dump node while pump_en is low. The first count is taken as the controller takes it: FB rising edges from the falling REF edge 14.5 cycles after the ring release to the one 32 cycles later, after the search's first cycle and its 16-cycle wait. It is compared with the counts the same band gives with VCTRL held at the tap.

The run served as the project bench `poweron` in the release run of ef93f61, with the rows power_on_count (no edge off the held counts) and power_on_vctrl (VCTRL within 5 mV of the tap) at ss, where bias, regulator and preset come up slowest. Both were met, with the figures below, and the run took 943 CPU s there. The flow and its fault added about 1300 CPU s to CI at the same time, so CI cannot carry this run as well, and its bench and rows were taken out of the configuration again (the power_on item of the pending list). `make poweron CORNER=ss` runs it by hand.

One run at ss on the schematic, without mismatch (`benches/poweron.py --corner ss`, tree of fbd005d with the deck's grid as committed):

| Figure | ss |
|---|---|
| First count, count with VCTRL held at the tap | 13, 12.89 |
| VCTRL against the tap, worst over the window | -0.18 mV |
| VCTRL against the tap at the window start and at the ring release | -0.18, -0.20 mV |
| C1 against the tap at the window start | -15.7 mV |
| Ring in the window, held at the tap | 1.6081, 1.6111 GHz |
| Time points, CPU | 96243, 851 s |

Band 8 at ss moves its count by one edge for 14.5 mV of VCTRL (8.64 GHz/V), so the first count has about 14 mV to spare. In the earlier run with a discarded 32-cycle window (1664 CPU s, netlists of f4cf878) the ring was within 0.03% of its later frequency 4 cycles after its release, and a count started 2, 4, 8, 16 or 32 cycles after the release gave the same 13 edges. That record set the search's 16-cycle wait. tt and ff were not run.
