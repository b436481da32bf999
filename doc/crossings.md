# Crossings of the ranges

CI runs every bench at tt, ss and ff, where process, supply, temperature and passives move together. We ran each block's shortest bench once more, outside CI, where they move apart: slow and cold, fast and hot at low supply, and the passives against the transistors. Every figure below is from the schematic (no block is drawn), with the diffusion estimate and 0.15 fF of wire on each local net.

## Conditions

The conditions are set through the environment, as `signoff sim --at` does, and `tools/spicerun.py` carries them into every deck. SIGNOFF_HEADER and SIGNOFF_NETLIST were unset. The written decks were read back for every run: each one carried the `.temp`, `vdd`, `rscale` and `cscale` of its condition (for example `build/crossings/sscold/bias/work/bias_check.sp` has `.temp 0.0`, `vdd=0.665`, `rscale=1.2`).

| Condition | Environment | Models | VDD | Temperature | rscale, cscale |
|---|---|---|---|---|---|
| ss cold | `SIGNOFF_CORNER=ss SIGNOFF_TEMP=0` | SS | 0.665 V | 0 °C | 1.2, 1.2 |
| ff hot | `SIGNOFF_CORNER=ff SIGNOFF_TEMP=105 SIGNOFF_VDD=0.665` | FF | 0.665 V | 105 °C | 0.8, 0.8 |
| ss passives | `SIGNOFF_CORNER=ss SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8` | SS | 0.665 V | 105 °C | 0.8, 0.8 |
| ff passives | `SIGNOFF_CORNER=ff SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2` | FF | 0.735 V | 0 °C | 1.2, 1.2 |

Each run is `build/crossings/run.sh CONDITION TAG COMMAND`, which sets the environment, runs the command with its output in `build/crossings/CONDITION/TAG/` (the bench's own `--dir` is the `work` folder there) and records the CPU time of the command and its children, the commit and the checksums of `ip/*.sp` before and after. A few reference runs at the plain corners were made the same way, under the condition names ss, ff and tt.

## Tree

The runs took place from 01:35 to 02:47 UTC. The commit moved from a21aa7c through 3ccc043 and 0280dd3 to 592185b while they ran, and none of these commits touched `ip/` or changed a bench that had already run (the iq and pump benches were first added by 0280dd3 and 592185b, and ran after that). `git status --short ip/` was empty before and after every run, and the checksums of all nine files in `ip/` were the same in every run, so no block changed while we ran. The working tree had uncommitted changes to `benches/model.py`, `benches/loop.py` and, from 02:37, `benches/blocks.py`, and an untracked `benches/budget.py` (the noise budget, which the model bench calls). The iq runs imported `loop.py` as it stood from 02:25, and the pump runs `blocks.py` as it stood from 02:37. `budget.py` was edited until 02:25, while the model runs took place (02:00 to 02:25), so the RJ figures below are indicative only. No other bench script changed during the runs.

## Benches

We took the shortest bench that exercises each block at its operating points.

| Block | Bench | Reason |
|---|---|---|
| Bias | `bias_check.py` | the only bias bench, 45 s |
| Regulator | `supply.py` | `regulator.py` holds the measurements but has no command, and the supply bench runs it with the ring as load (135 s) |
| Ring | `startup.py`, and `vco.py` at the two temperature crossings | start-up at both end bands (150 s); range and vmid rows (400 to 500 s) |
| Buffers | `buf_dr5.py`, and `iq.py` at the two temperature crossings | the DR-5 points, 17 s for two, with extra points through `build/crossings/buf_low.py`; the iq bench (130 s) landed in 0280dd3 while we ran |
| Divider | `divstop.py`, `div_check.py` | divstop for its row (36 s), div_check for counting at the ring's top frequency |
| PFD | `pfd_check.py` | the only PFD bench |
| Pump | `cp_check.py`, `trim.py`, and `pump.py` at the two temperature crossings | currents, trim span, leakage and preset (60 s); the trim search (30 s); the pump bench (300 to 360 s) landed in 592185b while we ran |
| Filter and loop | `model.py` | bandwidth, peaking, jitter and lock time, which the passives move most |

The divider, the PFD and the buffers hold no design resistor or capacitor, so the passives crossings leave them as at the plain corner and were not run there. The vco and start-up benches were not run at the passives crossings either. The band capacitors scale with cscale, so ss with cscale 0.8 raises the ring's frequencies and ff with cscale 1.2 lowers them, and each moves away from the range row it is closest to (the highest band at vmid at ss, the lowest band at vmid at ff). The model bench's own band table at vmid bears this out: bands 0 and 15 run at 1.42 and 4.69 GHz at ss passives and at 1.60 and 6.65 GHz at ff passives, inside both vmid rows. Start-up is slowest in band 0 at ss (0.98 GHz at ss cold), and band 0 runs faster than that at both passives crossings.

## Results

Commands are given without the common part `.venv/bin/python benches/` and `--dir build/crossings/CONDITION/TAG/work`. CPU is the command's own user and system time with its children, in seconds.

| Block | Command | Condition | Figures | Verdict | CPU |
|---|---|---|---|---|---|
| Bias | `bias_check.py --corner ss` | ss cold | icp 7.65 uA, ireg 7.57 uA, taps 0.334, 0.428, 0.523 V, off 0.05 and 0.06 nA, start 1.49 ns | pass | 47 |
| Bias | `bias_check.py --corner ff` | ff hot | icp 15.60 uA, ireg 15.28 uA, taps 0.334, 0.429, 0.523 V, ireg off 7.27 nA | fails its own checks (7 to 13 uA, 5 nA off) | 47 |
| Bias | `bias_check.py --corner ss` | ss passives | icp 16.09 uA, ireg 16.41 uA, ireg off 4.93 nA | fails its own check (7 to 13 uA) | 44 |
| Bias | `bias_check.py --corner ff` | ff passives | icp 6.93 uA, ireg 6.63 uA | fails its own check (7 to 13 uA) | 41 |
| Bias | `bias_check.py --corner ss`, `--corner ff` | ss, ff | icp 10.34 and 12.03 uA, ireg off 4.93 and 0.07 nA | pass (reference) | 47, 41 |
| Regulator | `supply.py --corner ss` | ss cold | shift 0.025%, pole 268 MHz, PSRR 57.1 dB, OTA noise 3.64 nV/rtHz | pass (supply_step) | 131 |
| Regulator | `supply.py --corner ff` | ff hot | shift 0.017%, pole 488 MHz, PSRR 54.0 dB, 3.76 nV/rtHz | pass (supply_step) | 138 |
| Regulator | `supply.py --corner ss` | ss passives | shift 0.023%, pole 386 MHz, PSRR 54.4 dB, 3.97 nV/rtHz | pass (supply_step) | 142 |
| Regulator | `supply.py --corner ff` | ff passives | shift 0.059%, pole 316 MHz, PSRR 52.9 dB, 3.47 nV/rtHz | pass (supply_step) | 140 |
| Ring | `startup.py --corner ss` | ss cold | band 0 steady 10.1 ns after rst (0.98 GHz), band 15 after 2.8 ns (4.60 GHz) | pass (ring_startup) | 147 |
| Ring | `startup.py --corner ff` | ff hot | band 0 after 4.1 ns (2.25 GHz), band 15 after 1.7 ns (6.61 GHz) | pass (ring_startup) | 167 |
| Ring | `vco.py --corner ss` | ss cold | fmin 0.390, fmax 7.215 GHz, at vmid 0.975 and 4.603 GHz, overlap 78.6%, Kvco 27.1 GHz/V (band 15) | pass (range rows, vmid rows, overlap) | 497 |
| Ring | `vco.py --corner ff` | ff hot | fmin 1.236, fmax 9.041 GHz, at vmid 2.252 and 6.623 GHz, overlap 83.0%, Kvco 18.1 GHz/V (band 10) | pass (range rows, vmid rows, overlap) | 415 |
| Ring | `vco.py --corner ss`, `--corner ff` | ss, ff | fmin 0.548 and 0.885, fmax 6.578 and 10.079 GHz, at vmid 1.031 and 4.662 GHz (ss), 2.169 and 6.678 GHz (ff) | pass (reference) | 321, 448 |
| Buffers | `buf_dr5.py --points ss ss_top` | ss cold | ck_div toggles at 4.4 and 7.3 GHz, ck_i edges 11.8 ps, ck_div 3.9 ps, I/Q 90.0° | pass | 17 |
| Buffers | `buf_low.py ss 0.55 7.94` | ss cold | ck_div toggles at 7.94 GHz, ck_i 11.8 ps, I/Q 90.0° | pass | 8 |
| Buffers | `buf_low.py ss 0.35 1.97` | ss cold | ck_div toggles, p0 to ck_i 188 ps (142 ps at ss) | pass | 6 |
| Buffers | `buf_low.py ss 0.40 2.5` | ss cold | ck_div toggles, p0 to ck_i 109 ps | pass | 9 |
| Buffers | `buf_low.py ss 0.35 2.5` | ss cold | ck_div and ck_i stop (they run at ss) | fails, at a point the ring can't reach | 9 |
| Buffers | `buf_dr5.py --points ff ff_top` | ff hot | ck_div toggles at 2.5 and 11.4 GHz, p0 to ck_i 98 ps at 0.35 V, ck_i edges 8.8 ps, I/Q 90.0° | pass | 17 |
| Buffers | `iq.py --corner ss` | ss cold | I/Q spacing error 1.25 ps worst of 16 seeds (seed 7), band 15 at 0.428 V | pass (iq_spacing) | 134 |
| Buffers | `iq.py --corner ff` | ff hot | 0.81 ps worst of 16 seeds (seed 7), band 10 at 0.446 V | pass (iq_spacing) | 126 |
| Divider | `divstop.py --corner ss` | ss cold | 0 FB edges with the clock held high and low | pass (div_clockless) | 36 |
| Divider | `divstop.py --corner ff` | ff hot | 0 FB edges | pass (div_clockless) | 36 |
| Divider | `div_check.py --corner ss` | ss cold | counts 10, 12, 14, 16 at 7.3 GHz, delay 42.3 to 42.6 ps | pass | 279 |
| Divider | `div_check.py --corner ss --ghz 7.94` | ss cold | counts every N at 7.94 GHz, delay 42.3 to 42.6 ps | pass | 291 |
| Divider | `div_check.py --corner ff` | ff hot | counts every N at 11.4 GHz, delay 33.4 to 33.6 ps | pass | 282 |
| PFD | `pfd_check.py --corner ss` | ss cold | overlap 23.4 ps, skew -0.02 ps, gain 1.29 and 1.05, peak 98.9% of VDD, signs right | pass | 144 |
| PFD | `pfd_check.py --corner ff` | ff hot | overlap 18.4 ps, skew -0.02 ps, gain 1.28 and 1.04, peak 99.5%, signs right | pass | 133 |
| Pump | `cp_check.py --corner ss` | ss cold | Iup 19.8, 19.1, 17.9 uA at 0.35, 0.45, 0.55 V, inside the trim span, leakage 0.11 nA, preset up 257 ns, preset down 1470 ns | fails (preset down over 1024 ns, Iup 10%) | 62 |
| Pump | `cp_check.py --corner ff` | ff hot | Iup 42.0, 40.5, 36.7 uA, inside the span (code 0 gives 32.8 uA at 0.55 V), leakage 6.2 nA, preset up 217 ns, preset down 359 ns | fails (Iup 10% only) | 60 |
| Pump | `cp_check.py --corner ss` | ss passives | Iup 42.2, 40.7, 35.8 uA, inside the span, leakage 2.4 nA, preset up 239 ns, preset down 444 ns | fails (Iup 10% only) | 57 |
| Pump | `cp_check.py --corner ff` | ff passives | Iup 18.9, 18.1, 17.2 uA, inside the span, leakage 0.19 nA, preset up 78 ns, preset down 1288 ns | fails (preset down over 1024 ns, Iup 10%) | 58 |
| Pump | `cp_check.py --corner ss`, `--corner ff` | ss, ff | Iup 27.7 uA at 0.35 V (ss), 29.6 to 32.2 uA (ff), preset down 873 and 567 ns | fail (Iup 10% only, reference) | 58, 53 |
| Pump | `pump.py --corner ss` | ss cold | spur -88.5 dBc worst of 10 seeds (seed 4), Icp 8.8 to 29.2 uA over seeds, leakage 0.11 nA, band 14 at 0.460 V | pass (reference_spur) | 358 |
| Pump | `pump.py --corner ff` | ff hot | spur -92.7 dBc worst of 10 seeds (seed 4), Icp 25.6 to 54.6 uA over seeds, leakage 8.1 nA, band 10 at 0.446 V | pass (reference_spur) | 296 |
| Pump | `trim.py --corner ss` | ss cold | code 15, residual 0.61% | pass | 32 |
| Pump | `trim.py --corner ff` | ff hot | code 11, residual 1.94% | pass | 29 |
| Filter, loop | `model.py --corner ss` | ss cold | bandwidth 12.67 to 14.42 MHz, peaking 0.43 dB, RJ 2.36 ps, Icp 18.9 uA, lock 3.13 us | pass (stretch lock row missed, as at every corner) | 432 |
| Filter, loop | `model.py --corner ff` | ff hot | 15.47 to 16.22 MHz, 0.67 dB, RJ 1.74 ps, Icp 40.5 uA, lock 3.13 us | pass (as above) | 484 |
| Filter, loop | `model.py --corner ss` | ss passives | 16.53 to 17.86 MHz, 0.65 dB, RJ 1.80 ps, Icp 40.9 uA, lock 3.13 us | pass (as above) | 443 |
| Filter, loop | `model.py --corner ff` | ff passives | 12.57 to 14.42 MHz, 0.43 dB, RJ 2.59 ps, Icp 18.1 uA, lock 3.13 us | pass (as above) | 623 |

The model's RJ is the estimate of the uncommitted noise budget, from device noise and simulated sensitivities. Its row (random_jitter) is still on the pending list. The cold start's 3.13 us is the same as at the plain corners in CI, against the 3 us of a stretch row.

No project or specification row failed at any crossing. Three bench checks failed there that hold at the plain corners: the preset's downward step, the bias current window and the bias off current. The pump's 10% check on Iup fails at ss and ff already, and the crossings only widen it.

## Findings

### The preset is too slow downward

At ss cold the preset took 1470 ns to bring VCTRL from 0.55 V to within 5 mV of 0.35 V, and at ff passives 1288 ns, against the 1024 ns (PRESET_CYCLES) that the controller waits. At ss it takes 873 ns, and upward steps take at most 257 ns everywhere. Between 0.50 and 0.40 V VCTRL fell at 0.118 V/us at ss cold against 0.181 V/us at ss. With C1 and C2 at 207 pF that is 24.5 uA against 37.5 uA. The step down is slewed by the 40 uA sink Nsk, which mirrors the pump bias, so it follows the bias current (7.65 uA at ss cold, 6.93 uA at ff passives) and the C1 spread together.

A copy of the netlist with the sink doubled (Nsk 1600 fins, its switch Nsq 64 fins) and the output device doubled with it (Npo 512 fins, the same current density), with the diffusion of `dump` and `sq` raised to match, is in `build/crossings/fix/sink2x.sp`. With it cp_check reads:

| Condition | Preset down, now | Preset down, doubled sink | Preset up, doubled sink | Leakage, doubled sink |
|---|---|---|---|---|
| ss cold | 1470 ns | 617 ns | 89 ns | 0.11 nA |
| ff passives | 1288 ns | 547 ns | 73 ns | 0.19 nA |
| ss | 873 ns | 300 ns | 180 ns | 2.9 nA |
| ff | 567 ns | 238 ns | 33 ns | 0.19 nA |
| ff hot | 359 ns | 124 ns | 107 ns | 6.1 nA |
| tt | not run | 341 ns | 51 ns | 0.15 nA |

The error after preset stayed within 0.6 mV (0.8 mV without the change). The DN currents with preset off moved by at most 0.17 uA, under half a trim LSB at every condition (0.12 uA against an LSB of 0.29 uA at ss cold). The doubled output stage has not been checked for ringing beyond the settling figures above.

### The bias current spreads 2.4 times

The beta multiplier gave 6.93 uA at ff passives and 16.09 uA at ss passives, and bias_check expects 7 to 13 uA. The current rises about 1.3 times from 0 to 105 °C at both process corners (7.65 against 10.34 uA at ss, 12.03 against 15.60 uA at ff), so the core behaves more like a PTAT source than the 1/R reference that `ip/bias.sp` describes. It also goes as R to the power -1.1 to -1.4 (10.34 to 16.09 uA at ss, 12.03 to 6.93 uA at ff), a little steeper than 1/R. Hot with low R (ss passives, ff hot) and cold with high R (ff passives, ss cold) stack the two.

The pump current follows it (Icp 18.1 to 40.9 uA in the model runs), but the loop rows hold, because the ring's gain is lowest where the pump is strongest (Kvco at N = 16 is 18.2 and 18.6 GHz/V at ff hot and ss passives, against 21.2 and 25.2 GHz/V at ss cold and ff passives), and R·Icp changes less than Icp. Bandwidth stays within 12.57 to 17.86 MHz and peaking under 0.7 dB at every crossing. The pump's own check (Iup within 10% of 25 uA) already fails at ss and ff with this bias.

With the block off at ff hot the regulator mirror output N6 leaks 7.27 nA into ireg, against the bench's 5 nA. At ss it leaks 4.93 nA. A rerun of the deck with the bias nodes written out showed pbias within 0.1 mV of VDD, so the leak is N6's own subthreshold current at zero gate drive with 0.63 V across it. A series PMOS switch between N6 and ireg, gated by enable_b, was tried on copies of the netlist (`build/crossings/fix/ireg_switch*.sp`):

| Switch | ireg off, ff hot | ireg on, ff hot | ireg on, ss cold |
|---|---|---|---|
| none | 7.27 nA | 15.28 uA | 7.57 uA |
| 8 fins, 21 nm | 5.49 nA | 15.11 uA | not run |
| 8 fins, 84 nm | 3.44 nA | 14.82 uA | 7.44 uA |

The short switch leaks nearly as much as N6, so it has to be long. The 84 nm switch costs 3% of ireg at ff hot through its drop, which puts ireg 5% under icp there against 2% now, so a wider switch may be the better choice.

### The ring crosses over near vmid

The ring runs faster cold at the top of the window, 7.215 GHz in band 15 at 0.55 V at ss cold against 6.578 GHz at ss (vco reference runs on this tree). At 0.35 V it is slower cold (0.390 against 0.548 GHz in band 0), and the two cross near vmid (4.603 against 4.662 GHz in band 15). At ff the same holds the other way round: hot is slower at the top (9.041 against 10.079 GHz) and faster at vmid, where the lowest band reads 2.252 GHz against 2.169 GHz, 7% under the 2.425 GHz of range_low_vmid. The top frequencies in div_check and buf_dr5 (7.3 GHz at ss) are band 15 at ss plus 10%, which is only 1.2% above the ring at ss cold. Both blocks passed at 7.94 GHz (band 15 at ss cold plus 10%), so only the benches' points are short.

### The buffer at the bottom of the window

At ss cold the buffers stop at VREG 0.35 V with 2.5 GHz phases, where they run at ss. The ring can't reach that point, since band 15 gives 1.97 GHz at 0.35 V at ss cold, and at 1.97 GHz the buffers run with 188 ps from p0 to ck_i (142 ps at ss). At 0.40 V and 2.5 GHz they run with 109 ps.

## Outcome

- The preset's sink and output device were doubled as tried above. The case stays in CI as the project row preset_crossing (`benches/preset.py`), which repeats the step at each corner and at its slowest crossing.
- The bias spread and the ireg leak at ff hot stand in the pending list as crossing_bias. The loop rows hold at every crossing.
- The top test frequency at ss of div_check and buf_dr5 went to 7.94 GHz, band 15 at ss and 0 C plus 10%.

## CPU

The 59 runs under `build/crossings/` took 7973 CPU seconds in all: the crossing runs in the table, the reference runs at ss, ff and tt, the preset step alone, and the trial netlists for the preset sink and the ireg switch (with a rerun of the ff hot bias deck that writes out pbias).

## After the preset fix

The preset's sink and output device were doubled in ip/cp.sp after these runs. The preset bench (`benches/preset.py`, now a project row run by CI at every corner) repeats the step from 0.55 V down to 0.35 V at the corner and at its slowest crossing. It read 341 ns at tt, 300 and 617 ns at ss and at ss with 0 C, and 238 and 547 ns at ff and at ff with rscale and cscale at 1.2, against the 1024 ns of the controller's preset (direct runs of the bench on the changed netlist, 9 to 21 CPU s each). The other blocks were not rerun after this change.

## On the wide bias, the 50 uA pump and the re-centred ring

The bias, pump, filter and ring were all redesigned after the runs above (the review of the calibrated loop, whose moves are in the failures notes), so we ran the crossings again for the blocks that moved. Every figure is from the schematic.

| Block | Run | Condition | Figures | Verdict |
|---|---|---|---|---|
| Bias | operating points of the bias block on the netlist of d5f169d | ss cold, ff hot, ss passives, ff passives | icp 7.61, 15.99, 16.14 and 7.63 uA, icp·rscale 9.1 to 12.9 uA, off leakage at most 0.18 nA (7.3 nA before) | the design aid's 7 to 13 uA window still fails at ff hot and ss passives, no row depends on it |
| Regulator | operating points with 1 mA of load at VCTRL 0.55 V, same netlist | ss, ff hot, ss passives | VREG 9.0, 11.9 and 15.6 mV above VCTRL | recorded, no row depends on it |
| Filter, loop | `model.py` on the blocks of 1792772 (decks read back: R1 490 Ohm, C1 380 pF, C2 3.2 pF, pump diode 400 fins) | ss cold | bandwidth 8.72 to 10.39 MHz, peaking 0.56 dB, RJ 2.231 ps, band 15 for N = 16, lock 2.81 us | pass |
| Filter, loop | same | ff hot | 12.57 to 14.22 MHz, 0.84 dB, RJ 1.599 ps, band 11, lock 2.81 us | pass |
| Filter, loop | same | ss passives | 11.92 to 13.26 MHz, 0.88 dB, RJ 1.708 ps, band 14, lock 2.81 us | pass |
| Filter, loop | same | ff passives | 8.20 to 10.30 MHz, 0.58 dB, RJ 2.003 ps, band 11 | the band check fails, the rows hold |
| Pump, filter | `preset.py` on the same blocks | ss cold, ff passives (each with its plain corner) | preset down 877 ns and 682 ns, against 1024 ns | pass (preset_crossing) |

Bandwidth, peaking and RJ are the worst of the nominal netlist and ten mismatch seeds, and RJ is an estimate from device noise and simulated sensitivities. At ff with the passives at 1.2, 4.0 GHz falls midway between bands 10 and 11. The controller keeps band 10 on the tie and its real-number cold start locks there, while the benches' nearest-frequency search takes band 11, so the model bench's band check stops it before the cold start. The rows were read in band 11 and not in band 10. The case stands in the pending list as crossing_band.
