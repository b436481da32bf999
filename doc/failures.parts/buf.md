# Buffer design failures

- The first restorer (input NMOS, starving PMOS and cross PMOS all 16 fins, first inverter 8/12 fins) did not flip at ff, 0 C, VDD 0.735 V with VREG = 0.35 V once the bench phases had ring-like 50 ps edges. The restorer node only fell to 0.48 V in a half period, so ck_div stopped. With 15 ps phase edges it had passed, which hid the problem. The cause is contention: the input NMOS gives 7.4 uA/fin at 0.35 V while the starving PMOS still conducts with 0.385 V of gate drive. We went to 24 input fins, 8 starving fins and an 8/8 first inverter, which flips in 90 ps at that point (buf_dr5, ff).
- Lengthening the starving PMOS to 42 nm at 16 fins, to keep 16 fins for matching, made the flip slower (146 ps at the ff point) because of the added gate and drain load, so the starving PMOS stays at 8 fins and 21 nm.
- The bench's operating point failed with singular-matrix warnings whenever all phases started low, and also with the restorers started in the running state. Newton needed gmin and source stepping to settle the latches, and spicerun treats the warning as fatal. The bench now starts the transient with uic from initial conditions that match the phases at time zero.
- The flip needs about 0.33 V of VREG at ff with 50 ps phase edges. At VREG = 0.30 V ck_div stops (buf_dr5 drivers at ff, scratch run), so the margin below the window edge is about 30 mV.
