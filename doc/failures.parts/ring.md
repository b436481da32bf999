# Ring, regulator and vco bench failures

## Regulator mirror too weak at ss

With an 84n PMOS mirror of 32 fins the OTA mirror diode sat at 0.23 V at ss and 105 C with VCTRL at 0.55 V. The vreg-side input device fell into triode and VREG rose 75 mV above VCTRL. The cause was the mirror's Vsg at 90 uA in a slow, hot PMOS. We moved the mirror to 42n and 96 fins, which puts the diode near the pass gate voltage and brings the error under 6 mV at ss.

## Regulator systematic offset from gain

The first cut (tail 200 uA, 42n pair and mirror) tracked VCTRL within 15 mV at tt and had 31 dB of DC PSRR. The OTA gain was too low for the pass device's load gain. The pair was made 84n long and 64 fins wide, which gave 52 dB at tt and 42 dB at ss with a resistive load.

## Transient steps above 3 ps fail in the vco deck

With the buffer on the ring, any maximum step of 4 ps or more ended in "timestep too small" a few hundred picoseconds into the run, and the step collapsed to 1e-23 s. The node named in the message was an arbitrary control input. A node value went to NaN after a large step across a ring edge, and every retry failed from there. The same ring without the buffer ran at 10 ps steps. The bench now caps the step at 2.5 ps.

The ff start-up run still failed this way at 2.5 ps, 0.4 ns after rst fell. It passed with the buffer removed, with 1 fF on the eight restorer midpoints (s0 to s7) of the buffer, and with a 1.25 ps cap. Those midpoints carry only {cwire}, so we take them as the source. The bench repeats a collapsed run with half the step cap, at most twice.

## Regulator tail in triode at VCTRL 0.35 V

With 64 input fins the tail node sat at 52 mV at VCTRL 0.35 V (tt), the tail carried 109 uA of its 200 uA, and VREG took more than 2.5 ns to settle after the ring started. The 80-fin enable switch in the tail also took part of the headroom. We doubled the pair to 128 fins and widened the switch to 320 fins, which raised the tail to 70 mV and its current to 140 uA, and VREG then settled within about 2 ns.

## Operating point with rst held

With rst high the operating point has p0 forced against its own inverter, and at VCTRL 0.45 V and above it failed (gmin and source stepping both, NaN on every node). The bench now starts each run from initial conditions on the eight phases and VREG, with rst low. The rst path is checked by a separate start-up run with VREG ramped from zero.

## VREG not settled in short vco runs

At ss the fast bands at VCTRL 0.35 V read VREG up to 16 mV above VCTRL, and band 15 read 3.63 GHz where a settled run gives 3.45 GHz. The operating point is solved with the ring frozen, which draws far more current than the running ring, so the pass gate started too low and VREG overshot for about 2 ns. The bench now starts the pass gate from the value that the previous band settled to, and the same points then read VREG within 3 mV of VCTRL.
