* DLL LOOP CAPACITOR
.subckt dcap vctrl vss

* 1.5 pF with the pump's measured charge gain (67 to 82 uA) and the line's Kd at lock (1.35 to
* 2.89 ns/V) puts the sampled model at 39 to 83 MHz over tt, ss and ff at 2.5 and 4.0 GHz, with
* a correction of at most 0.17 of the error a cycle.
C1 vctrl vss {1.5p*cscale}

* WIRE LOADS
Cw1 vctrl vss {cwire}
.ends dcap
