# julep-clock

julep-clock is clocking IP for the die-to-die link of a chiplet accelerator. It is an integer-N, supply-regulated ring PLL on ASAP7 LVT FinFETs that multiplies a 250 MHz reference by N = 10, 12, 14 or 16 and delivers quadrature clocks from 2.5 to 4.0 GHz to the link's serializer. Its charge pump calibrates itself: a replica of the pump's UP source and DN sink integrates on a small node, a clocked comparator reads the sign of the mismatch, and a 5-bit search steps the DN trim code until the decision toggles.

The design is pre-layout, on the kit's predictive BSIM-CMG models in ngspice, at 0.7 V ±5% and 0 to 105 °C.

```
 REF --+--> [pfd] --UP/DN--> [cp] --VCTRL--+-- [lf] R + C1 || C2, preset from a bias tap
       |      ^               ^  ^          |
       |      |FB       trim  |  | replica  v
       |    [div] <--+        |  +-- cmp    [reg] 5T OTA + PMOS pass --VREG--> [ring] 4 stages, 8 phases
       |  /2, /5..8  |        |                                                  | band[3:0]
       |             +------------------------- [buf] <------------------------ +
       |                                          | ck_i ck_q ck_ib ck_qb
       +--> controller: bias_en reg_en band trim nsel preset cal        [bias] beta multiplier, taps
```

Every block is one hand-written SPICE subcircuit in `ip/`, and `ip/pll.sp` only connects them. The ports are listed in `doc/ports.md`.

## Results

All figures are from the schematic (no block is drawn), in ngspice with the kit's BSIM-CMG models. Each names the run that made it. Rows that are not met, or not built yet, are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band at 0.35 V | at most 2.5 GHz | 0.670 | 0.569 | 0.934 | vco bench (`make vco`) |
| Highest band at 0.55 V | at least 4.0 GHz | 9.49 | 7.67 | 10.96 | vco bench |
| End bands at 0.45 V | at most 2.425, at least 4.12 GHz | 1.49, 6.70 | 1.06, 5.71 | 2.23, 7.72 | vco bench |
| Band overlap | at least 25% | 75.1% | 64.8% | 82.0% | vco bench |
| Kvco at 4.0 GHz, vmid | (sizes the filter) | 21.0 GHz/V | 16.6 GHz/V | 24.2 GHz/V | vco bench |
| Loop bandwidth over N | 4 to 25 MHz | 11.0 to 12.3 MHz | 9.8 to 12.0 MHz | 10.7 to 11.7 MHz | model bench (`make model`), linear model fitted to transistor runs |
| Peaking over N | at most 1.5 dB | 0.72 dB | 0.59 dB | 1.04 dB | model bench, linear model |
| Trim code and Icp at the N = 16 lock point | | 13, 13.00 uA | 12, 13.24 uA | 12, 15.37 uA | loop bench, replica and comparator on transistors |
| Start frequency error of the whole deck | within 0.02% | +0.018% | -0.0015% | +0.0075% | loop bench, second preview with the pump off |
| Lock on transistors, N = 16 | locked | locked | locked | locked | loop bench (`make loop`), 56 cycles after a 40 ps step at the PFD pins |
| Static phase error | at most 10 ps | 0.70 ps, FB lagging | 4.52 ps, FB leading | 1.62 ps, FB lagging | loop bench, mean of the last 40 cycles |
| Power at 4.0 GHz | at most 20 mW | 2.43 mW | 2.25 mW | 3.34 mW | loop bench, VDD over the last 40 cycles |
| Model against transistors | at most 20% | 24.0% | 21.0% | 23.6% | loop bench, larger of the worst gap and the settling-rate gap; not met |

Every figure above comes from `bash .ci/run` in a fresh clone of commit 76e2610 ("Steering switches 24 fins, band switch resistors 20 kOhm, ..."), which ended SIGNOFF OPEN; later commits changed only documents, plots and the pending list. The trim codes come from the loop bench's own block measurements. The model uses the Kvco measured at each N's own lock point and Icp measured on transistors, with the plan's regulator pole of 150 MHz, which no bench has measured yet. `signoff run` prints every figure at every corner.

The loop took 3631, 3607 and 3911 s of CPU at tt, ss and ff, and the whole CI run 76 minutes on 8 cores (18832 CPU seconds), against the 20 minutes a corner and the 150 CPU minutes that the plan allows. The two-run form of the specification is not built yet.

The model agreement row is not met: the transistor loop settles faster than the model (half time 4.27 against 5.30 cycles at tt). The model takes the pump's DC current, while PFD and pump deliver about 1.18 times that per picosecond of phase error near balance (pump balance run at tt), so the model should take that measured gain. The row stays on the pending list.

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

Both plots are made by `tools/plots.py` (`make plots`) from the vco and loop benches' CSV output.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine:

```
make loop            # the whole PLL on transistors at N = 16 (CORNER=tt by default)
make test            # the project's tests; CI runs this, then signoff run
```

`make setup` makes the Python environment that both use, with the versions of numpy, scipy, matplotlib and pytest pinned in `requirements.txt` (scipy 1.18 returns NaN for the high-order step response that one model test compares against). Other targets:

| Target | What it runs |
|---|---|
| `make model CORNER=ss` | block measurements at the corner and the fitted linear loop over N |
| `make vco CORNER=ff` | every band at 0.35, 0.45 and 0.55 V, range, overlap and Kvco |
| `make dr5` | the buffers at the two review points of DR-5 |
| `make pump-offset CORNER=ss VCTRL=0.4725 CODE=12` | design aid: the REF-to-FB skew at which PFD and pump give no net charge with VCTRL held |
| `make devices` | the device table in `doc/devices.md` |
| `make plots` | the PNG plots in `doc/` from the last tt runs |
| `make signoff` | `signoff run signoff/julep.toml`, every bench at tt, ss and ff |

`make bringup`, `make budget`, `make wireload2x` and `make flow` are not built yet and stop with an error.

## Layout

| Folder | Contents |
|---|---|
| `ip/` | the eight blocks and the top level |
| `benches/` | bench commands for sign-off and the block checks |
| `model/` | the linear phase-domain loop model |
| `tools/` | corner headers, ngspice runs, waveform measurements, plots |
| `tests/` | pytest tests of the measurement code; inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | device data, design review, failures, attempts and plots |
