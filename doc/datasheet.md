# julep-clock datasheet

julep-clock is an integer-N PLL that makes the quadrature forwarded clock of a die-to-die link. A supply-regulated ring oscillator multiplies a 250 MHz reference by N = 10, 12, 14 or 16, so the four outputs run at 2.5, 3.0, 3.5 or 4.0 GHz, 90° apart. The charge pump trims its own DN current against its UP current: a replica branch integrates the mismatch, a clocked comparator reads its sign, and the controller steps a 5-bit code until the decision toggles, once before lock at vmid and once after lock at the live control voltage. The block diagram is in the README.

The IP has two parts. The analog macro `pll` (`ip/pll.sp`) holds the bias, regulator, ring, buffers, divider, PFD, pump and loop filter as hand-written SPICE. The controller `julep_ctrl` (`rtl/julep_ctrl.sv`) is synthesisable SystemVerilog that sequences start-up, detects lock and holds the APB registers.

The design is pre-layout, on the ASAP7 predictive LVT FinFET models (BSIM-CMG in ngspice 45). No analog block is drawn. Every source and drain net carries a diffusion estimate of 0.035 fF a fin (`ip/junction.inc`), every local net carries 0.15 fF of wire, and the resistors and capacitors are ideal with a ±20% spread over the corners.

## Operating conditions

| Condition | Value |
|---|---|
| Supply (VDD) | 0.70 V ±5% |
| Temperature | 0 to 105 °C |
| Reference | 250 MHz, CMOS levels |
| Division ratio N | 10, 12, 14, 16 |
| Output | four phases (I, Q, IB, QB) from 2.5 to 4.0 GHz |
| Load on each output | one serializer clock input (a kit INVx1_ASAP7_75t_L and wire, 10 fF) |

Every figure below comes from one of three corners, in which process, supply, temperature and the passives move together.

| Corner | Models | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | nominal |
| ss | SS | 0.665 V | 105 °C | +20% |
| ff | FF | 0.735 V | 0 °C | -20% |

The crossings of these ranges (slow and cold, fast and hot at low supply, passives against transistors) were run once outside CI and are in `doc/crossings.md`.

## Ports

### Analog macro `pll`

Digital controls swing between vss and vdd and are active high. Each one connects to the `julep_ctrl` output of the same name. The block ports are in `doc/ports.md`.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.70 V ±5% and ground |
| ref | in | 250 MHz reference, buffered inside the PFD |
| ck_i, ck_q, ck_ib, ck_qb | out | quadrature clocks to the serializer |
| fb | out | divided clock, to `julep_ctrl` fb |
| cmp_out | out | pump comparator decision, to `julep_ctrl` cmp_out |
| nsel0, nsel1 | in | division ratio, N = 10 + 4·nsel1 + 2·nsel0 |
| band0 to band3 | in | ring band, 15 is the fastest |
| trim0 to trim4 | in | DN current from 75% (code 0) to 125% (code 31) of nominal |
| bias_en, reg_en | in | bias and regulator enables |
| ring_rst | in | holds the ring in a differential state |
| pump_en | in | low steers both pump currents to the dump node |
| preset, tsel0, tsel1 | in | drive VCTRL to a bias tap: vmid (00), vlow (01) or vhigh (10) |
| cal_rst, cal_clk | in | replica precharge and comparator strobe for the trim |
| vctrl, vreg | out | control voltage and ring supply, brought out for the benches, which leave them unloaded |

### Controller `julep_ctrl`

| Port | Direction | Meaning |
|---|---|---|
| clk | in | REF, the same 250 MHz clock as the macro's ref |
| rst_n | in | reset, asserted asynchronously and released through a two-flop synchroniser |
| psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | APB, synchronous to clk |
| prdata[31:0], pready, pslverr | out | APB (pready is always 1) |
| fb, cmp_out | in | from the macro |
| lock | out | asserted from the retrim on, low after a loss of lock |
| bias_en, reg_en, ring_rst, pump_en, preset, tsel[1:0], band[3:0], trim[4:0], nsel[1:0], cal_rst, cal_clk | out | to the macro |

## Registers

Registers are 32 bits wide at byte addresses. An access to any other address returns 0 with pslverr set. The fields and the sequence are described in `doc/controller.md`.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000_0000 | [0] enable, [1] start (reads 0), [3:2] nsel, [4] auto_relock |
| 0x04 | STATUS | ro, [1] w1c | 0x0000_0000 | [0] lock, [1] loss of lock (sticky), [7:4] state, [10:8] error code |
| 0x08 | BAND | rw | 0x0000_0008 | [3:0] band in use (read) or override value (write), [8] override |
| 0x0C | TRIM | rw | 0x0000_0010 | [4:0] code in use (read) or override value (write), [8] override |
| 0x10 | COUNT | ro | 0x0000_0000 | [7:0] FB edges in the last 32-cycle window |
| 0x14 | ID | ro | 0x4A4C_4B31 | |

| Error code | Meaning |
|---|---|
| 1 | no band reaches 32 counts, even with the preset at the window edge |
| 2 | every trim decision went the same way (code pinned at 0 or 31) |
| 3 | no lock within 2048 cycles of acquire |
| 4 | loss of lock with auto_relock clear |

## Operation

After reset, software writes CTRL with enable, start and nsel set. The controller then runs the start-up on its own:

1. The bias starts while ring_rst holds the ring.
2. The regulator starts with VCTRL preset to vmid (0.45 V), for PRESET_CYCLES (256).
3. A binary band search counts FB edges in 32-cycle windows at vmid, each after a 16-cycle wait for the ring to settle in its new band, and picks the band whose count is nearest 32, checking the neighbours. If an end band still misses, the preset moves to vlow or vhigh for one more count.
4. The pump trim sets the DN code by a 5-bit binary search on the comparator with VCTRL preset.
5. The preset is released and the pump enabled. Lock is declared after four windows of exactly 32 FB edges, and the trim runs again at the live VCTRL and is frozen.

STATUS.lock then reads 1. The cold start to lock took 2.68 to 2.81 us over N and the corners in the real-number model in CI's run of 081b61f (the `lock_time` row below).

### Division ratio

| CTRL[3:2] | N | Output |
|---|---|---|
| 0 | 10 | 2.5 GHz |
| 1 | 12 | 3.0 GHz |
| 2 | 14 | 3.5 GHz |
| 3 | 16 | 4.0 GHz |

The nsel field drives the divider straight from CTRL, so N is written together with start, which runs the band search and trim for the new frequency.

### Band and trim override

Setting BAND[8] or TRIM[8] applies the written value to the macro at once. A search that starts with its override set is skipped and the override value becomes the code in use, so clearing the override later leaves the output where it is. With the trim override set, the retrim after lock is skipped as well.

### Auto relock

In lock, every 32-cycle window is checked, and one window with any other count than 32 is a loss of lock. STATUS[1] is set and lock goes low. With CTRL[4] (auto_relock) set the controller restarts at the band search. With it clear the controller stops with error 4 and holds the bias and regulator on, the ring running and the pump off.

## Results

The rows below are the specification's and the project's own, with their limits. The table was made by `tools/rows_table.py` from `build/signoff/julep/spec/values.csv` of CI's `signoff run signoff/julep.toml` on commit 081b61f, in which every row was met. The power-on rows are no longer rows: `make poweron` runs outside CI for its CPU, and its last result is under Open items. To make the table again from another run:

```
.venv/bin/python tools/rows_table.py build/signoff/julep/spec/values.csv > table.md
```

The margin is the distance to the limit in the row's unit, negative when the limit is missed, at the corner where it is least. Rows that judge a flag or a count (lock, logic failures, FB edges) have a margin of 0 when they are met. Stretch rows gate nothing. Rows with no figure stand on the pending list.

<!-- rows table: tools/rows_table.py -->
| Row | Limit | tt | ss | ff | Least margin | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| `range_low` | at most 2.5 GHz | 0.5702 | 0.4886 | 0.7923 | +1.708 GHz (ff) | vco | schematic |
| `range_high` | at least 4 GHz | 8.639 | 6.872 | 10.4 | +2.872 GHz (ss) | vco | schematic |
| `band_overlap` | at least 25 % | 82.18 | 77.35 | 85.31 | +52.35 % (ss) | vco | schematic |
| `supply_step` | at most 0.5 % | 0.01655 | 0.06105 | 0.02649 | +0.4389 % (ss) | supply | schematic |
| `reference_spur` | at most -35 dBc | -101 | -97.3 | -106.8 | +62.3 dBc (ss) | pump | schematic |
| `iq_spacing` | at most 3 ps | 1.181 | 1.366 | 0.948 | +1.634 ps (ss) | iq | schematic |
| `bandwidth_low` | at least 4 MHz | 9.802 | 10.44 | 9.067 | +5.067 MHz (ff) | model | schematic |
| `bandwidth_high` | at most 25 MHz | 12.18 | 12.33 | 10.27 | +12.67 MHz (ss) | model | schematic |
| `peaking` | at most 1.5 dB | 0.689 | 0.489 | 1.082 | +0.418 dB (ff) | model | schematic |
| `random_jitter` | at most 4 ps | 1.996 | 1.773 | 1.706 | +2.004 ps (tt) | model | schematic |
| `lock_time` | at most 3 us (stretch) | 2.682 | 2.682 | 2.81 | +0.19 us (ff), stretch | model | schematic |
| `lock_typical` | at least 1 | 1 |  |  | +0 | loop | schematic |
| `lock` | at least 1 | 1 | 1 | 1 | +0 (tt, ss, ff) | loop | schematic |
| `static_phase_error` | at most 10 ps | 0.275 | 0.145 | 0.136 | +9.725 ps (tt) | loop | schematic |
| `power` | at most 20 mW | 3.372 |  |  | +16.63 mW | loop | schematic |
| `model_agreement` | at most 20 % | 2.363 | 3.546 | 2.191 | +16.45 % (ss) | loop | schematic |
| `fom` | at most -217 dB (stretch) | -228.6 |  |  | +11.59 dB, stretch | loop | schematic |
| `logic_bench` | at most 0 | 0 |  |  | +0 | rtl | configured |
| `logic_cases` | at least 8 | 44 |  |  | +36 | rtl | configured |
| `logic_reset` | at most 0 | 0 |  |  | +0 | rtl | configured |
| `setup_slack` | at least 0 ps | 443.7 |  |  | +443.7 ps | flow | configured |
| `hold_slack` | at least 0 ps | 19.43 |  |  | +19.43 ps | flow | configured |
| `route_violations` | at most 0 | 0 |  |  | +0 | flow | configured |
| `range_low_vmid` (project) | at most 2.425 GHz | 1.318 | 0.8304 | 2.268 | +0.1568 GHz (ff) | vco | schematic |
| `range_high_vmid` (project) | at least 4.12 GHz | 5.806 | 4.412 | 7.79 | +0.2917 GHz (ss) | vco | schematic |
| `ring_startup` (project) | at least 1 | 1 | 1 | 1 | +0 (tt, ss, ff) | startup | schematic |
| `div_clockless` (project) | at most 0 | 0 | 0 | 0 | +0 (tt, ss, ff) | divstop | schematic |
| `preset_crossing` (project) | at most 1024 ns | 461.5 | 877.3 | 681.6 | +146.7 ns (ss) | preset | schematic |
<!-- end of rows table -->

Every analog block in these runs is the schematic, and the netlist column says so. What each bench makes of it differs:

- The vco, supply, pump, iq, startup, divstop and preset rows are transistor runs of the blocks at the corner. The pump and iq benches take the worst of 10 and 16 mismatch seeds.
- `bandwidth_low`, `bandwidth_high` and `peaking` come from the sampled loop model, whose parameters the model bench measures on the transistor blocks at the same corner, and each is the worst of the netlist without mismatch and ten mismatch seeds, every seed with its own trim code and pump current. `lock_time` comes from the real-number models around the RTL, fitted the same way.
- `random_jitter` is an estimate, the worst of the nominal netlist and the ten seeds. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model bench combines the ring's impulse sensitivity from one transient with the device noise from .noise runs at 16 points of the cycle, and adds the filter resistor, the regulator's input noise and the pump's current noise through the sampled loop.
- The loop rows come from the two runs of the loop bench, with mismatch seed 1. `model_agreement` compares the settling run (transistor bias, regulator, PFD, pump and filter around a ring and divider fitted to the bench's own transistor runs) with the sampled model. `lock`, `static_phase_error` and `power` come from the whole PLL on transistors, started from the settled state: after a lead-in cycle REF steps 5 ps off the settled skew, each of ten cycles' corrections must match the sampled model's within 30%, and the static phase error is the fitted asymptote. `fom` is an estimate from the bench's own noise budget at tt, the worse of the nominal pump and the worst of ten seeds, with the ten-cycle power.
- The logic rows come from the RTL in Icarus and Verilator around the real-number models, and no transistor corner bears on them.

### Other figures

These figures gate nothing, but they describe the blocks. They come from CI's run on commit 081b61f, from the bench named in each line, on the schematic.

| Figure | tt | ss | ff | Bench and source |
|---|---|---|---|---|
| vmid tap of the bias block | 0.4509 V | 0.4285 V | 0.4735 V | every bench, operating point |
| End bands at the vmid tap | 1.318, 5.805 GHz | 0.830, 4.412 GHz | 2.268, 7.791 GHz | vco |
| Kvco at 4 GHz and vmid | 24.7 GHz/V (band 13) | 18.9 GHz/V (band 14) | 22.5 GHz/V (band 9) | vco |
| Band, VCTRL and Kvco at the N = 16 lock point | 13, 0.441 V, 24.7 GHz/V | 14, 0.447 V, 16.5 GHz/V | 9, 0.471 V, 22.8 GHz/V | model |
| Regulator pole with the ring as load | 390 MHz | 234 MHz | 630 MHz | supply |
| Regulator DC PSRR | 69.3 dB | 54.0 dB | 56.1 dB | supply |
| Regulator OTA input noise, 1 to 125 MHz | 3.37 nV/√Hz | 4.29 nV/√Hz | 2.89 nV/√Hz | supply (.noise) |
| Pump DC current at the lock point, no mismatch | 51.3 uA | 54.8 uA | 58.9 uA | model |
| Pump gain near balance, no mismatch | 76.9 uA | 88.2 uA | 85.6 uA | model (charge curve of PFD and pump) |
| Pump current at vmid over 10 mismatch seeds | 47.9 to 52.6 uA (5.8%) | 52.8 to 56.8 uA (4.9%) | 54.7 to 60.5 uA (6.4%) | pump |
| Trim code at the N = 16 lock point, no mismatch | 15 | 14 | 13 | model |
| PFD delay, divider delay | 56.1, 34.8 ps | 74.9, 45.5 ps | 45.3, 28.3 ps | model |

Random jitter from 1 to 125 MHz at 4.0 GHz, by source, is an estimate from the model bench's noise budget, shown for the worst of the ten mismatch seeds (seed 2 at every corner). The VCTRL line (the filter resistor, the regulator's OTA and its pass device, seen through Kvco) is 87 to 94% of the variance.

| Source | tt | ss | ff |
|---|---|---|---|
| VCTRL line | 1.91 ps | 1.65 ps | 1.65 ps |
| of which the filter resistor | 1.20 ps | 1.01 ps | 1.05 ps |
| of which the regulator OTA | 1.48 ps | 1.31 ps | 1.28 ps |
| Ring | 0.56 ps | 0.62 ps | 0.40 ps |
| Reference source (-150 dBc/Hz) | 0.11 ps | 0.11 ps | 0.10 ps |
| Pump | 0.09 ps | 0.09 ps | 0.08 ps |
| REF path | 0.04 ps | 0.06 ps | 0.03 ps |
| Divider | 0.03 ps | 0.04 ps | 0.03 ps |
| Total (RSS), worst seed | 2.00 ps | 1.77 ps | 1.71 ps |
| Total without mismatch | 1.94 ps | 1.75 ps | 1.66 ps |

The divider and REF path are a coarse kT/C estimate, and the reference source is an assumed floor, not a measurement. `make budget CORNER=tt` prints each share and draws the phase-noise plot.

### Power by block

The power bench (`benches/aids/power.py` with its deck `benches/aids/power.sp`) runs the whole PLL on transistors at tt and 4.0 GHz with every block on its own ammeter from one VDD. It finds the N = 16 lock point as the model bench does (the controller's band search at vmid, VCTRL from the band's fitted curve, and the trim search there), runs a short preview with the pump off for the first FB edge, and then places REF on FB with the pump on. Power is averaged over two REF cycles. A first run of four cycles moved by 0.1% from one cycle to the next. The ring is metered between VREG and its supply pin, and its share of VDD is its current times VDD, so it includes the drop across the regulator's pass device. The regulator line is what the regulator draws beyond that. A bias current is counted in the block whose supply it leaves, so the pump's 10 uA is in the pump and the regulator's in the bias. The serializer inputs and the REF driver are on supplies of their own and are not counted, as in the loop bench.

Both columns are from the schematic at tt on the netlists of commit 473f9cd, one run without mismatch and one with the loop bench's mismatch seed 1. That design predates the wide bias, the 50 uA pump and the re-centred ring, and the bench was not run again on the current one, whose loop bench reads the total in the results above.

| Block | No mismatch | Share | Mismatch seed 1 |
|---|---|---|---|
| Ring, through the pass device | 2.639 mW | 80.1% | 2.642 mW |
| of which delivered at VREG (0.445 V) | 1.677 mW | | 1.679 mW |
| Buffers, with the serializer loads and the divider input | 0.337 mW | 10.2% | 0.338 mW |
| Regulator OTA | 0.191 mW | 5.8% | 0.250 mW |
| Pump, with replica, comparator and preset amplifier | 0.083 mW | 2.5% | 0.112 mW |
| Bias | 0.023 mW | 0.7% | 0.028 mW |
| Divider at N = 16 | 0.018 mW | 0.5% | 0.018 mW |
| PFD | 0.004 mW | 0.1% | 0.004 mW |
| Total | 3.295 mW | | 3.391 mW |
| Ring frequency in the window | 3.992 GHz | | 3.996 GHz |
| CPU of the bench | 201 s | | 226 s |

The bench checks that the meters add up to the supply's own reading (within 0.2%). The ring runs 0.2% below 4.0 GHz because the lock point comes from the fitted band curve, while the loop bench trims VCTRL on the whole deck.

With the same mismatch seed the total is within 0.2% of the loop bench's 3.396 mW (CI run of 3a22796, ten-cycle run). Without mismatch it is 3.0% lower, and within 0.5% of the 3.31 mW of the whole transistor loop at tt (`doc/loop_results.md`, no mismatch). Nearly all of the difference (0.093 of 0.097 mW) lies in the bias, the regulator OTA and the pump. The bias block's own draw rises 21% with this seed. The OTA tail (30 times ireg through a 4-fin diode) and the pump sources are mirrored from its outputs and add mismatch of their own, which is also what spreads the pump's current (open items below). The ring, buffers, divider and PFD move by less than 0.2%. The vco bench's 3.36 mW is a different measurement: bias, regulator, ring and buffers at VCTRL = 0.45 ± 0.01 V in band 13, which runs about 3% faster than 4.0 GHz there by its Kvco, with the serializer inverters on the same supply. It was not broken down further.

The bench is a design aid outside CI. `.venv/bin/python benches/aids/power.py --corner tt --dir build/power/tt` runs it, and `--seed 1` adds the mismatch.

### Wire loads doubled

No analog block is drawn, so we stand in for layout by doubling the wire load on every local net (0.3 fF in place of 0.15 fF) and running every corner bench again (`make wireload2x`). Every row still holds at every corner. The smallest margins move little:

- the lowest band at vmid at ff stays at 2.268 GHz against 2.425 GHz,
- the highest band at vmid at ss goes from 4.41 to 4.39 GHz against 4.12 GHz,
- the peaking at ff from 1.08 to 1.05 dB against 1.5 dB,
- the preset at ss stays at 877 ns against 1024 ns,
- the model agreement at ss from 3.5 to 4.8% against 20%,
- the static phase error at tt from 0.30 to 0.44 ps against 10 ps,
- the random jitter at tt from 1.99 to 1.95 ps against 4 ps (estimate).

These runs were made on the benches and netlists of commit ea96ff4 and compared with CI's run of that commit. The full table is in `doc/wireload2x.md`.

### Plots

The plots are made by `make plots` from the tt runs of the vco bench, the loop bench's settling run and the model bench's noise budget in CI's run of 081b61f.

![Tuning curves at tt](tuning_tt.png)

![Lock transient at tt](lock_tt.png)

![Model against the settling run at tt](agreement_tt.png)

![Phase noise by source at tt](phase_noise_tt.png)

## Controller layout

`julep_ctrl` goes through the kit's stock OpenROAD flow with `make flow`, which is described in `doc/flow.md`. It is synthesised at the slow corner and placed, clock-tree built, routed and timed at the slow and fast Liberty corners with a 5% derate. In CI's run of 081b61f the worst setup slack was 443.7 ps and the worst hold slack 19.4 ps, and the detailed router left no violation. In the release run of ef93f61, with the same RTL and settings, the worst setup path was the FB counter's increment at slow and the worst hold path lay between the two synchroniser stages at fast, and the block held 1522 cells and 130 tap cells on a die 19.8 um square. These figures are from the routed layout of the flow, which sign-off does not read back (the logic has no block configuration), and the flow's LVS step is left out because it fails as installed.

![Routed julep_ctrl](julep_ctrl_routed.png)

## Open items

These items stand on the pending list (`signoff/pending`). None of them is a row of the specification.

- The UP source leaves saturation at the top of the VCTRL window now that the pump runs at about 50 uA. At ss with VCTRL at 0.55 V it has 64.8 mV across it and Iup is 15% below its vmid value (47.3 against 55.8 uA). At the lock points for N = 10 to 16 it keeps 145 to 224 mV at every corner (cp_check at the model bench's lock points), and Iup stays inside the trim span everywhere.
- At ff with the passives at 1.2, 4.0 GHz falls midway between bands 10 and 11. The controller keeps band 10 on the tie and its real-number cold start locks there, while the benches' nearest-frequency search takes band 11, so the model bench's band check fails at that crossing (`doc/crossings.md`). Bandwidth, peaking and jitter hold there in band 11 and were not measured in band 10.
- The receive-side deskew DLL is not built yet.

The power-on run from 0 V (`make poweron`) stays outside CI for its CPU. On the current bias, pump, filter and ring it met both of its checks at ss (first count 12 against 12.24 with VCTRL held at the tap, VCTRL within 0.20 mV of the tap, `doc/poweron.md`).
