# julep-clock

julep-clock is clocking IP for the die-to-die link of a chiplet accelerator. It is an integer-N, supply-regulated ring PLL on ASAP7 LVT FinFETs that multiplies a 250 MHz reference by N = 10, 12, 14 or 16 and delivers quadrature clocks from 2.5 to 4.0 GHz to the link's serializer. Its charge pump calibrates itself: a replica of the pump's UP source and DN sink integrates on a small node, a clocked comparator reads the sign of the mismatch, and the controller steps a 5-bit DN trim code until the decision toggles, once at vmid before lock and again at the live VCTRL after lock.

The design is pre-layout, on the kit's predictive BSIM-CMG models in ngspice, at 0.7 V ±5% and 0 to 105 °C. Every source and drain net carries a diffusion capacitance of 0.035 fF a fin (`ip/junction.inc`), because the kit's cards have none.

```
 REF --+--> [pfd] --UP/DN--> [cp] --VCTRL--+-- [lf] 490 Ohm + 380 pF || 3.2 pF, preset from a bias tap
       |      ^               ^  ^          |
       |      |FB       trim  |  | replica  v
       |    [div] <--+        |  +-- cmp    [reg] 5T OTA + PMOS pass --VREG--> [ring] 4 stages, 8 phases
       |  /2, /5..8  |        |                                                  | band[3:0]
       |             +------------------------- [buf] <------------------------ +
       |                      |                   | ck_i ck_q ck_ib ck_qb
       +--> julep_ctrl (RTL) -+ bias_en reg_en ring_rst band trim nsel preset cal      [bias] beta multiplier, taps
```

Every block is one hand-written SPICE subcircuit in `ip/`, and `ip/pll.sp` only connects them. The controller `julep_ctrl` is synthesisable SystemVerilog in `rtl/`. The block ports are listed in `doc/ports.md`, and the controller's registers and sequence in `doc/controller.md`.

## Results

The figures below come from CI's `signoff run signoff/julep.toml` on commit 081b61f (`.ci/run` in a fresh clone), which ended SIGNOFF PASS with all four faults caught. That run took 7368 CPU s with its fault reruns (78 minutes on 8 cores with two benches at once), of which the loop bench took 2625 s over its three corners. The datasheet (`doc/datasheet.md`) gives every row with its margin. The circuit figures are from the schematic (no block is drawn). Each row names its bench, and the loop rows also name the run within the bench. Bands are searched at the bias block's vmid tap (0.4509, 0.4285 and 0.4735 V at tt, ss and ff), where the controller searches, and every bench that uses the N = 16 band checks it against the real-number cold start. Random jitter and the figure of merit are estimates from device noise and simulated sensitivities.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest band at 0.35 V | at most 2.5 GHz | 0.570 | 0.489 | 0.792 | vco bench |
| Highest band at 0.55 V | at least 4.0 GHz | 8.64 | 6.87 | 10.40 | vco bench |
| End bands at the vmid tap | at most 2.425, at least 4.12 GHz | 1.318, 5.805 | 0.830, 4.412 | 2.268, 7.791 | vco bench |
| Band overlap | at least 25% | 82.2% | 77.4% | 85.3% | vco bench |
| Kvco at 4 GHz and vmid | (sizes the filter) | 24.7 GHz/V | 18.9 GHz/V | 22.5 GHz/V | vco bench |
| Supply step of ±5% | at most 0.5% | 0.017% | 0.061% | 0.026% | supply bench |
| Regulator pole, DC PSRR | (plan: 150 MHz, 35 dB) | 390 MHz, 69.3 dB | 234 MHz, 54.0 dB | 630 MHz, 56.1 dB | supply bench |
| OTA input noise, 1 to 125 MHz | (plan: 5 nV/rtHz) | 3.37 | 4.29 | 2.89 | supply bench, .noise |
| Pump current at vmid over mismatch | (review: within ±10%) | 47.9 to 52.6 uA, 5.8% | 52.8 to 56.8 uA, 4.9% | 54.7 to 60.5 uA, 6.4% | pump bench, 10 mismatch seeds |
| Reference spur after trim | at most -35 dBc | -101.0 dBc | -97.3 dBc | -106.8 dBc | pump bench, worst of 10 mismatch seeds |
| I/Q spacing, untrimmed, at 4.0 GHz | at most 3 ps | 1.18 ps | 1.37 ps | 0.95 ps | iq bench, worst of 16 mismatch seeds |
| Loop bandwidth over N | 4 to 25 MHz | 9.80 to 12.18 | 10.44 to 12.33 | 9.07 to 10.27 | model bench, sampled model, worst of nominal and 10 seeds |
| Peaking over N | at most 1.5 dB | 0.69 | 0.49 | 1.08 | model bench, sampled model, worst of nominal and 10 seeds |
| Random jitter, 1 to 125 MHz at 4.0 GHz | at most 4 ps | 2.00 ps | 1.77 ps | 1.71 ps | model bench, noise budget, worst seed (estimate) |
| Random jitter by source: VCTRL line, ring, pump | | 1.91, 0.56, 0.09 ps | 1.65, 0.62, 0.09 ps | 1.65, 0.40, 0.08 ps | model bench, noise budget, worst seed (estimate) |
| Pump gain near balance, DC Icp | | 76.9, 51.3 uA | 88.2, 54.8 uA | 85.6, 58.9 uA | model bench, charge curve, no mismatch |
| Cold start to lock, N = 10 to 16 | stretch, 3 us | 2.68 us | 2.68 us | 2.81 us | model bench, real-number models around the RTL |
| Lock on transistors, N = 16 | locked | locked, worst miss 12.5% | locked, 7.9% | locked, 9.5% | loop bench, ten-cycle run from a 5 ps step |
| Static phase error | at most 10 ps | 0.28 ps | 0.15 ps | 0.14 ps | loop bench, ten-cycle run, fitted asymptote, mismatch seed 1 |
| Power at 4.0 GHz | at most 20 mW | 3.37 mW | 2.85 mW | 5.42 mW | loop bench, ten-cycle run |
| Figure of merit | stretch, at most -217 dB | -228.6 dB | | | loop bench, its own noise budget (2.03 ps, worst seed, estimate) with the ten-cycle power |
| Model against transistors | at most 20% | 2.4% | 3.5% | 2.2% | loop bench, settling run against the sampled model |
| First band count after power-on from 0 V, VCTRL off the tap | no edge off, at most 5 mV | | 12 (12.24 held), 0.20 mV | | poweron bench, `make poweron` on 43b8d39 (not in CI, for its CPU) |
| Ring start-up from VREG = 0, bands 0 and 15 | starts | 6.85, 2.07 ns | 10.78, 2.92 ns | 4.03, 1.44 ns | start-up bench |
| FB edges with the divider's clock held | none | 0 | 0 | 0 | divstop bench |
| Preset step down to vlow, corner and its slowest crossing | at most 1024 ns | 462 ns | 877 ns | 682 ns | preset bench |
| Logic bench failures, cases | 0, at least 8 | 0 of 44 | | | rtl bench (Icarus and Verilator) |
| Outputs unknown after reset | 0 | 0 | | | rtl bench, Icarus reset test |
| Setup and hold slack, slow and fast Liberty with 5% derate | at least 0 ps | 443.7, 19.4 ps | | | flow bench, routed controller (OpenROAD) |
| Violations after detailed routing | none | 0 | | | flow bench |

The figure of merit takes the worse of two jitter estimates made by the loop bench's own noise budget at tt, one with the pump's gain without mismatch and one with the worst of ten mismatch seeds, so no helpful seed sets it.

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench kicks p0 of the running ring in one transient for its impulse sensitivity, takes the drain noise of the node's devices from .noise at 16 bias points of the cycle, and adds the filter resistor, the regulator's input noise and the pump's current noise through the sampled loop. The divider and REF path are a coarse kT/C estimate, and the reference source is taken at -150 dBc/Hz. `make budget CORNER=tt` prints each source's share and draws the plot below. Bandwidth, peaking and jitter are the worst of the netlist without mismatch and ten mismatch seeds, each seed with its own trim code and pump current.

The four faults of the configuration are each caught: with C1 a decade small the model bench's peaking, with the lock detector sampling on the rising REF edge the logic bench's swept-skew case, with the replica's precharge switch on the replica source the pump bench's spur, and with the post-tree hook of the flow left out (no repair after the clock tree) the flow's hold slack.

With every wire load doubled (0.3 fF in place of 0.15 fF, `make wireload2x`, the table in `doc/wireload2x.md`, run on the benches and netlists of ea96ff4 against CI's run of that commit) every row still holds at every corner. The smallest margins move little: the ff lowest band at vmid stays at 2.268 GHz against 2.425, the ss highest band at vmid goes from 4.41 to 4.39 GHz against 4.12, the ff peaking from 1.08 to 1.05 dB against 1.5, the ss preset stays at 877 ns against 1024, and the tt static phase error from 0.30 to 0.44 ps against 10. The loop still locks at every corner, with worst correction misses of 14.2%, 13.2% and 8.2% at tt, ss and ff.

The loop bench of CI is the specification's two runs. The settling run keeps the transistor bias, regulator, PFD, pump and filter around a ring, buffer and divider fitted to the bench's own transistor ring runs, starts from a 40 ps step and lasts five R·C1. The ten-cycle run is the whole transistor deck started from the settled state. After a lead-in cycle REF steps 5 ps off the settled skew, each cycle's correction must match the sampled model's within 30%, and the static phase error is the fitted asymptote. One mismatch seed serves every run of the bench. The whole transistor loop from a 40 ps step is `make loop`, whose last results (`doc/loop_results.md`, commit 0d0ea60) predate the current bias, pump, filter and ring. The crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors) are in `doc/crossings.md`, and the power-on run from 0 V at ss in `doc/poweron.md`. The search waits 16 REF cycles after each band change before it counts, which that run showed to be enough from the ring's release.

The controller goes through the kit's stock OpenROAD flow (`make flow`, `doc/flow.md`), synthesised at the slow corner and timed at the slow and fast Liberty corners with a 5% derate. The routed block is below.

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Model against the settling run at tt](doc/agreement_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

![Routed julep_ctrl](doc/julep_ctrl_routed.png)

The plots are made by `make plots` from the vco bench, the loop bench's settling run and the model bench's noise budget at tt in CI's run of 081b61f, and the routed controller by `$PYTHON_EXE flow/plot.py --dir` from the flow's GDS of that run.

## Deskew DLL

The deskew DLL is the receive-side IP of the same link. It locks an eight-stage delay line to one period of the forwarded clock, so its taps are eight phases 45° apart from 2.5 to 4.0 GHz, and two phase interpolators place one lane's sampling clocks in steps of T/64. The line's supply is regulated from VCTRL by a second instance of the PLL's regulator, and the PLL's detector and self-calibrated pump drive a single loop capacitor. REF is the line's own input tap t0 and FB its last tap t8, both restored to VDD and passed through identical start gates, so the loop locks t8 − t0 to one period and never pairs an input edge with the line edge it caused.

```
 pad --[rxbuf]--ck--> [dline] t0 .. t8 (restored) --t0--> [dstart] --ref--> [pfd] --UP/DN--> [cp] --VCTRL--+-- [dcap]
          |                | band[2:0]        |  --t8--> [dstart] --fb---^            trim ^  ^ replica |
          |                |                  |                                            |  +-- cmp   v
          |                |                  +--> [psmp] early[3:0], vwin[1:0]     [reg] --VREGD--> dline
          |                +--> [pi] x2 code_i, code_q --> ck_i ck_ib ck_q ck_qb --> [smp] x4 <-- data pad
          +--ckd--> [div] /16 --> ck_ctrl                                                           [bias]
```

Every block is one SPICE subcircuit in `ip/` (rxbuf, dline, dstart, psmp, pi, smp, dcap), and `ip/deskew.sp` only connects them with the PLL's bias, reg, pfd, cp and div. Its configuration is `signoff/deskew.toml`, which includes the locked `signoff/deskew.limits.toml`. The controller is not written yet, so the dll bench drives the start itself: bias, the regulator with VCTRL preset at vmid, the band that the controller's rule picks from the line's band table, and the pump trim at vmid.

The dll bench takes the two-run form. A settling run closes the loop on the transistor bias, regulator, detector, pump, capacitor and start gates around a line fitted at the corner, from the band search's start state. The whole transistor DLL (every block, with both interpolators, four data samplers and a 1010 lane) then starts 10 ps above the settled delay, and its ten judged cycles must follow the sampled model (`model/dsampled.py`).

The figures below are from the schematic, in direct runs of this commit's benches on the working tree: `benches/line.py --corner C` for the line, `benches/dll.py --corner tt` for the dll bench as CI runs it, and `benches/dll.py --whole --corner C` (`make dll-whole`) at ss and ff, where CI leaves the whole deck out to hold the DLL's configuration within its CPU budget. The loop bandwidth is the sampled model's, fitted from the charge curve, Kd and regulator pole that the dll bench measures, and is not the row of the DLL's model bench, which is not built yet.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Shortest line delay | at most 225 ps | 106.3 | 142.8 | 81.6 | line bench |
| Longest line delay | at least 440 ps | 931.4 | 1243.7 | 569.8 | line bench |
| Rates from 2.5 to 4.0 GHz with no band bracketing T (DL-1) | | 0 | 0 | 0 | line bench, `bracket_misses` |
| Band picked, start error at vmid, 2.5 and 4.0 GHz | | 2, -10.7%; 5, -6.6% | 4, -0.9%; 7, -22.5% | 0, -30.9%; 2, -7.7% | dll bench |
| Kd at lock, 2.5 and 4.0 GHz | | 2.33, 1.39 ns/V | 1.95, 1.45 ns/V | 2.89, 1.35 ns/V | dll bench, line fit |
| Loop bandwidth, 2.5 and 4.0 GHz | (5 to 100 MHz) | 45.2, 42.1 MHz | 38.9, 47.7 MHz | 82.8, 57.5 MHz | dll bench, sampled model |
| Lock on transistors, 2.5 and 4.0 GHz | locked | yes, yes | yes, yes | no, yes | dll bench, whole deck |
| Worst correction miss against the model, 2.5 and 4.0 GHz | (lock needs at most 30%) | 25.4%, 14.6% | 23.7%, 27.0% | 55.3%, 29.3% | dll bench, whole deck |
| Static phase error, worst of 2.5 and 4.0 GHz | at most 2 ps | 0.48 ps | 1.67 ps | 0.77 ps | dll bench, whole deck |
| Power at 4.0 GHz | at most 5 mW at tt | 2.72 mW | 1.97 mW | 3.58 mW | dll bench, whole deck |
| Model against the settling run | within 20% | 46.0% | 28.8% | 13.9% | dll bench, settling run |

The whole deck holds every DLL block on transistors, with one mismatch seed, both interpolators at codes 0 and 16, the four data samplers on a 1010 lane and the window comparators on the controller's clock. Its two runs take 611 of the dll bench's 885 CPU s at tt, and the bench takes 255 and 277 CPU s without them at ss and ff. The settling run corrects more slowly than the sampled model at 4.0 GHz (tt), so the model's agreement is open. The rows that no bench measures yet stand in `signoff/pending` under `deskew:`.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog 13, Verilator 5.046, the ASAP7 kit under `$PDK_ROOT`, and OpenROAD with Yosys and OpenROAD-flow-scripts (asap7 platform) at `$FLOW_HOME` for the controller's flow. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine:

```
make loop CORNER=ss  # the whole PLL on transistors at N = 16 (N is a make variable)
make bringup N=12    # bring-up C through DPI into a Verilator build of the RTL and block models
make test            # the project's tests; CI runs this, then signoff run
```

`make setup` makes the Python environment that both use, with the versions of numpy, scipy, matplotlib and pytest pinned in `requirements.txt` (scipy 1.18 returns NaN for the high-order step response that one model test compares against). Other targets:

| Target | What it runs |
|---|---|
| `make loop-two-runs CORNER=ss` | CI's loop bench: the settling run and ten cycles on transistors |
| `make model CORNER=ss` | block measurements, the sampled loop over N and the real-number cold start |
| `make vco CORNER=ff` | every band at 0.35, 0.45 and 0.55 V, range, overlap and Kvco |
| `make supply CORNER=ss` | regulator and ring with VDD stepped by ±5%, the regulator's pole, PSRR and noise |
| `make rtl` | logic bench, model checks, reset test and bring-up for each N |
| `make coldstart CORNER=ss N=16` | one real-number cold start with the parameter file of the corner |
| `make rnm-params CORNER=ss` | reruns the model bench and writes `tb/params/ss.txt` |
| `make startup`, `make divstop` | ring start-up from a supply ramp, divider with its clock held |
| `make dr5` | the buffers at the two review points of DR-5 |
| `make pump-offset CORNER=ss VCTRL=0.4725 CODE=12` | design aid: the REF-to-FB skew at which PFD and pump give no net charge |
| `make devices` | the device table in `doc/devices.md` |
| `make budget CORNER=tt` | the noise budget: each source's random jitter and `doc/phase_noise_tt.png` |
| `make wireload2x JOBS=8` | every corner bench again with the wire loads doubled, table in `doc/wireload2x.md` |
| `make poweron CORNER=ss` | bias, preset, regulator, ring, buffers and divider from 0 V to the first band count |
| `make flow` | julep_ctrl through the stock OpenROAD flow on asap7, slack at the slow and fast Liberty and route violations (`doc/flow.md`) |
| `make power CORNER=tt` | design aid: the supply power of each block in lock at 4.0 GHz |
| `make rows-table` | the rows table of `doc/datasheet.md` from the last signoff run |
| `make plots RUN=... RUN_NAME=...` | the PNG plots in `doc/` from the tt folders of one signoff run, each titled with that run |
| `make signoff` | `signoff run signoff/julep.toml`, every bench at tt, ss and ff |
| `make line CORNER=ss` | the DLL's line bench: band table at the corner's vlow, vmid and vhigh taps |
| `make dll CORNER=tt` | the DLL's dll bench: band pick, line fit, charge curve, settling run and the whole transistor DLL at 2.5 and 4.0 GHz |
| `make dll-behave CORNER=tt` | the DLL's behavioural first loop, with and without the start gates |
| `make deskew-signoff` | `signoff run signoff/deskew.toml` |


## Layout

| Folder | Contents |
|---|---|
| `ip/` | the PLL's eight blocks and its top level, the DLL's seven blocks and its top level, and the diffusion estimate |
| `rtl/` | julep_ctrl and its FB counter |
| `model/` | the sampled loop model (Python) and the real-number block models (SystemVerilog) |
| `tb/` | the logic bench, the reset test, the bring-up top and the model parameters of each corner |
| `sw/` | bring-up firmware and its Verilator harness |
| `benches/` | the sign-off benches with their decks, and `blocks.py`, the block measurements that the loop, model and pump benches share |
| `benches/aids/` | design aids outside sign-off: the block checks (`cp_check.py`, `pfd_check.py`, `div_check.py`, `bias_check.py`), the DR-5 buffer points, the pump balance, the trim search on its own, the per-block power bench and a behavioural loop deck |
| `tools/` | corner headers, ngspice runs, waveform measurements, plots, and the decks that benches and aids share: the pump fixture (`pumpdeck.py`), the divider deck (`divdeck.py`) and the trim search (`trimsearch.py`) |
| `tests/` | pytest tests; inputs in `tests/cases/`, deliberate test bugs in `tests/faults/` |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | device data, controller, design review, failures, loop results and plots |
