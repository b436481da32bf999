# Power-on run

`benches/poweron.py` with its deck `benches/poweron.sp` starts bias, regulator, ring, buffers, divider, pump and filter on transistors from 0 V and drives the control pins through kit inverters with the controller's timing. bias_en rises at 4 ns, reg_en and preset (vmid tap) 25 reference cycles later, and ring_rst falls 256 cycles after that, with band 8, N = 16, trim code 16 and the pump off. The PFD is left out, because the pump's currents go to the dump node while pump_en is low. The first count is taken as the controller takes it: FB rising edges from the falling REF edge 14.5 cycles after the ring release to the one 32 cycles later, after the search's first cycle and its 16-cycle wait. It is compared with the counts the same band gives with VCTRL held at the tap.

The run is a make target (`make poweron CORNER=ss`), outside CI, because it takes about 940 CPU s, which CI's budget cannot carry beside the loop, flow and fault runs. Its result is recorded here with the commit it ran on, at ss, where bias, regulator and preset come up slowest. It checks that the first count is no edge off the held counts and that VCTRL stays within 5 mV of the tap.

One run at ss on the schematic, without mismatch (`make poweron CORNER=ss`, tree of 43b8d39, with the bias, pump, filter and ring of that commit):

| Figure | ss |
|---|---|
| First count, count with VCTRL held at the tap | 12, 12.24 |
| VCTRL against the tap, worst over the window | -0.20 mV |
| VCTRL against the tap at the window start and at the ring release | -0.20, -0.22 mV |
| C1 against the tap at the window start | -8.4 mV |
| Ring in the window, held at the tap | 1.5269, 1.5297 GHz |
| Time points, CPU | 93163, 941 s |

Both checks are met. The earlier run on the netlists of fbd005d (first count 13 against 12.89, VCTRL -0.18 mV, 851 CPU s) also met both. In an earlier run with a discarded 32-cycle window (1664 CPU s, netlists of f4cf878) the ring was within 0.03% of its later frequency 4 cycles after its release, and a count started 2, 4, 8, 16 or 32 cycles after the release gave the same 13 edges. That record set the search's 16-cycle wait. tt and ff were not run.
