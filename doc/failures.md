# Design failures

Each note gives what failed, the cause and the fix. Figures come from schematic runs at the corner named.

## Loop integration

- **Kvco twice the plan.** The vco bench measured 16.5 to 24 GHz/V at vmid (schematic, vco runs at tt, ss and ff), against the 10 GHz/V that the plan sized the filter for. With Icp = 25 uA the model put the loop at 28 MHz at tt and ff, over the 25 MHz limit. We halved the pump to 12.5 uA by doubling its bias diode to 200 fins, which keeps the 250-fin sources and gives 9 to 12 MHz in the model at every corner. R, C1 and C2 are unchanged.
- **Step collapse in long runs.** Long transients of blocks together stopped with "timestep too small" and a time step near 1e-23 s, each time naming an unrelated node (the first node of the deck, since the solution had gone to NaN). Three causes were found. A bistable latch started from its metastable operating point regenerates faster than the step can follow, so the pump benches now start the decision latch in a set state. A deck that starts every node at 0 V while the supply is already at VDD gives the same kind of violent first steps, so the loop deck now ramps VDD from 0 V over 1 ns with every control bit rising with it, and the ring held by rst until 4 ns. With those two fixed, the whole loop at ff still collapsed at 22 ns on a divider edge with a 2.5 ps step cap (a TSPC node at -95 mV carrying only its wire load), and ran with 1.25 ps, which the loop deck now uses. Backward Euler and gear also avoided the collapse but took 1.5 to 2.5 times the CPU time.
- **Stack nodes in the buffer.** The restorer stack nodes s0 to s7 carried only the 0.15 fF wire load, and a 3 ps step put NaN into the device state there. The kit models carry no junction capacitance, so each such node now carries an estimate of its shared diffusion, 1 fF for 24 fins.
- **Band capacitor terminals start far from their level.** The switch terminals of the band capacitors are held at VREG through 200 kOhm, with time constants of 4 to 35 ns. Started from 0 V they dragged the free-running frequency by 0.35% over the first 50 ns (tt, band 12). The loop deck now starts them at VCTRL, which is their DC level.
- **Pump benches on an ideal bias.** The first pump and trim benches drew the 10 uA from an ideal sink. They now use the bias block, which gives 12 uA at ff, so the measured Icp follows the corner.
- **CPU time of the transistor loop (DR-10).** A 10 ns run of the whole deck took 66 s of CPU at tt with a 2.5 ps step cap (5022 time points, 3.5 Newton iterations a point, 4.5 ms of device evaluation an iteration, about 330 BSIM-CMG devices). The same 10 ns at ff took 93 s and collapsed at 9.3 ns. At the 1.25 ps cap that the loop needs, 24 ns at ff took 244 s with other runs sharing the machine. The first whole loop runs took 57 to 60 minutes of CPU each (ss and tt, 64 settling cycles, four runs sharing the machine), so the full run takes far more than 20 minutes a corner and the two-run form of the specification is needed in CI; it is not built yet.
- **Start frequency off by 0.5 to 1.4%.** The first loop runs at tt and ss started 0.54% and 1.38% away from 4.0 GHz, and after 64 cycles the phase error was still settling through the filter zero (R·C1 is 221 ns at tt), so neither locked. The vco bench's short run starts the ring from a snapshot with the regulator off its level, and 1.5 ns of settling left the frequency 0.5% high at ss. The loop bench now settles each start point for 10 ns from the pass gate of the previous point, and then trims the filter's start voltage on the whole deck with the pump off, because the deck's own power-up moves the filter charge by a few tenths of a mV.
- **CI read the verdict as a failure.** The CI run of the first landing ended with `SIGNOFF OPEN julep (not signed off): ...` and exit 1, because `.ci/run` compared the whole last line with `SIGNOFF OPEN`. The verdict line goes on after its first two words; `.ci/run` now matches the first two words and also checks signoff's exit status.
- **Static phase error from the pump's steering switches.** The CI loop runs read 11.0 ps at tt and 11.4 ps at ff with FB leading. A pump balance run (`benches/aids/pump_offset.py`: bias, regulator, PFD and pump with VCTRL held at the lock voltage, REF and FB through kit inverters) put the PFD and pump alone at -6.4 ps at tt and -5.9 ps at ss with 16-fin steering switches, with leakage on VCTRL under 0.2 nA, and the UP and DN steering crossings within 0.5 ps of each other. The offset is a charge a cycle that scales with Icp (about -5.6 ps with the pump doubled), not a fixed injected charge. It moved with the switch size: -7.3 ps with 4 fins, +4.5 ps with 32 and over +10 ps with 64 (tt). A likely cause, not traced further, is that the NMOS DN switch, with its source near VCTRL, conducts only near the top of its short pulse, so the switch width trades that overdrive against the load on the PFD drivers. 24 fins gave +0.6 ps at tt, -2.1 ps at ss and +3.2 ps at ff, and the main, enable and replica switches are now 24 fins. With them, and with the start fixes below, CI's loop runs of commit 76e2610 read 0.70 ps (FB lagging), 4.52 ps (FB leading) and 1.62 ps (FB lagging) at tt, ss and ff.
- **The loop's phase step was 25 ps, not 40.** The loop bench placed the REF source edges 40 ps ahead of FB, but the REF pin crosses VDD/2 15 ps after its source edge starts (the 20 ps source edge and the kit inverter), so the step at the PFD was 25 ps at tt (first paired edge of the tt run with 24-fin switches). The bench now measures that path delay on a short deck of the kit inverter into the PFD at the corner (15.0, 15.7 and 14.3 ps at tt, ss and ff) and places the REF pin itself 40 ps ahead.
- **VCTRL still creeping when the loop closes.** With every node at 0 V, the supply ramp took charge from C2 into the nodes around VCTRL: VCTRL fell 37 mV within 1 ns at ss, and R refilled C2 from C1 with a time constant of about 6 ns, so VCTRL was still 1.8 mV short at 20 ns at ss (0.5 mV at tt), and C1 ended 0.1 to 0.3 mV low. The first preview's frequency error (+0.30% at tt) came from that, and at ss the loop closed on a VCO still speeding up. Three changes: the pump's nodes that sit at VCTRL in operation (replica, dump node, steering midpoints) start there, which cut the drop to 5.6 mV at tt and 17 mV at ss; the first preview measures the charge the rest took (what R carried plus what C2 still lacks) and later runs start C2 that much higher; and the previews settle for 30 ns instead of 20. A first version also raised the boost again in the run that trimmed the frequency, and overshot to -0.037% at tt and -0.076% at ss, where the ss loop then undershot to -23 ps and read 20 ps; the boost is now set by the first preview alone. With these, the second preview read +0.018% at tt and -0.0015% at ss (start runs of the final bench).
- **Band switch terminals drifting for 100 ns at ss.** With VCTRL held, a 150 ns pump-off run of the whole deck at ss (band 13) showed the FB frequency drifting from -0.08% at 41 ns to +0.27% at 150 ns, still moving. The terminals of the off band switches, meant to sit at VREG (0.472 V) through 200 kOhm, sat at 0.655 V and above and were still settling (bit 3 from 0.78 V to 0.67 V), so the ring's load changed for hundreds of ns. A rerun of the CI commit's ss loop gave the same 40.9 ps: its phase error fell from 42 ps to -1 ps by cycle 8 and then rose to 47 ps by cycle 36 while the loop tracked the drift and the VCTRL creep. The resistors are now 20 kOhm, which settles the terminals within about 5 ns and holds them against the ring's swing 10 times more firmly, and the loop deck starts the terminals at VREG/2, where they sit before the ring nodes rise.

## Ring, regulator and vco bench


### Regulator mirror too weak at ss

With an 84n PMOS mirror of 32 fins the OTA mirror diode sat at 0.23 V at ss and 105 C with VCTRL at 0.55 V. The vreg-side input device fell into triode and VREG rose 75 mV above VCTRL. The cause was the mirror's Vsg at 90 uA in a slow, hot PMOS. We moved the mirror to 42n and 96 fins, which puts the diode near the pass gate voltage and brings the error under 6 mV at ss.

### Regulator systematic offset from gain

The first cut (tail 200 uA, 42n pair and mirror) tracked VCTRL within 15 mV at tt and had 31 dB of DC PSRR. The OTA gain was too low for the pass device's load gain. The pair was made 84n long and 64 fins wide, which gave 52 dB at tt and 42 dB at ss with a resistive load.

### Transient steps above 3 ps fail in the vco deck

With the buffer on the ring, any maximum step of 4 ps or more ended in "timestep too small" a few hundred picoseconds into the run, and the step collapsed to 1e-23 s. The node named in the message was an arbitrary control input. A node value went to NaN after a large step across a ring edge, and every retry failed from there. The same ring without the buffer ran at 10 ps steps. The bench now caps the step at 2.5 ps.

The ff start-up run still failed this way at 2.5 ps, 0.4 ns after rst fell. It passed with the buffer removed, with 1 fF on the eight restorer midpoints (s0 to s7) of the buffer, and with a 1.25 ps cap. Those midpoints carry only {cwire}, so we take them as the source. The bench repeats a collapsed run with half the step cap, at most twice.

### Regulator tail in triode at VCTRL 0.35 V

With 64 input fins the tail node sat at 52 mV at VCTRL 0.35 V (tt), the tail carried 109 uA of its 200 uA, and VREG took more than 2.5 ns to settle after the ring started. The 80-fin enable switch in the tail also took part of the headroom. We doubled the pair to 128 fins and widened the switch to 320 fins, which raised the tail to 70 mV and its current to 140 uA, and VREG then settled within about 2 ns.

### Operating point with rst held

With rst high the operating point has p0 forced against its own inverter, and at VCTRL 0.45 V and above it failed (gmin and source stepping both, NaN on every node). The bench now starts each run from initial conditions on the eight phases and VREG, with rst low. The rst path is checked by a separate start-up run with VREG ramped from zero.

### VREG not settled in short vco runs

At ss the fast bands at VCTRL 0.35 V read VREG up to 16 mV above VCTRL, and band 15 read 3.63 GHz where a settled run gives 3.45 GHz. The operating point is solved with the ring frozen, which draws far more current than the running ring, so the pass gate started too low and VREG overshot for about 2 ns. The bench now starts the pass gate from the value that the previous band settled to, and the same points then read VREG within 3 mV of VCTRL.

## Buffers


- The first restorer (input NMOS, starving PMOS and cross PMOS all 16 fins, first inverter 8/12 fins) did not flip at ff, 0 C, VDD 0.735 V with VREG = 0.35 V once the bench phases had ring-like 50 ps edges. The restorer node only fell to 0.48 V in a half period, so ck_div stopped. With 15 ps phase edges it had passed, which hid the problem. The cause is contention: the input NMOS gives 7.4 uA/fin at 0.35 V while the starving PMOS still conducts with 0.385 V of gate drive. We went to 24 input fins, 8 starving fins and an 8/8 first inverter, which flips in 90 ps at that point (buf_dr5, ff).
- Lengthening the starving PMOS to 42 nm at 16 fins, to keep 16 fins for matching, made the flip slower (146 ps at the ff point) because of the added gate and drain load, so the starving PMOS stays at 8 fins and 21 nm.
- The bench's operating point failed with singular-matrix warnings whenever all phases started low, and also with the restorers started in the running state. Newton needed gmin and source stepping to settle the latches, and spicerun treats the warning as fatal. The bench now starts the transient with uic from initial conditions that match the phases at time zero.
- The flip needs about 0.33 V of VREG at ff with 50 ps phase edges. At VREG = 0.30 V ck_div stops (buf_dr5 drivers at ff, scratch run), so the margin below the window edge is about 30 mV.

## Divider


- The first bench run at tt stopped in the operating point with "gmin stepping failed" and only source stepping converged. The TSPC nodes are dynamic and have no well-defined DC solution. The bench now starts the transient with `uic` from a set counter state, which also gives the power-up test its starting state. The closed-loop deck will meet the same operating point and should start with `uic` or with initial conditions on the divider.
- A four-flop counter built only from the inverting 9-transistor TSPC flops has no working feedback gate. A CMOS gate is negative-unate in its inputs, and with four inverting flops in the loop the Johnson feedback needs a positive term, so no gate of the flop outputs gives a self-starting count of 5 to 8. Two static inverters (on q1 and on q3b) were added, which supply the literals the gate needs.
- A Vaucher chain of 2/3 cells was dropped before any netlist was written. Dividing by 8 needs three cells, and each cell costs about 25 transistors, so the divider would have been about 90 devices against a target of 50. The shift counter with one gated flop reaches 5 to 8 with 65 devices.
- At ff the first bench run aborted near 1 ns with "Timestep too small" (blamed on nsel0, then on the ck driver) while the flops switched together. With a 4 ps step ceiling (50 steps of a 5 GHz cycle) the trapezoidal step collapsed, and with 2 ps it ran. The bench now caps the step at a hundredth of the ck period. The select inputs are also driven by kit inverters now, in place of 1 kOhm resistors.
- At ff the same runs then wrote repeated time stamps at the source breakpoints, because ngspice prints sub-attosecond steps with ten digits, and the edge finder refused them as time running backwards. It now keeps the last sample of each repeated time and still refuses time that decreases.

## Phase-frequency detector


- The first cut reset the latches from a NAND of the loaded up and dn outputs, followed by an inverter. The reset loop then held five stages, one of them the 1.5 fF output, and the overlap was 36 ps at tt, far above the 20 to 25 ps wanted at ss. The reset is now taken from the light internal nodes ua and da, and rstb acts on the output latch directly, so the loop is three stages.
- With upb made by an inverter after up, the two outputs crossed at 79% of VDD on the rising edge and 21% on the falling edge, because upb trailed up by a whole stage. Both outputs are now two stages from the latch node, up through a transmission gate and an inverter, upb through two inverters.
- A NOR of upn and dnn as the reset gate shortened the loop but made the lagging pulse 5 to 7 ps shorter than the pulses at zero offset. The two series PMOS of the NOR turn on slowly when both inputs fall together, so the reset came later at zero offset than at any other, and the gain between -10 and +10 ps rose to 1.8. The NOR was replaced by a NAND of ua and da, whose series NMOS show the effect far less.
- The first sizing of the internal inverter ua (one fin) left it driving the upb driver, the reset NAND and the latch feedback, and it took 17 ps to rise at tt. It now has three NMOS and four PMOS fins.
- The gain near zero offset is still above one (about 1.4 between -10 and +10 ps at tt, 1.0 from +10 to +50 ps). The leading output falls 1 to 3 ps later than the lagging one, because its internal nodes have settled further toward the rails when the reset arrives. A wider transmission gate moved the inner gain only from 1.39 to 1.29 and lengthened the overlap by 2.4 ps, so it was not kept.
- With one-fin to three-fin output drivers and a 16.5 ps overlap at tt, the lagging and zero-offset pulses peaked at only 0.51 to 0.57 V at tt. The widths at mid-rail looked fine, but the pump switches would not have turned fully on. The drivers were widened to four and six fins and the reset NAND slowed back to three-fin NMOS, which gives full swing (95% of VDD) at tt with a 22 ps overlap. The bench now prints the lowest pulse peak.
- Full swing and the overlap limit at ss still conflict. At ss the overlap is 28.7 ps (above 25 ps) while the lowest peak is only 91% of VDD. A stronger driver set (five and seven fins with four-fin reset NMOS) missed full swing at ss as well.

## Charge pump


### DN current 17% high at mid code

The first cut gave Idn = 29.5 uA at code 16 against Iup = 25.1 uA (tt, 0.45 V, operating point). The DAC branches and the DN sinks sit at a larger drain voltage than the diodes they mirror, so every copy came out high. We widened the NMOS diode from 124 to 145 fins, which put code 16 at 25.1 uA and left the span at 75% to 123% of nominal.

### Dump node pulled off VCTRL by the replica

In the first cut the replica sat on vrep and was precharged through a switch to the dump node. Its mismatch current (up to 12 uA with the main pump at an untrimmed code) flowed through the buffer, whose closed-loop output resistance is about 1/gm, and the dump node sat 30 to 40 mV from VCTRL. That is close to one LSB on vrep. The replica is now steered to the dump node while cal_rst is high and vrep is precharged to VCTRL itself by an idle switch. The buffer tail was also raised to 40 uA.

### Step stalls at the comparator decision

The trim transient stopped with "Timestep too small" at the cal_clk edge, reported on node icp, with method trap and the default tolerances. Raising the tail of the bias diode node did not help. `.option chgtol=1e-16` clears it, because the comparator and latch nodes carry only cwire. The benches set it, and the loop deck will need it too.

### Search lands one LSB low

The MSB-first search keeps the last code at which DN is too weak, so the main pump was left with a residual between 0 and +1 LSB (1.5% at code 15, tt, 0.45 V). The replica sink is now 248 fins against 250 in the main sink, half an LSB weaker, so the search stops at the code nearest the balance.

### Preset cannot settle the filter in 256 ns

With preset high the buffer holds VCTRL, but C1 charges through R with RC = 221 ns at tt and 318 ns at ss, so C1 needs about 1 us to come within 5 mV of vtap whatever drives VCTRL. The five-transistor buffer also has a closed-loop output resistance of about 500 ohms at the preset current, so VCTRL itself stays about 30 mV below a 0.55 V tap at 300 ns (tt). Sensing VCTRL after the preset switch, in place of the dump node, removed the switch drop from the error. A two-stage preset driver is still needed to hold VCTRL within 5 mV, and the release of preset must wait for C1.

### Comparator reads near-balance codes low

Near the balance the comparator returned low with vrep 4 to 6 mV above VCTRL at the strobe (tt and ff, 0.45 V). The input device kicks vrep (about 50 fF) much harder than VCTRL (86 pF), so the comparator carries a systematic offset of a few mV against vrep, about a third of an LSB. At tt and 0.45 V the search stopped at code 15 (residual 1.48%) where code 16 gives -0.04%. This is not fixed yet. A larger vrep swing per LSB or a matched kickback load on the VCTRL input would reduce it.

The same near-balance decisions also stalled the step ("Timestep too small") with a 20 ps maximum step. The trim deck now uses a 5 ps maximum step.

### UP current falls at the top of the window at ss

At ss and 0.55 V, Iup is 22.1 uA, 11.5% below nominal, because the UP source has only about 0.1 V across it. The DN span still covers it (code 0 gives 19.1 uA), so the trim absorbs it, but the pump gain drops there. This is not fixed.

## Bias


- The bias testbench aborted at the re-enable edge with a time step of 1e-22 s, reported on the kit inverter that drives bias_en. It happened with trap and with gear whenever the step cap was 100 ps, and the whole run goes through at 50 ps or below. With a 0.05 ps cap the same edge starts the core smoothly within 1 ns, so we read it as a step-control failure rather than a circuit fault. The testbench now caps the step at 20 ps.
- With trap the zero-volt ammeters rang by several microamps once the block was off. The off currents then read -22 nA on icp and -1.7 uA of supply, while an operating point of the same state gave 0.18 nA and 2.4 nA. The testbench now runs gear, which gives the operating-point values.
- With the core and mirror devices at 42n, ireg leaked 9.5 nA into the regulator diode at ss (105 C) with bias_en low, from the 8-fin PMOS mirror at zero Vsg. Moving the core and both output mirrors to 84n brought it to 4.9 nA and also matched icp to ireg within 2%. R1 was raised from 6.5 kOhm to 7.3 kOhm to keep 10 uA at tt.
- The first window-average routine interpolated across a repeated time point, so a step gave 1.5 where the mean is 1.0. It now uses the stored samples inside the window. A unit test with a vertical step covers it.

## Loop model and phase measurement


- The second-order check of `bandwidth_hz` missed the closed-form −3 dB frequency by 0.2%. The code searched for exactly −3.000 dB while the formula is the half-power point (−3.010 dB), which at this slope moves the answer by 0.2%. The search now uses 10·log10(0.5).
- scipy's `pade` warned of an ill-conditioned matrix and failed when given the Taylor series of e^(−sTd) with Td in seconds, because the coefficients span 70 decades. The test now writes the fourth-order Padé coefficients in closed form.
- With the delay line of the time-domain model removed, every model test still passed, so a loop without its sampling delay would have gone unnoticed. We added a comparison of the phase-step response against 1/(1+G) with a Padé delay at 0, 2 and 6 ns, and a check that VCTRL stays put until the delay has passed.
- Doubling the 0.5 ps per cycle drift limit of `lock_figures` passed every test, because the drifting cases used 1 ps per cycle. The drift cases now include ±0.6 ps per cycle, which must read as not locked.
- Pairing each REF edge with its nearest FB edge hides an extra FB edge (a glitch at mid-cycle pairs with nothing). `lock_figures` therefore also counts the FB edges inside the window, and any count other than one per reference cycle reads as not locked.

## Start-up bench

### Band 0 still drifting at the end of the run

The first tt run reported start_ns_b0 = 7.37 while the ring gave its first full edge 81 ps after rst fell. The ck_div period grew from 510 ps to 650 ps over the 14 ns after release and was still growing by 0.3% a ns at 20 ns. The switch terminals of the band capacitors start at 0 V and charge to VREG through 200 kOhm, so each switched capacitor engages over tens of ns (200 kOhm times 176 fF is 35 ns at tt, 51 ns at ss). The start criterion compares each period with the last ones of the record, so in band 0 it measures this drift and not the ring's own start. We kept the criterion and the cold start as they are, because the drift is real, and the bench now prints the end frequency and the drift beside each start time. The controller enables the regulator for 64 reference cycles before the band search, which covers several of these time constants.

### fb counted with rising edges only

At ss, band 0 runs near 1.1 GHz at the end of the run, so fb has a period near 15 ns and gave one rising edge in the 14 ns after release. The first bench version asked for two rising fb edges and reported a failure although fb had toggled. The check now asks for one rising and one falling fb edge after release.

### Free-running case judged by the start criterion

The first version reported starts_without_rst_b0 = 0 at tt, but the waveform shows the ring running from 4.4 ns with rst held low. The drifting band 0 period never met the start criterion. The case without rst is now judged by ck_div still toggling at the end of the run (8 rising edges after 6 ns, the last within 2 ns of the end).

### fb toggles while ck_div is static

During power-up the divider output toggles with no clock. At tt in band 0 fb rose every 0.43 ns from 1.0 ns to 5.7 ns while ck_div sat at 0.70 V, and at ss fb rose four times between 1.1 ns and 2.6 ns while the divide-by-2 output ck2 rose only once. We did not trace the cause inside the divider. The bench counts fb edges only after rst falls, and the controller must not count fb before the ring runs.

## Repairs after the first loop's review

Figures here are from schematic runs of the block benches at the corner named, with the diffusion estimate of `ip/junction.inc` (0.035 fF a fin) in. The runs shared the machine with others, so CPU seconds are on the high side.

### Ring, buffers and divider

- **Top band lost to the diffusion estimate (DR-12).** With the estimate in and the first cut's sizes, band 15 at vmid fell to 3.47 GHz at ss and 4.12 GHz at tt, against the 4.12 GHz of range_high_vmid, while band 0 at ff stayed at 2.01 GHz (single vco points). The main cause was the 0.75 latch ratio: each ring node carried 960 drain fins, and the off band switches added their diffusion in series with their capacitors. The latches went to 0.38 of the main strength, the switches to 30 fins per 33 fF unit, and the main inverters to 408 fins for power. Band 15 at vmid is now 4.64 GHz at ss and band 0 at ff 2.16 GHz (vco bench).
- **Ring settled in its even mode at start-up.** With the weaker latches the start-up bench showed band 0 not starting at tt and ss. At ss every node sat near 0.04 V with p(k) = p(k+4), because rst on p0 alone left p4 low through the main inverters. rst now also pulls p7 low, so three latch pairs start differential, and the other six nodes carry matching reset devices held off. With 96 fins p0 rose to 0.22 V at ss while rst was held, and 192 fins hold it at 0.05 to 0.06 V, at a cost of 2.7% of band 15 at ss. Band 0 starts in 6.1, 9.4 and 4.2 ns and band 15 in 2.2, 2.9 and 1.7 ns at tt, ss and ff (start-up bench).
- **Divider toggled with its clock stopped (DR-17).** The new divstop bench ramps the supply with ck held by a kit inverter. The TSPC divider gave 0 FB edges with ck high and 95 with ck low at ss, its ck2 node floating between 0.06 and 0.30 V. The divide-by-2 and the four counter flops are now static master-slave flops with clocked feedback inverters. They give no edge in either state at tt, ss and ff, and divide correctly at every N to 9.4, 7.3 and 11.4 GHz at tt, ss and ff (div_check).
- **vco bench over its CPU budget.** With the larger ring the vco bench took 702 CPU s at ff. A first guess 10% above the band below cost a rerun whenever bands lay closer, every point settled 1.5 ns over two periods, and at tt and ff nearly every point collapsed at the 2.5 ps step cap and reran at 1.25 ps. Guesses are now lower bounds, a point started from the band below settles 0.8 ns (0.5 ns at vlow) and is measured over one period, within 0.2% of the long run, and a halved cap is kept for the rest of the sweep. The two Kvco points keep the long run, because the short one read Kvco 24% low at ss. The bench took 323, 194 and 288 CPU s at tt, ss and ff.
- **Start-up bench over its CPU budget.** Its 1.25 ps cap was set for an edge of the dynamic divider, and the static divider runs clean at 2.5 ps with one rerun at half on a collapse. Band 15 now stops at 14 ns, and the runs without rst moved behind `--margin`. It took 102, 82 and 123 CPU s.

### Phase-frequency detector

- **Diffusion estimate lengthened the overlap (DR-12).** With the estimate and no other change, pfd_check read an overlap of 37.8 ps at ss (28.7 ps before) and 28.1 ps at tt, with the lowest pulse peak at 92.2% of VDD at ss. Every internal edge slowed, upn most, whose three-high pull-down stack carries 14 fins of its own diffusion.
- **Faster reset cost the lagging pulse its swing.** Widening the reset loop alone gave 23.1 ps at ss with the lowest peak at 68.8%, and every sizing tried lay on one line between about 23 ps at 75% and 38 ps at 92%. The node ua, part of the reset loop, also drove the upb driver, and the transmission gate passed the partial swing of upn straight to the up driver. Both outputs now come from three-stage chains off upn, which restore the swing and leave ua to the loop.
- **Arm latch set again after a short reset.** With the restoring chains the reset loop became so short that rst reached only 0.61 V for about 15 ps at zero skew (tt). The arm latch did not flip and DN was set again for most of a cycle, so the pump balance run read -15 and -70 fC in alternate cycles at zero skew, and the charge-curve run saw UP and DN pulse together every 78 to 85 ps for up to 2 ns at ss. pfd_check did not see it, because it times the first pulse of one cycle. pfd_check now integrates each output over two cycles and fails on extra high time (it reads 351 ps a cycle on that netlist), and the model bench stops on any cycle without exactly one UP and one DN pulse. The rst inverter went from 2/2 to 4/6 fins, after which every cycle at -1, 0 and +1 ps had one pulse at tt, ss and ff. The overlap is now 18.9, 24.8 and 15.2 ps at tt, ss and ff with the lowest peak at 99.3%, 95.3% and 101.2% of VDD, so the margin at ss is small.

### Charge pump and filter

- **Pump doubled (DR-13).** Icp went to 25 uA by doubling the main and replica sources to 500 fins at the diodes' current density, with the replica capacitor doubled to keep about 18 mV a code. The filter went to 1.3 kOhm, 170 pF and 2.8 pF. cp_check reads Iup at vmid of 26.1, 26.8 and 31.0 uA at tt, ss and ff, and the trim search at vmid lands on codes 14, 13 and 13 with residuals of 0.57%, 1.36% and 1.09%.
- **Dump buffer tail below one pump current.** The buffer's tail carried about 16 uA, less than the 25 uA that it takes when one current alone is steered to the dump node, and the dump node sat at 0.348 V with VCTRL at 0.55 V at ss. The tail went from 400 to 1200 fins (about 50 uA), which also moved the dump node's offset from VCTRL at ss from +18.0 to +10.5 mV at 0.35 V and from -12.2 to -9.3 mV at 0.55 V.
- **Dump path with the main path's switch stack (DR-18).** The dump path now has two series switches, the second held on. With everything else equal (tt, VCTRL 0.45 V, code 14) the pump balance skew went from -0.71 ps with one dump switch to -0.11 ps with two, and ss and ff read -0.96 and -0.64 ps (pump_offset).
- **Bandwidth above the plan's tt target.** The PFD and pump deliver 1.44 to 1.56 times the DC Icp per ps near balance (charge curves of the model bench), so the sampled model puts the loop at 14.9 to 15.9 MHz at tt, above the plan's 10 to 14 MHz, though inside the specification's 4 to 25 MHz and the plan's 7 to 20 MHz over corners. The pump current was kept, since the jitter budget favours the larger current and smaller resistor.

- **Preset driver short of the top tap (DR-8).** The one-stage buffer (a second input pair on the dump buffer's mirror) left VCTRL 2.6, 8.1 and 23.9 mV short of the 0.35, 0.45 and 0.55 V taps at ss 1.5 us after preset rose from 0 V: at 0.665 V its gain is about 8, and its output balances near the mirror's own voltage, not the tap. The preset now has its own two-stage amplifier: a first stage sensing VCTRL, a 256-fin output device into the dump node, a 40 uA sink, and the follower's tail opened in preset. Without compensation it rang at 370 MHz with ±22 mV at the 0.35 V tap (ss). A 1 pF Miller capacitor with 2 kOhm in series ended the ringing. The preset switch went from 64 to 192 fins. cp_check at ss now holds VCTRL within 5 mV of the tap 418 ns after a start from 0 V to 0.55 V, and 873 ns after a step down from 0.55 to 0.35 V, which the 40 uA sink limits. Both are inside the controller's 256 cycles (1.02 us). The error at 1.5 us is -0.77 and 0.07 mV. C1 itself lags VCTRL: at 1.02 us it is still 17 to 29 mV short at ss. The preset stays on through the search and the trim, so it has settled by the release.

### Regulator

- **OTA noise above 5 nV/rtHz (DR-13).** The closed regulator's input noise, as an rms over 1 to 125 MHz with flicker, read 5.47 nV/rtHz at ss with the 200 uA tail. The tail mirror went from 20 to 30 times the reference, with the pair at 192 fins and the mirror at 144 fins, and the supply bench reads 3.44, 4.50 and 2.92 nV/rtHz at tt, ss and ff.
- **VREG 11 mV low at the top of the window at ss.** The larger ring drew more than the 2048-fin pass device could carry with 0.115 V across it, and VREG averaged 0.5387 V with band 15 and VCTRL at 0.55 V at ss. With 3072 fins VREG reads 0.5467 V there, the pole 231 MHz and the DC PSRR 51.5 dB (supply bench, ss).
- **Supply bench aborts and short windows.** The supply deck aborted within its first ns with a 2.5 ps cap at tt and ff and runs at 1.25 ps. Its 3 ns read windows gave only two crossings a half at ss in band 8, and are now 4 ns.

### Model bench

- **Charge-curve run aborted or read noise near balance.** The PFD and pump run aborted with a 2 ps cap at tt, and a 5 ps cap read charges near zero skew off by up to 0.01 fC, which gave slopes of 24 to 48 uA between neighbouring points. A dummy PWL source now puts a corner every 1 ps around every edge with a 40 ps cap elsewhere, which agrees with a run capped at 1 ps everywhere within 0.001 fC at half the CPU.
- **PFD started with UP asserted.** The operating point left the UP latch set, which put 23.5 fC into the filter before the first FB edge. REF and FB now get one clearing edge together, and the first two cycles are not read.
- **Regulator step would not start at ss.** With the pass gate started at its band's vmid value, ngspice failed at the first time point. The bench retries with a finer step and then without that initial condition, and the pole reads 233 MHz.
- **Model bench CPU.** The first model bench searched each N's lock point on the transistor ring with 10 ns settling and took far longer than the fault reruns allow. It now measures only the bands that the band search visits, the gain and curvature from two more runs in the N = 16 band, and each N's lock point from that fit, in 242 to 297 CPU s a corner.

### Logic and bring-up

- **FB counter never reset in an Icarus bench.** A bench that declared `logic rst_n = 0` gave no falling edge at time 0 in Icarus 13, so the FB Gray counter, reset only on that edge, stayed unknown while the ring gave no edge, and a dead ring went on to the trim instead of error 1. The counter now takes the synchronised reset, and the benches leave rst_n unknown until their first drive low.
- **Icarus 13 limits.** vvp crashed on an unpacked array inside an automatic task and on a `string'(byte)` cast, a `case` on a string in a package function never matched, and `"\r"` in a literal reads as `r`. The benches avoid all four.
- **Blocking DPI task refused.** Verilator 5.046 refuses timing controls inside a DPI-exported task, so firmware that called an exported `apb_write` waiting on REF did not build. The C++ harness now owns simulated time. It posts each access through a zero-time exported function and steps the model until the APB master reports the transfer done.

### Loop bench in two runs

- **Whole deck without an operating point.** Started from an operating point with the ring phases, VREG, the pass gate, VCTRL and C1 held by `.ic`, the whole deck failed gmin stepping, source stepping and the transient operating point at tt with the dynamic divider, and converged without the divider. The ten-cycle run now holds the divider's latches in one counting state (q1 q2 q3 q4 = 1110, ck2 low) and the PFD latches idle. The first runs still carried the dynamic divider's node names after the divider became static, which ngspice ignored with a warning, so `tools/spicerun.py` now treats an initial condition on a missing node as a failed run.
- **PFD latches started metastable.** The settling deck's first operating point left the PFD's output latch at upn = 0.35 V, and VCTRL rose 8 mV in 1 ns with REF and FB idle. The latch nodes now start idle by `.ic`.
- **Quadratic ring load with a second operating point.** A quadratic fit of the ring's VREG current gave the regulator a second DC solution at VREG = -1.2 V with 103 mA drawn, and the first settling deck found it. The fitted load is now a power of VREG (exponent 3.3 to 4.0), monotonic and zero at 0 V, within 0.1% of the measured points.
- **Step collapse on the fitted FB edge.** The settling deck's FB comes from a B-source with a 20 ps edge, which ngspice cannot see coming. With a 50 ps step cap, and with a grid of PWL corners 30 ps apart, a step landed inside the edge and the kit inverter's state went to NaN (tt). PWL corners every 10 ps from 50 ps before to 60 ps after each REF edge hold at tt and ss. The first settling run with a 10 ps cap everywhere took 121631 points and 435 CPU s at tt, and the grid takes 41205 points for the same 277 cycles.
- **Static phase error read from a frequency offset.** The first ten-cycle run at tt put the mismatch seed in the transistor deck alone. FB drifted from -5.1 to -17.5 ps over the ten cycles, because the transistor ring ran about 0.05% fast of the fitted one, and spe_ps read the transient (12.66 ps). The regulator's random offset alone can move the ring by about 1%. One mismatched copy of the netlist now serves every run of the bench (ring fit, trim search, charge curve, settling run and lock run), and a pump-off preview of the whole deck trims VCTRL and C1 on the ring's own frequency before the run.
- **Pass gate left by the fitted load.** At ss the first trimmed lock run still drifted from -7.3 to +13.8 ps (spe_ps 7.66 ps), because the pass gate started where the fitted load had left it and settled for several ns on the real ring. The lock run now starts with a 6 ns pump-off preview, takes the pass gate, VREG and the ring's frequency from its end, trims VCTRL and C1, and a 3.2 ns preview from that state gives the first FB edge. The skew then moved by 3.1 ps at most over the ten cycles at ss.
- **PFD stuck near zero skew.** With an intermediate PFD (three-stage output drivers, 2/2-fin rst inverter) the settling run at tt went wrong in cycle 7 at a skew of 1 ps: UP and DN fired together every 75 ps, and UP stayed high after FB fell, so VCTRL rose 15 mV in 2 ns. This is the arm-latch fault under Phase-frequency detector above. The loop bench now fails when the charge curve can't be measured, where it first fell back to the pump's DC current.
- **Swapped-band case tied to one parameter table.** The logic bench's case for out-of-order bands swapped bands 11 and 12 at tt, chosen because band 12 counted nearest 32 at N = 16 in the typed parameters. With the parameters that the model bench generated, band 13 is nearest, the swap no longer put the right band below the search result, and the case failed (locked in band 13, not 11). The case now swaps the band nearest 32 in the loaded table with the band below it, so it tests the neighbour check with any table.

### Open after the repairs

- **Pump current moved by one mismatch seed.** The loop bench carries mismatch seed 1 in every run, and its charge curve at tt gave a small-signal gain of 60.3 uA against the 38.5 uA of the same curve without mismatch (trim codes 17 and 14). The slope at ±60 ps moved by about 1.45 times as well, so the pump current itself changed, not the PFD's behaviour near balance. The bias core and output mirrors run 4 to 16 fins in moderate inversion, where a 10 mV·√(2/nfin) offset moves the current by tens of percent, so they are the likely cause; this was not traced. The loop still settles as the sampled model with that curve predicts (1.4% at tt), but the bandwidth at that seed would be well above the model bench's 16.4 MHz. It stays on the pending list.

## Margins

### I/Q spacing bench

- **Band switch terminals bias the I/Q spacing.** The first iq runs started every seed from the vco bench's ring snapshot alone. The nominal ring (no mismatch, tt, band 13, VCTRL 0.445 V) then read 0.63 ps of spacing error after 2.7 ns (spacings +0.633, -0.207, -0.374 and -0.052 ps), and the last spacing was still moving by 0.02 ps a cycle. The cause was the terminals of the band switches. They settle through 20 kOhm with time constants up to 5.3 ns at tt and 7.6 ns at ss, and they started offset by the snapshot's phase. The nominal run now starts each terminal where it follows its phase through its capacitor (at VREG when the switch is on). Each seed starts from the nominal run's last sample, with each terminal moved onto its settled mean. The nominal ring now reads 0.032 ps at tt. Seed 7 at tt read the same 0.906 ps after 0.45 ns and after 1.5 ns of settling.
- **Search point read 5% fast at ss.** The iq bench's band search at ss started the first vco-bench runs with the pass gate from the operating point and only 0.8 ns of settling. Band 14 read 4.072 GHz at vmid, against 3.88 GHz in the vco bench's sweep. The nominal run at the VCTRL found from it then ran at 3.847 GHz, the corrected VCTRL gave 3.934 GHz, and the bench stopped. Each search run now starts the pass gate from the nearest point already measured, and the first run settles for 1.5 ns. Band 14 now reads 3.906 GHz, so band 15 is picked, and the nominal ring runs at 3.991 GHz at VCTRL 0.4173 V.
- **I/Q spacing measured in a band the controller would not pick.** The iq bench chose its band by the vco bench's gain rule, which took band 15 at ss and band 11 at ff, while the controller's search (and the pump, model and loop benches) lock in bands 14 and 10 there. The bench now takes its band from `blocks.controller_band`. The worst of 16 seeds went from 1.19 to 1.06 ps at ss and from 0.77 to 0.72 ps at ff, and tt stayed at 0.91 ps in band 13 (direct runs of benches/iq.py).
- **Step collapse in the iq seeds at ff.** With a 2 ps step cap, one or two of the 16 seeds at ff ended in "timestep too small" (seeds 3, 8 and 12 in earlier runs, seed 16 in the final one). The message named bias_en or reg_en. Driving every control pin from a kit inverter did not help, because seed 5 then collapsed in the same way. The bench repeats a collapsed seed with a 1 ps cap, which costs about 7 CPU seconds. Halving the cap for the worst seed at tt (seed 7) moved its error from 0.907 to 0.917 ps.

### Pump bench

- **Pump bench lock run started by source stepping.** The first lock-state deck (bias, regulator, PFD, pump and filter, REF and FB from kit inverters) spent 6.4 of its 9.7 CPU s at tt on the operating point, where gmin stepping failed on the PFD's latches and source stepping took over. The PFD's nodes now start in their idle state (REF and FB low) by .ic, and the operating point takes 1.7 s.
- **1 ps grid in the lock run.** With the charge-curve run's PWL grid (a corner every 1 ps around each edge) the solver took 0.16 ps steps, about 850 steps an edge, and a three-cycle run took 21 CPU s at tt. Without the grid and with a 40 ps cap it took 3.3 s plus the operating point, and read the ripple 0.45 against 0.36 uV and the balance skew +0.34 against -0.15 ps (seed 1, tt), far inside the spur's margin, so the lock run has no grid.
- **Ring points collapsed twice.** Through `blocks.BandTable` every ring point of the pump bench started with the 2.5 ps cap, collapsed and reran with 1.25 ps (7 runs, 72.5 CPU s at tt). The bench now keeps the halved cap from the first point, as the vco bench's sweep does (48 s).
- **Balance not found with a large leak.** In the fault copy at tt the lock run's balance search gave up after five runs (last -1237 ps). Two causes: with FB planned 1.2 ns before the first REF edge at 1 ns, its edge fell before time zero, and far from the balance VCTRL moves by millivolts a cycle, which shifts the idle current between the two cycles of a run, so the pair's own slope was twice the pump current. The first edge now moves out by the lead of FB, each cycle's window starts a quarter cycle before its first edge, and the next centre comes from the secant through the last two runs. The fault then balanced at -1217 ps in three runs.
- **Every model-bench ring point collapsed once.** `blocks.BandTable` started each ring point at the 2.5 ps cap, so at tt and ff every one of the 18 points of the model bench aborted at about 0.87 ns and reran at 1.25 ps (18 collapsed logs at tt and ff, none at ss, in the CI run of 23a46b8; the pump bench found it first). The table now carries a halved cap on to its later points, as the vco bench's sweep does. The figures are those of the reruns, which already used 1.25 ps.

### Crossings

- **Preset too slow downward at the crossings.** cp_check at ss with 0 C took 1470 ns to bring VCTRL from 0.55 V to within 5 mV of 0.35 V, and 1288 ns at ff with rscale and cscale at 1.2, against the 1024 ns of PRESET_CYCLES (873 ns at ss). VCTRL fell at 0.118 V/us at ss cold against 0.181 V/us at ss, which with C1 and C2 at 207 pF is 24.5 uA against 37.5 uA. The downward step is slewed by the 40 uA sink Nsk, which mirrors the pump bias, so it follows the bias current (7.65 uA at ss cold, 6.93 uA at ff passives) and the C1 spread together. A trial netlist with Nsk at 1600 fins, Nsq at 64 and Npo at 512 (same current density, diffusion of dump and sq raised to match, build/crossings/fix/sink2x.sp) gave 617 ns at ss cold, 547 ns at ff passives, 300 ns at ss, 238 ns at ff, 124 ns at ff hot and 341 ns at tt, with the preset error within 0.6 mV, leakage unchanged and the DN currents moved by at most 0.17 uA (under half an LSB). The doubled sink and output device went into ip/cp.sp. The new preset bench (a project row) gives 341, 617 and 547 ns at tt, ss at 0 C and ff with the passives at 1.2, and the rising runs at ss, tt, ff and ff hot show at most 0.08 mV peak to peak on VCTRL from 100 ns on, so the doubled stage does not ring.
- **Bias current spread over the crossings.** bias_check read icp 7.65 uA at ss and 0 C, 15.60 uA at ff, 105 C and 0.665 V, 16.09 uA at ss with rscale and cscale at 0.8 and 6.93 uA at ff with them at 1.2, against its 7 to 13 uA (10.34 uA at ss, 12.03 uA at ff). The core rises about 1.3 times from 0 to 105 C at both process corners, so it acts more like a PTAT source than the 1/R reference the comment in ip/bias.sp states, and it goes as R to the power -1.1 to -1.4. The loop rows hold at every crossing (model bench: bandwidth 12.57 to 17.86 MHz, peaking at most 0.67 dB), because Kvco is lowest where Icp is highest. The fix is for the bias owner: either less temperature coefficient in the core, or a bench window set from the loop rows.
- **ireg off leakage at ff hot.** With the bias off at ff, 105 C and 0.665 V, N6 leaked 7.27 nA into ireg against bias_check's 5 nA (4.93 nA at ss). pbias sat within 0.1 mV of VDD (a rerun of the deck with pbias written out), so it is N6's own subthreshold current. A series PMOS switch gated by enable_b gave 5.49 nA at 21 nm and 3.44 nA at 84 nm (8 fins each); the 84 nm switch lowers ireg by 3% at ff hot through its drop, so a wider switch may be the better fix.

### Noise budget

- **Kick shifts read from a trend over the whole run.** The first sensitivity run at ss (28 kicks, 31 ns, 160 CPU s) fitted every edge with a cubic trend plus one step a kick. The regulator was still settling, and the ring period moved from 249.8 to 250.5 ps over the run, so the fit left 60 to 90 fs of residual and read the first kick as a 2.7 ps shift against a peak of 0.3 ps. Each kick is now fitted on its own, with the two clean edges on each side and one common period, and the pass gate starts from the band table's value. The residual fell to 9 to 17 fs at the three corners (model bench runs above).
- **Kicks that missed part of the cycle.** With 20 kicks stepping 1/20 of the nominal period, the ss ring ran 0.16% slow of 4.0 GHz and the kicks covered only 0.87 of the cycle, missing the steep part near the p0 rising edge, and a doubled kick missed its prediction by 16% of the peak. The kicks now step through 1.3 cycles, and a gap wider than 0.1 of the cycle fails the bench.

### Power-on run

- **Step collapse in the power-on deck.** With caps of 20, 50 and 200 ps at ss, ngspice stopped with "timestep too small" on the 1 ns supply ramp at 0.59 ns (FB swung from 0.24 V to -0.006 V in about 90 ps), and again about 7.5 ns after bias_en, where ck_div flipped with VREG near 0.04 V. A 10 ps cap held. The deck now caps the step at 200 ps with PWL corners every 25 ps over the ramp, the bias state and 100 ns after reg_en, and every 50 ps over the running ring. The 50 ps grid gave the ring frequency of the 25 ps grid within 0.002% (1.59433 against 1.59430 GHz) with 18% fewer points.
- **Missing include in the held-frequency run.** The first full run at ss (about 1950 CPU s) stopped with "Could not find include file .../held/inverter.sp". The bench now writes the inverter into that folder.
- **Power-on run too long for CI.** One run takes 1664 CPU s at ss against the 300 s it was given: about 260 s for the ramp and bias state, 315 s for the preset and 1070 s for the discarded and the counting window with the ring, buffers and divider running. It stayed a make target, and the power_on item stayed pending. For the release the bias state after its first 20 ns got PWL corners 100 ps apart in place of 25 ps (a bare 200 ps cap collapsed there 46 ns after bias_en, build/lead_po/a), the fine grid after reg_en was cut from 100 to 50 ns, and the band search's 16-cycle wait shortened the running ring by 64 ns. One run at ss then took 96243 points and 851 CPU s, with the same first count. As the project bench poweron it met both rows in the release run of ef93f61 (943 CPU s there), but that run took 10315 CPU s in all with the flow and its fault, so the bench left CI again and power_on is back on the pending list.

### Wire loads doubled

- **Finished benches read as stopped.** The first whole run of `make wireload2x` (27 runs at doubled load, 8229 CPU s) reported no figure for the loop, model and start-up benches, because the tool took a bench to have finished only when cpu_s was its last figure, and those three print one or two figures after it. The tool now takes the last cpu_s anywhere in the log, and `--reuse` read the same runs again without simulating them. Every row then held at doubled load.

## Release

### Pump bench

- **Mismatch applied on top of the previous seed.** Each seed pointed SIGNOFF_NETLIST at its own mismatched copy, so the next seed read that copy and added its offsets after the old ones: seed k carried k delvtrand values on every transistor (pump/tt/seed09/step_14.sp in CI's run of 3a22796). An operating-point run with repeated values showed that ngspice takes the last one, so every seed did run with its own offsets and the recorded figures stand. The bench now reads the nominal netlist once, and `spicerun.mismatched` refuses a netlist that already carries an offset.

### Charge curve CPU

- **Pump runs on a 1 ps grid.** The charge curve took 81 CPU s at tt in the model bench (nine skews) and 118 s in the loop bench (fifteen), a quarter of that on a 1 ps grid over the whole first nanosecond. A 2 ps grid read the nine-skew curve within 0.002 fC of the 1 ps grid at tt, ss and ff, and a grid around the two clearing edges alone read it within 0.00003 fC of the full start grid. The run now takes 28 to 38 CPU s.

### Band search wait

- **A discarded window at every trial.** The search discarded a whole 32-cycle window after each band change, so it took 321 cycles and the cold start missed the 3 us stretch row by 0.13 us. In the ss power-on record the ring was within 0.03% of its later frequency 4 cycles after its release, and a count started 2, 4, 8, 16 or 32 cycles after the release gave the same 13 edges. The search now waits BAND_WAIT_CYCLES = 16 before each count. A wait of 8 cycles failed the rtl bench's cold_start_ss_n10: bands 11 and 12 counted 30 and 34, both the ceiling of their true counts (29.1 and 33.3), the tie kept band 11, and the bench allows one edge more than the best band. Two quantized counts can be off in opposite directions, so the chosen band can be up to two edges further from 32 than the best one. 12 and 16 cycles passed, and 16 was taken for its settling margin.

### Divider stop bench

- **No positive control.** The divstop rows read 0 FB edges with the clock held high and low, and a probe run with the supply at 0 V read 0 as well, so the row could not tell a stopped divider from a dead one. The bench now runs the same deck with ck running at 2 GHz for 18 ns and fails unless FB crosses within one of the 4.5 times a divide-by-16 gives (5 at ff, build/lead_divstop). It adds about 14 CPU s a corner.

### Controller flow

- **Corner report failed in the final step.** The first run (NUM_CORES=2) stopped at 6_report with `invalid command name "sta::find_corner"`. This OpenROAD (26Q2) has scenes in place of corners in its Tcl API, and report_worst_slack has no corner option. `flow/corners.tcl` now writes `report_checks -scenes CORNER -path_delay max|min -format slack_only` for each corner.
- **91 hold buffers on the ports.** With port delays against the ideal clock edge and a -min of 0, the tree's repair inserted 91 hold buffers, because every capture register sat 120 to 160 ps down the tree at slow. With port delays counted from the mean clock arrival (SDC read again in POST_CTS_TCL with SKIP_CTS_REPAIR_TIMING = 1) it inserted 13, and one more after global route.
- **Flow CPU over budget.** The first clean run took about 840 CPU s, 491 s of it in the detailed router and 94 s in each of two pin-access passes. Lower density did not help (846 s at 30% utilisation). The detailed router now reuses the pin access of global route (-no_pin_access), utilisation is 55% and NUM_CORES is 1, which gave 606 to 684 s against the plan's 8 minutes. In the release run of ef93f61 the flow took 724 s beside seven other benches, and with the power-on bench CI came to 10315 CPU s. Routing on M2 to M5, global placement without its routability passes and no repair after global route then gave 537 s for the clean run and 615 s for the fault's.
- **Router spent 6.5 minutes on one violation.** In the first run of the port-share fault the router was down to one violation after its fourth iteration and spent 387 CPU s and 3.2 GB in its sixth to clear it (1141 s for the run). Every clean run ended by the fourth iteration, so the router stops after its fifth (-droute_end_iter 4) and the violations row counts what is left.

## Review of the calibrated loop

### Bias and pump mirror

- **Pump current spread over mismatch.** The pump bench read Icp at vmid from 13.3 to 38.8 uA over its ten seeds at tt against 26.1 uA nominal. By offsets applied to one group at a time (operating points at the tap, schematic), the beta multiplier's 4 and 16-fin core gave 25.7% rms, its 1:1 output mirror 12.5% and the pump's 200-fin diode against its 500-fin source 5.3%.
- **Strong-inversion core.** Long-channel cores (l=1u to 4u, 40 to 200 fins, density ratio 4 or 16) dropped only 65 to 150 mV across R1 at 0.665 V and left 3.3 to 10.7% of Icp at 1 sigma from the bias alone. The l=4u version took over 300 ns to start at ss, against the 100 ns the controller allows, and an l=4u 40-fin PMOS mirror could not carry 10 uA (pbias at 0.07 V). We went back to a weak-inversion core, now on 512 and 2048 fins of 84n with a 16:1 density ratio (76 mV across R1 at tt), a PMOS mirror degenerated by 50 mV source resistors and output copies that repeat the whole N2 and N4 branches with their resistors. The bias alone then gives 1.0% rms and starts in about 10 ns. The current goes as T/R, so Icp·R follows temperature only.
- **Start-up kick left on.** With the 2-fin detector the kick node sat at 49 to 289 mV with the wide core and fed extra current into pbias (ireg 11.5 uA against icp 8.2 uA at ff with passives at 1.2). The detector is now 16 fins and its load 2 um long.
- **Off leakage of the wide copies.** Switches in the source leg of the output copies left 20 to 47 nA with the bias off, because the wide drain leaks to the body. A 4-fin drain switch left 4.4 and 7.0 nA, and a 250n 12-fin one 2.6 and 3.8 nA but dropped up to 285 mV, which starved ireg by 4 to 11%. The copies now have 16-fin drain switches and pull their inner node to the idle rail, which leaves at most 0.18 nA at the corners and crossings.
- **The pump's own mirror sets the spread.** With the new bias, ff still read +9.5/-8.6% over the seeds with the pump's diode at 200 fins, +8.5/-6.0% at twice the fins and +7.1/-4.4% at four times (seed 2 worst, pump bench with its band check skipped). The diode, trim DAC, main and replica sources are now four times as wide at the same currents.

### Ring bands at the real tap

- **End bands judged at 0.45 V.** At the bias block's vmid tap (0.4285 V at ss, 0.4735 V at ff) band 0 at ff ran 2.497 GHz against the 2.425 GHz of range_low_vmid, and band 15 at ss 4.203 GHz, 2.0% above its row, where the vco bench had shown 2.17 and 4.66 GHz at 0.45 V. Units of 36.5 fF on the old switches lowered band 0 at ff to 2.326 GHz and left band 15 at ff at 7.527 GHz, because an off switch loads the ring only through its diffusion. 22-fin switches raised band 15 at ss to 4.349 GHz. The units are now 38.5, 77, 154 and 308 fF on 20, 40, 80 and 160 fins, which put band 0 at ff at 2.267 GHz and band 15 at ss at 4.382 GHz at the tap (10 ns runs from a settled pass gate).
- **Thinner band switches raise Kvco.** The on switch's resistance falls as VREG rises, so Kvco/f at 4.0 GHz at tt rose from 5.84 to 6.14 /V. Larger units on the old switches gave 5.70 /V but less band-15 margin at ss, so we accepted the higher gain.
- **ss locks in band 14.** Band 15 at ss now lies further from 4.0 GHz than band 14, so the search takes band 14 and the loop locks at 0.445 V in place of 0.418 V, drawing 2.69 mW from VDD at 4.0 GHz in place of 2.18 mW (vco runs at the tap).

### Filter and pump current

- **Bandwidth and jitter over target on the new bias and ring.** With the old filter the model bench read 16.2 to 19.6 MHz nominal over the corners, against the plan's 10 to 14 MHz at tt, and the worst seed's jitter estimate at tt was 2.242 ps, over the 2.2 ps design target. Sized down to 12 to 13 MHz at the same pump current the estimate rose to 2.28 to 2.31 ps, because the OTA's share grows as the bandwidth falls.
- **1.5 times the pump current left little jitter margin.** The diode at 533 fins with 600 Ohm, 330 pF and 3 pF gave 2.142 ps at tt. At 400 fins (twice the current) with 450 Ohm, 420 pF and 3.6 pF it gave 2.042 ps, 10.8 MHz at tt and 1.14 dB of peaking for ff's worst seed, and the preset step down took 984 ns at ss and 0 C against 1024 ns, because the preset sink slews C1. The filter is now 490 Ohm, 380 pF and 3.2 pF: 11.9 MHz at tt, 1.08 dB at ff and 877 ns.
- **Preset sink held at its old current.** With the dump-buffer tail and preset sink halved to keep their old currents when the diode was halved, the preset step down took 1021 ns at ss and never settled at ss and 0 C. They now follow the diode (sink 160 uA).
- **Headroom at the top of the window.** At ss with VCTRL at 0.55 V the UP source now has 64.8 mV across it where it had 86.3 mV, and Iup falls 15.2% from vmid where it fell 10.3% (cp_check at ss). Iup stays inside the trim span there, and at the lock points (0.41 to 0.48 V) the source keeps about 200 mV.

### Model bench over seeds

- **Kicks missed half the cycle at ss.** The noise budget stopped with "the kicks leave 0.550 of the cycle unsampled": the ring at the fitted lock point ran 1.3% slow, and kicks spaced by the 4 GHz period drifted together in phase. The budget now measures the ring's period in a 3 ns run of the same deck without kicks and spaces the kicks by it.
- **Sampled sweep CPU.** Ten seeds would have cost about 40 s of sampled sweeps at 3.9 s each. With the transitions cached and the frequency solve batched a sweep takes 0.36 s, with identical figures.
- **Seed trim by operating point.** Each seed's code comes from the replica's net current at operating points rather than the comparator. On the weakest seed at ss the real search gave code 9 and the operating points code 11, which reads that seed's gain 1.7% high.
- **Mismatch drawn in netlist order.** The model bench's netlist holds the divider and the pump bench's does not, so a seed gave the bias the same offsets in both but not the PFD, pump and filter. Each block now draws from its own stream, keyed by the seed and its name.

### Loop bench

- **Ten-cycle lock flag could not fail.** The run started in lock and judged only T/8 and the sign of a fitted slope, so a synthetic dead pump read locked in 106 of 200 noise seeds. REF now steps 5 ps after a lead-in cycle, each cycle's correction must match the sampled model within 30% with a floor of 0.2 of the step (a floor of 0.1 failed the real deck, whose late skews sit 0.14 ps either side of the model), and spe_ps is the fitted asymptote.
- **Pump enable kick.** Enabling the pump 0.3 ns before the first REF edge set FB 0.6 ps late in the first cycle (tt). The pump is now on from the operating point in the preview and the run.
- **Ring start-up drift in the first cycle.** With the re-centred ring the first correction read 29% over the model (-2.05 against -1.59 ps at tt). A lead-in cycle at the settled skew takes 0.5 to 0.7 ps of drift, and the model starts from the measured first judged skew.
- **Preview frequency error unusable.** The preview read the ring 2.4e-4 fast while the free-running deck drifted from +1.2e-4 to -0.75e-4 over 12 ns. The model now starts on frequency, because the trim already puts the ring on N·fref.
- **Tap operating point on a mismatched netlist.** The three-copy tap deck found no operating point for vhigh on seed 1 at tt (5e20 V). The loop bench reads the tap on the nominal netlist, where the seed moved vmid by under 1 uV at ss and ff.
- **CPU.** The loop bench takes about 900 to 1000 CPU s a corner against the 600 s we aimed for. The settling run of five R·C1 at about 150 points a cycle takes 280 to 350 s, the lead-in and ten whole-deck cycles about 370 s and the two previews about 110 s. KLU, the default chgtol (FB moved 0.8 ps), REF falling with FB in the settling run (settled skew moved 0.17 ps), a larger step cap in the settling run (under 4% fewer points) and device bypass gave nothing that we kept.

### Layout fault

- **The repair after the tree alone is not a fault.** Leaving out only the repair and placement in the post-tree hook gave +1.50 ps of routed hold slack, which passes, because the worst hold slack before that repair is already +2.1 ps and the repair only adds the 20 ps margin. The fault leaves the whole hook out, which gives -115.54 ps.

### Settling and run time of the block benches

- **Bare load outputs collapsed the ring decks.** The load inverters on the buffer outputs had nothing on their own outputs, which swung 0.3 V in 2 ps, so a 2.5 ps step put NaN into the device state and nearly every vco point reran at 1.25 ps. Each load output now carries its six drain fins and a wire, and the vco, supply and iq decks run at 2.5 ps (tt band 8 at vmid: 2879 Newton iterations against 4825, 2.31500 against 2.31526 GHz).
- **Start-up run held to a tight charge tolerance throughout.** The power-up with rst held is quiet after the ramp, so it now runs on its own with a 5 ps cap and the tight tolerance, and the run from release starts from every node it ended at, without the tight tolerance, which at the 2.5 ps cap only added rejected steps (tt band 15: start 2.063 ns, 5.8017 GHz and 0.021 %/ns as with the single run).
- **Benches without the filter in their netlist.** Since the benches read R1 and C2 from the netlist that they run, the vco, iq and start-up benches, whose configured cells left out lf, stopped with "the netlist has no lf subcircuit" under signoff in the CI run of 0050dc4, while they ran from ip/ outside it. Their cells now list lf.
- **Supply step still settling at ss.** The band switches' terminals follow VREG through 20k and their capacitors, up to 9 ns at ss, so after each 5% step the ring's frequency still moved 0.081% between the halves of its 4 ns window, over the bench's own 0.05% (CI run of 0050dc4, ss). Each stepped level now runs 8 ns before its window: 0.0058% drift and a 0.061% shift at ss (supply bench at ss, working tree after 0050dc4).
- **Replica fault patch left behind by the pump.** The patch that wires the replica's precharge switch to the replica source's drain still carried the old diffusion line of that net (548 fins) after the pump's sources grew four times wider, so it no longer applied (CI run of 0050dc4). It now carries the 2048-fin line; at tt the pump bench reads -17.4 dBc on the first seed with it and stops there.

### Loop bench on the re-centred ring

- **Band search at a held VREG.** The loop bench searched the bands with VREG held at the vmid tap, where the controller presets VCTRL, and at ss it took band 15 while the controller's cold start picks band 14, so the band check stopped it (CI run of 0050dc4). The search now runs the ring behind its regulator with VCTRL at the tap, as the other benches do.
- **Band terminals started off their mean.** At ss in band 14 the whole deck corrected the 5 ps step about a third as fast as the model (skews 3.84 to 2.65 ps against 3.84 to 0.08 ps). The band switches' terminals were started at VREG, but they follow their phase through the capacitor and reach their mean through 20k, with R·C up to 9 ns. Started that way the free-running deck ran 0.17% fast in its first 3 ns and settled 0.027% slow only after 15 ns. The first run now starts each terminal at VREG plus its phase's offset from the ring's mean level, later runs start from the ring, VREG, pass gate and dump node where the pump-off run ended, and that run lasts 8 ns in place of 6. ss then locked with a worst miss of 19.7%.
- **Trim left the ring off N·fref.** With the ring state carried over, the one trim step by the fitted Kvco left the deck 2.4e-5 to 3.8e-5 off frequency, about 0.1 ps a cycle, and the corrections at tt and ff missed the model by 36.7% and 39.7%. A 3.2 ns pump-off check run after the first step now gives a second step. Worst misses are 29.7%, 29.1% and 26.6% at tt, ss and ff, and the check runs read the error after the first step as +3.8e-5, -2.4e-5 and +2.9e-5 (direct runs of the loop bench on 3ba58bf with the ring-state and trim changes).
- **The deck corrected faster than the model.** In those runs the skews fit the model's shape with 1.16, 1.26 and 1.22 times its amplitude at tt, ss and ff, while the settling run agreed with the model within 1.9%. The loop gain was not the cause: from each FB cycle's ring phase against VCTRL the whole deck's Kvco/f read 6.10, 4.68 and 5.76 /V against the fit's 6.14, 4.78 and 5.63 /V, and the filter driven with each cycle's measured charge tracked VCTRL within 2 uV. The deck settled toward another skew, for two reasons.
  - The divider's FB leaves a 2-fin slave node through a 4-fin buffer, with 20 to 80% edges of 6.2, 8.8 and 4.8 ps, while the settling deck drove FB from a kit inverter (4.2, 5.2 and 3.6 ps). On the pump's charge-curve deck the divider's path moved the balance by -0.55, -1.05 and -0.34 ps. The settling deck now drives FB through a copy of that path, and its settled skew moved by -0.49, -1.30 and -0.46 ps.
  - With REF held in the pump-off runs, ngspice's steps grew from 1.8 to 2.5 ps, and the ring read 50 to 90 ppm slower than with REF toggling at the same VREG (within 0.5 uV), so the trimmed deck ran 8 to 44 ppm fast in the lock run. The pump-off runs now carry REF edges every cycle, and the check run lasts 4.7 ns, so that it reads past the restart's own transient.
  With both, the worst misses are 12.7%, 10.0% and 11.3% and the fit amplitudes 1.02, 0.93 and 0.99 at tt, ss and ff, with static phase errors of 0.30, 0.15 and 0.09 ps (direct runs of the loop bench on a5499d1 with these changes).
- **CPU.** The ring state, the longer pump-off run and the check run raised the loop bench to 1150, 971 and 1045 CPU s at tt, ss and ff (tt with its noise budget), against 856, 841 and 778 before. The divider's FB path in the settling deck and REF toggling in the pump-off runs raised it again, to 1467, 1246 and 1340 CPU s in direct runs under load and 1250, 1002 and 1128 s in CI, and the PLL's configuration took 9796 CPU s in CI's run of ea96ff4, over the 8,000 s it should keep within (spec 8090 s by the benches' own counts, the four faults the rest).

### Controller flow CPU

- **No stock setting shortens the detailed router.** The flow takes 700 to 890 CPU s, of which the detailed router takes 450 to 515 s, and it runs twice in CI (clean and with the layout fault). Its first iteration always left 260 to 406 violations over all 25 windows, so the second re-routes nearly everything. At 40% utilisation and density 0.55 the router took 486 s against 468 s and left one violation. M2 to M7 took 509 s. One tie cell for all flip-flops left 406 violations and took 548 s. Clocks on M2 gave no gain. One free site beside each cell cut pin access from about 96 to 42 s, and with 50% utilisation and the stock metrics reports left out the whole flow took 800 s against 890 s side by side, with 453.07 and 18.24 ps of slack and no violation. We kept the committed settings, since that 10% lies within the run-to-run spread of one setting under load (697, 814 and 890 s).

### CPU of the PLL's configuration

CI's run of 26f98ee took 9402 CPU s against the 8,000 s that the PLL's configuration should keep within. The benches were profiled one run at a time and each cut below kept its bench's figures. Unless stated, the runs are direct bench runs (`signoff sim`) before and after, side by side under the same load, on the schematic.

- **Pump-on preview of the whole deck.** The loop bench ran 3.2 ns of the whole deck with the pump on only to find the first FB edge. The pump-off check run starts from the same ring and divider state, so its first FB edge now places REF, and the second trim step moves that edge by under 0.2 ps. The judged cycles started 5.146, 5.042 and 5.292 ps off the settled skew at tt, ss and ff (5.152, 5.059 and 5.045 ps in CI's run of 26f98ee), with misses of 12.5, 7.9 and 9.5% and static phase errors of 0.28, 0.15 and 0.14 ps. The lock runs took 515, 355 and 649 CPU s under a load of about eight.
- **Whole-deck numerics.** In 10 ns of the whole deck at tt, 90% of the time goes into device evaluation, 29% of the time points are rejected, and each point takes 3.5 Newton iterations. Saving only the vectors that the bench reads gave no gain. Caps of 1.25 to 2.0 ps in place of 2.5 ps removed the rejections but took as many iterations (23,000 to 26,000). Gear took 67% more Newton iterations. A trtol of 10 or 15 or a reltol of 2e-3 cut the CPU by 18 to 32%, but ran the ring 72 to 117 ppm slower than the 2.5 ps cap (which runs 100 ppm slower than a 1.25 ps cap). The trim removes an error that is the same in every run, but the ten cycles depend on its being the same with the pump on and off, so we kept the tolerances.
- **Trim steps precharged for nothing.** Each trim step precharged the replica for 4 ns from an operating point that already had cal_rst high, and no node moved by more than 1.3 uV in that time (tt). The replica is now released at 0.5 ns, and the run ends 0.1 ns after the read: 1255 time points against 2035, with every code and every swing to 0.1 mV unchanged in the pump, loop and model benches at tt, ss and ff.
- **A collapsed trim step cost 25 to 30 CPU s.** After a trapezoidal collapse the step was rerun with backward Euler at 1 ps. It now tries backward Euler at the 5 ps cap first, which gave the trapezoidal decision in all 66 trim steps of the pump bench and the 1 ps decision in the three steps that collapsed, for 3.5 against 12.8 CPU s.
- **Model bench's trim from the top bit.** The model bench ran the controller's five-step search on transistors. It now walks from the replica's operating-point code, which lay within one code of the transistor search at every corner, so it takes two steps and ends on the same code.
- **Model bench's charge curve beyond its reach.** The gain is read 5 ps either side of the balance, which lies within 1 ps of zero, so the skews of ±20 ps were never read. The curve now ends at ±12 ps (bandwidth within 0.11%).
- **Cold start at N = 16 twice.** The model bench ran it once for the band check and again for the lock time. One run now serves both.
- **Ring stop, divider delay and regulator step.** A 5 ps cap on the ring-stop runs read the same edges and end VREG within 2 uV (a 10 ps cap collapsed). Three FB cycles of the divider read its delay within 0.0001 ps of four. The regulator step observed for 4 ns in place of 5 read the pole within 0.05% and the offset within 3 uV.
- **Operating points by gmin stepping.** Every vco point solved its operating point from the frozen snapshot by gmin stepping, 370 to 500 Newton iterations, about a fifth of a short point. Each point now passes its initial solution to the next as a nodeset, and Newton converges in 5 to 17 iterations onto the same solution. Band 0 at each level keeps gmin stepping, because a nodeset from another band failed there twice in three tries at tt. The tuning table came out the same at tt, ss and ff, and the bench took 149.5, 191.7 and 155.3 against 163.9, 213.2 and 174.6 CPU s.
- **Start-up runs longer than their measurement.** Band 15 starts within 2.9 ns of release at every corner, so it now stops 6 ns after release, with its drift fitted over the last 3 ns. The held power-up is quiet from 1 ns after the ramp and goes on from 2 ns at a 20 ps cap (a 50 ps cap collapsed at ss). Start times were unchanged, and the bench took 85.3, 77.0 and 78.7 against 94.4, 84.6 and 87.5 CPU s.
- **Band above the search's result.** The benches' band search also measured the band above the first band at or above the target, which runs faster still and so can never be the nearer one. The controller counts only the band below its result, and the benches now do the same, one ring run fewer in the pump, iq and loop benches (pump and iq figures unchanged at tt).
- **Kit cells read once a deck.** Each search of the cell library took about 0.1 s, once for every deck that carries a kit inverter. The text is now read once a process.
- **Cuts not taken.** Two ns of settling before the first charge kick left the period check with four edges. The kick run's settling at a 2.5 ps step collapsed at tt. A lower guess for the gain point below vmid moved the ring gain by 0.8%. The supply bench's 5% step up settles in 6 ns, but that gained 3 to 4% and moved the tt shift from 0.0166% to 0.0150%. The iq seeds' settling and the iq search's guess are no longer than their figures need (the worst seed read 1.207, 1.181 and 1.145 ps at 0.2, 0.4 and 0.8 ns of settling).
- **Flow settings.** One free site beside every cell (CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1) let pin access solve each cell alone, 26 to 35 in place of 71 to 80 CPU s, and the stock metrics reports and the grid's IR-drop analysis, which no figure reads, are left out. Side by side under load the clean flow took 633, 642 and 719 against 676, 680 and 776 CPU s, and the fault run 632 and 649 against 735 and 741 s, with 443.66 and 19.43 ps of setup and hold slack, no violation, and -115.44 ps of hold slack under the fault. Utilisation 50 with the padding gave 627 against 621 s and stays at 55. No router setting helps: its first three iterations re-route every net of each window, and the first always leaves violations in every window (mostly rechecks at window edges and M2 end-of-line keep-outs).
- **Result.** With these cuts and two benches at once, CI's run of 081b61f took 7368 CPU s for the PLL's configuration with its fault reruns (the benches' own counts come to 5994 s, of which the loop bench took 910, 814 and 901 s at tt, ss and ff), and the whole CI run 7450 s. Every row was met and every fault caught.

## Deskew DLL first loop

Figures below are from the dll and line benches run directly (`benches/dll.py --corner tt`, `benches/line.py --corner C`) on the schematic, unless a note names another run.

- **Line at the corner's own taps.** The first line met both delay rows but its band table was taken at 0.45 V. At the bias block's own vlow, vmid and vhigh taps every corner now has a band with T/2 < D(vmid) < T < D(vlow) for every rate from 2.5 to 4.0 GHz (``bracket_misses`` 0 at tt, ss and ff), with D from 106.3 to 931.4 ps at tt, 142.8 to 1243.7 ps at ss and 81.6 to 569.8 ps at ff.
- **Regulator at the line's load.** With a quiet line VREGD floated near 0.69 V on the draft line, and when the clock started the line drew about 2 mA, so VREGD fell to 0.27 V, rang for about 3 ns and the line lost edges. The benches now start VREGD at its running level. In the whole deck VREGD still rings by 20 to 35 mV with a period near 2 ns when the clock starts (tt, 4.0 GHz), and with the pump held off D moved 2 ps between 4 and 5.5 ns and stayed within 0.3 ps from 6 ns (tt, 2.5 GHz). The dll bench turns the pump on at 6 ns. A bench current source that drew the line's current from VREGD until the line filled moved the ringing only 0.7 ns earlier, so it was not kept. The controller must wait for the regulator after the clock reaches the line, and the regulator's damping at the line's load is still open.
- **First detector cycle.** With T/2 < D < T, FB's first edge passes its start gate a cycle before REF's first edge, and the detector holds DN for 2T − D once. The transistor detector also comes out of its operating point with DN set. The pump is enabled at a falling t0 edge after the first REF edge.
- **An input phase step lasts one cycle.** A DLL has no memory of the input phase, so a step at the input gives one cycle of error and nothing to compare with the model. The whole-deck run starts with D 10 ps above the settled delay instead.
- **Mismatched bias at vhigh.** The operating point of the bias block with mismatch seed 1 diverged at the vhigh tap (1e20 V at tt, ngspice reported no failure), while the nominal block gave 0.5506 V. The taps come from a resistor ladder with no mismatch, so the dll bench reads them from the nominal bias, and the preset-tap reader's range check fails on such a value.
- **Restorer latch at time zero.** In the settling deck the fitted t0 tap started at mid-swing, which left its restorer's latch balanced, and the operating point failed (gmin and source stepping). The fitted taps now start a quarter period into their cycle and each restorer latch gets an initial state.
- **Window comparators kick VCTRL.** With 8-fin input devices the two clocked window comparators moved VCTRL by 0.18 mV on every edge of the controller's clock, 0.4 ps of D at 2.5 GHz (tt, pump held off). With 2-fin inputs the step is 0.04 mV, and the 10 mV offset sigma is small against the 100 mV window.
- **Whole deck against the fitted line.** The whole deck settles a few ps away from the settling run's balance, because the line's taps carry the samplers, the interpolators and the start gates that the fitted line does not. The lock run therefore judges the response from the first judged skew to the whole deck's own fitted asymptote.
- **Divider load on the line's input.** In the whole deck the skew's corrections alternated about the model's by ±0.4 ps from cycle to cycle, and the first runs missed the lock judgement by 31.2% and 32.3% of a correction at 2.5 and 4.0 GHz (tt). The period of t0 alternated by 0.2 to 0.4 ps, because the divider's clock input load changes with its first stage's state and it hung on ck, which also drives the line. The receiver now has a separate stage for the divider, and the misses fell to 26.9% and 13.7% at the same settings.
- **Line start at ss.** At ss and 4.0 GHz in band 7 the line's delay fell from 302 to 280 ps over the first ns after the clock reached it, with VREGD held, and the line fit read a spread of 22.5 ps in its first level. The fit now holds its first level from time zero and reads it from 2 ns, and each level lasts 1.6 ns, so that a level at 2.5 GHz holds at least two whole edges with a t0 edge after the last.
- **Operating point of the whole deck.** Gmin stepping failed on the lock, settling and pump decks at every corner and took about 70 CPU s a deck before source stepping found the operating point. At ff source stepping failed as well, until the detector's latches were given their idle state as in the PLL's lock deck. The decks now go straight to source stepping, which gave the same operating point at tt in 11 CPU s. KLU found the ff operating point too, but failed at tt.
- **Pump start after the preset.** In the settling run the pump came on 1.6 ns after the preset's release, and VCTRL moved at a tenth of its later rate for the first 10 cycles, while the pump's dump buffer settled. The model then missed the response by 111% at 4.0 GHz (tt). The pump now comes on 4 ns after the release.
- **CPU of the whole deck.** With both interpolators (544 devices) the whole deck costs about 30 CPU s a simulated ns, twice the deck without them, and the pump stays off for the first 6 ns while the regulator settles. The dll bench took 892 CPU s at tt with the whole deck at both rates (CI's run of 0be9525) and 816 and 966 CPU s with it at ss and ff (direct runs), so the DLL's configuration would need about 2,800 CPU s at three corners against its 2,500. The whole deck runs at tt alone in CI (``make dll-whole`` runs it at another corner), and the rows that it alone measures stand open at ss and ff. A 2 ps step cap in place of 1 ps cut the time points by 40% but not the CPU.
- **Pump current.** The plan sized the DLL's loop for Icp near 25 uA, but the DLL instantiates the PLL's pump unchanged at 50 uA, and the charge curves read 67 to 82 uA of charge gain at the lock points. The loop capacitor was sized from those measured gains and the measured Kd (39 to 83 MHz in the sampled model over the corners).
- **Lock at ff and 2.5 GHz.** At ff the band search leaves D at 0.69T at 2.5 GHz, the loop corrects 0.17 of the error a cycle, and the whole deck's corrections missed the model's by up to 55.3%, so it does not read locked there (direct run of `make dll-whole CORNER=ff`). It locks at 4.0 GHz at ff and at both rates at tt and ss.

### Behavioural loop and the swaps

The first loop was closed on behavioural blocks (`benches/aids/dll_behavioural.sp`: a fitted line, XSPICE start gates and detector, a B-source pump at 80 uA and a one-pole regulator at 300 MHz). It locked from D(vmid) = 0.55T and 0.85T at 2.5 and 4.0 GHz, and with the start gates bypassed it slid to 0.083 of its start delay (a false lock). Each block was then swapped for its transistors one at a time at tt and 4.0 GHz from 0.85T, with skews taken at the taps (runs of the swap decks, outside CI). Every swap locked.

| Swap | Cycles to 1 ps | Settled skew | What moved |
|---|---|---|---|
| none | 45 | -0.06 ps | |
| detector | 39, from a pump enabled after the first REF edge | -0.59 ps | The detector comes up with DN set. Its net pulse is 1.1 to 1.25 times the skew, since the reset pulse shortens as the skew grows. |
| pump at code 16 | 184 | -0.68 ps | The charge per pulse came to about 40 uA against the deck's 80 uA, and the parked replica adds about 0.11 pF, so the share corrected per cycle fell from 0.069 to 0.027. A small net UP charge at zero skew leaves FB 0.68 ps early. |
| start gates | 51 | -0.45 ps | FB's gate is 0.31 ps slower than REF's, because fb also drives the REF gate's arm input. |
| line, band 5 from 0.95T | 25 (30 behavioural) | +0.49 ps | The regulator rings near 0.7 GHz where the deck has one pole at 300 MHz, so the skew overshot to +13.2 ps. Kd near lock was 1.26 ns/V against the deck's 1.2 ns/V. |

The behavioural pump's 80 uA is about twice the transistor pump's charge gain at code 16, so the behavioural loop runs about 2.5 times faster than the transistor loop. The dll bench sizes nothing from it: its sampled model takes the charge curve, Kd and the regulator's pole measured at the corner.
