# Divider failures

- The first bench run at tt stopped in the operating point with "gmin stepping failed" and only source stepping converged. The TSPC nodes are dynamic and have no well-defined DC solution. The bench now starts the transient with `uic` from a set counter state, which also gives the power-up test its starting state. The closed-loop deck will meet the same operating point and should start with `uic` or with initial conditions on the divider.
- A four-flop counter built only from the inverting 9-transistor TSPC flops has no working feedback gate. A CMOS gate is negative-unate in its inputs, and with four inverting flops in the loop the Johnson feedback needs a positive term, so no gate of the flop outputs gives a self-starting count of 5 to 8. Two static inverters (on q1 and on q3b) were added, which supply the literals the gate needs.
- A Vaucher chain of 2/3 cells was dropped before any netlist was written. Dividing by 8 needs three cells, and each cell costs about 25 transistors, so the divider would have been about 90 devices against a target of 50. The shift counter with one gated flop reaches 5 to 8 with 65 devices.
- At ff the first bench run aborted near 1 ns with "Timestep too small" (blamed on nsel0, then on the ck driver) while the flops switched together. With a 4 ps step ceiling (50 steps of a 5 GHz cycle) the trapezoidal step collapsed, and with 2 ps it ran. The bench now caps the step at a hundredth of the ck period. The select inputs are also driven by kit inverters now, in place of 1 kOhm resistors.
- At ff the same runs then wrote repeated time stamps at the source breakpoints, because ngspice prints sub-attosecond steps with ten digits, and the edge finder refused them as time running backwards. It now keeps the last sample of each repeated time and still refuses time that decreases.
