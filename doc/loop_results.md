# Whole transistor loop

`make loop CORNER=C` runs the whole PLL on transistors at N = 16 from a 40 ps phase step (REF placed 40 ps ahead of FB at the PFD pins), after the bench has found the band, the start VCTRL and the trim code on transistors at the corner. It is not part of CI, because it takes about an hour of CPU a corner. The runs below were made once at each corner, at commit 0d0ea60, from the schematic with the diffusion estimate in and no mismatch seed. They ran three at a time on an 8-core machine while other runs shared it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, trim code | 13, 14 | 14, 13 | 10, 13 |
| Start VCTRL, FB frequency error at the start | 0.4446 V, +0.014% | 0.4567 V, -0.004% | 0.4505 V, +0.008% |
| Pump gain near balance (charge curve) | 38.5 uA | 41.6 uA | 44.5 uA |
| Locked | yes | yes | yes |
| Static phase error, last 40 of 56 cycles | 1.38 ps, FB leading | 3.78 ps, FB leading | 2.55 ps, FB leading |
| Drift over the last 40 cycles | 0.009 ps a cycle | 0.030 ps a cycle | 0.046 ps a cycle |
| VCTRL in lock | 0.4446 V | 0.4566 V | 0.4505 V |
| Power | 3.31 mW | 2.88 mW | 4.55 mW |
| Half time, sampled model and transistors | 3.17, 3.24 cycles | 3.38, 3.50 cycles | 2.91, 2.94 cycles |
| Model against transistors | 5.2% | 5.7% | 3.3% |
| CPU | 3640 s | 3511 s | 4028 s |

The static phase error here is read in cycles 17 to 56 after the step, while the step's tail still settles through the filter zero (R·C1 is 55 cycles at tt), so it is not the specification's figure. That comes from CI's ten-cycle run started from the settled state, with a mismatch seed. The model figure compares the whole run with the sampled model, which takes the charge curve, the PFD delay and the regulator pole that the run measured at the corner.

The same circuits ran once before at commit a2db6ed, whose bench compared the whole run with the continuous model (the pump's DC current spread over a half-cycle delay). All other figures were the same to the digits shown, except the model figure. It read 48.1%, 45.3% and 50.4% at tt, ss and ff, because the transistor loop settles in 3.2 to 3.5 cycles against 4.4 to 5.1 in that model. That gap is what moved the model to the sampled form.
