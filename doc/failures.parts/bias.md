# Bias failures

- The bias testbench aborted at the re-enable edge with a time step of 1e-22 s, reported on the kit inverter that drives bias_en. It happened with trap and with gear whenever the step cap was 100 ps, and the whole run goes through at 50 ps or below. With a 0.05 ps cap the same edge starts the core smoothly within 1 ns, so we read it as a step-control failure rather than a circuit fault. The testbench now caps the step at 20 ps.
- With trap the zero-volt ammeters rang by several microamps once the block was off. The off currents then read -22 nA on icp and -1.7 uA of supply, while an operating point of the same state gave 0.18 nA and 2.4 nA. The testbench now runs gear, which gives the operating-point values.
- With the core and mirror devices at 42n, ireg leaked 9.5 nA into the regulator diode at ss (105 C) with bias_en low, from the 8-fin PMOS mirror at zero Vsg. Moving the core and both output mirrors to 84n brought it to 4.9 nA and also matched icp to ireg within 2%. R1 was raised from 6.5 kOhm to 7.3 kOhm to keep 10 uA at tt.
- The first window-average routine interpolated across a repeated time point, so a step gave 1.5 where the mean is 1.0. It now uses the stored samples inside the window. A unit test with a vertical step covers it.
