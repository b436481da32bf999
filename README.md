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

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine:

```
make loop            # the whole PLL on transistors at N = 16 (CORNER=tt by default)
make test            # the project's tests; CI runs this, then signoff run
```

`make setup` makes the Python environment that both use (numpy, scipy, matplotlib, pytest). Other targets:

| Target | What it runs |
|---|---|
| `make model CORNER=ss` | block measurements at the corner and the fitted linear loop over N |
| `make vco CORNER=ff` | every band at 0.35, 0.45 and 0.55 V, range, overlap and Kvco |
| `make dr5` | the buffers at the two review points of DR-5 |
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
