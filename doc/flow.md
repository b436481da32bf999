# Controller through OpenROAD

The controller (`julep_ctrl` with `julep_fb_counter`) is placed and routed by the stock OpenROAD flow (ORFS at `$FLOW_HOME`) on its asap7 platform. The design files are `flow/config.mk` and `flow/constraint.sdc`, with two hooks that the flow sources (`flow/post_cts.tcl`, `flow/corners.tcl`). `flow/flow.py` runs the flow in a work folder of its own and prints the figures that the flow rows read:

```
.venv/bin/python flow/flow.py            # work folder $SIGNOFF_DIR/orfs, or build/flow/orfs
make flow                                # the same into build/flow
```

The script empties `DIR/orfs` and runs `make -C $FLOW_HOME` up to `finish` with `WORK_HOME` there, so nothing is written into the repository or into `$FLOW_HOME`. It exits with an error when make fails, when a report it reads is missing or lacks a section, or when one of their lines can't be parsed.

| Figure | Unit | Source |
|---|---|---|
| setup_slack_ps | ps | worst setup, recovery and max-delay slack of every path group at the slow and fast corners, from the routed and extracted design |
| hold_slack_ps | ps | the same for hold and removal |
| violations | count | DRC violations left by the detailed router, counted in `5_route_drc.rpt` and checked against the router's log |
| cpu_s | s | user and system time of the script and all its children |

The final session reads `6_1_fill.sdc`, and the script also checks that this file still carries both derates (early 0.95, late 1.05).

## Settings

- The RTL is read by the slang front end (`SYNTH_HDL_FRONTEND = slang`), which the installed Yosys has built in.
- Synthesis maps at the slow corner (`CORNER = WC`). Every later step times both Liberty corners together (`CORNERS = slow fast`, with `SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)` and `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)`), so repair sees the fast corner's hold and the slow corner's setup. The cells are the platform's default RVT library.
- Hold is repaired to 20 ps (`HOLD_SLACK_MARGIN`) to leave room for the extraction after routing.
- Port delays count from the mean clock arrival at the registers, as sign-off counts them (`at_mean_arrival` from `/opt/signoff/sdc.tcl`). The stock CTS step repairs timing before that is known, so it is skipped (`SKIP_CTS_REPAIR_TIMING = 1`), and `post_cts.tcl` reads the SDC again with the tree built and then repairs and legalises. The path of the SDC reaches it as `JULEP_SDC`, because `SDC_FILE` is unset by then.
- The detailed router reuses the pin access that the global route step has already computed (`-no_pin_access`), which saves about a minute of CPU.
- Detailed placement keeps one free site on each side of every cell (`CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`). Pin access then treats each cell alone instead of whole rows of abutting cells, and it took 26 to 35 s in place of 71 to 80 s.
- The stock metrics reports and the IR-drop analysis of the final report are left out (`SKIP_REPORT_METRICS = 1`, with `PWR_NETS_VOLTAGES` and `GND_NETS_VOLTAGES` empty), because no figure reads them.
- Synthesis gives 1300 cells, of which 175 are flip-flops. The core is square at 55% utilisation with a placement density of 0.70. The detailed router took less CPU on this core than at 30% or 40%.
- The block routes on M2 to M5 (`MAX_ROUTING_LAYER`), global placement skips its routability passes (`GPL_ROUTABILITY_DRIVEN = 0`), and the repair after global route is left out (`SKIP_INCREMENTAL_REPAIR = 1`), because the post-tree repair already closes setup and hold. Together these took the clean run from 606 to 537 CPU s with the slacks within 0.5 ps. M5 alone gave 561 s and M6 582 s.
- The detailed router stops after its fifth iteration (`-droute_end_iter 4`). Every clean run ended by the fourth. The later iterations widen their windows, and in a run of an earlier fault one of them took 6.5 minutes and 3 GB on a single violation. Whatever is left is counted by the violation row.

## Constraints

The SDC is in ps and fF, the units of the asap7 Liberty files.

| Item | Value | Reason |
|---|---|---|
| clk | 4000 ps | REF at 250 MHz |
| fb | 1000 ps | FB is fastest at N = 10 with the ring at its top, 10.08 GHz at ff in band 15 with VCTRL at 0.55 V, which gives 1.008 GHz |
| Derates | early 0.95, late 1.05 on cells and nets | the specification's 5% |
| APB inputs and cmp_out | max 800 ps, min 0 against clk | 20% of the period outside the block |
| Outputs | max 800 ps, min 0 against clk, 4 fF load | as the inputs |
| Input drivers | BUFx2_ASAP7_75t_R | |
| rst_n | 800 ps against clk, hold cut | asserted at any time and released through the two-flop synchroniser |
| fb to clk, clk to fb | max delay 1000 ps without clock latency, hold cut | the Gray count and its reset |

The FB count crosses into the REF domain as Gray code through two flops on the falling clk edge. The clocks have no fixed phase, so a clock relation would time the crossing against an arbitrary edge pair. We bound each way to one FB period instead, which keeps the Gray bits within one count of each other at the first synchroniser stage, and we cut the hold checks. The only path from clk into the fb domain is the count's reset, which is released while ring_rst holds the ring, so the same bound serves there.

## Results

The figures below come from `flow/flow.py` run on the tree of commit ef93f61 (default folder `build/flow`, one thread), which the release run of the same commit repeated to within 0.1 ps with 724 CPU s while seven benches ran beside it. They are from the routed and extracted layout at the two Liberty corners. The routing-layer and repair settings above came after it. A run of `flow/flow.py` with them, on the same day, gave a setup slack of 470.87 ps, a hold slack of 19.47 ps, no violation and 537 CPU s.

| Figure | Value | Where |
|---|---|---|
| Setup slack | 471.37 ps | fb group at slow, the 8-bit increment of the FB counter |
| Hold slack | 19.52 ps | clk group at fast, gray_meta to gray_sync |
| Route violations | 0 | after the fourth router iteration |
| Cells after synthesis | 1300 (173.7 um²) | 175 flip-flops |
| Cells placed | 1522 and 130 tap cells | 190 tie cells, 58 port buffers and 14 hold buffers among them |
| Cell area | 192 um², 62% of the core | core 310.8 um², die 19.77 um square |
| CPU | 606 s | 10.1 minutes on one core |

Every flip-flop is DFFASRHQNx1, the only one in the library with an asynchronous clear, so each one takes a tie cell on its unused set input. The slowest REF path (1467 ps slack at slow) is the Gray to binary decode after the synchroniser, which starts on the falling edge. The crossing bounds leave 830 ps for the Gray bits (fb to clk) and 819 ps for the count's reset (clk to fb) at slow. The worst hold path runs between the two synchroniser stages.

Most of the CPU goes to routing. The detailed router took 322 s and the global route step 82 s (66 s of it the pin access). The other steps took 2 to 22 s each, much of it reading the Liberty files of both corners again. The CPU is well over the 300 s that we aimed for, and we found no setting of the stock flow that brings it there.

The cell padding and the report settings came after these runs. We ran `flow/flow.py --dir DIR` on copies of the tree with the settings before and after them side by side, two flows at a time, three pairs of clean runs and two pairs of runs with the layout fault applied.

| Run | Settings | Setup slack | Hold slack | Violations | Router iterations | CPU |
|---|---|---|---|---|---|---|
| Clean | before | 470.87 ps | 19.47 ps | 0 | 292, 5, 7, 0 | 676, 680, 776 s |
| Clean | padded | 443.66 ps | 19.43 ps | 0 | 356, 20, 8, 0 | 633, 642, 719 s |
| Fault | before | 470.91 ps | -115.54 ps | 0 | 281, 29, 10, 0 | 735, 741 s |
| Fault | padded | 446.75 ps | -115.44 ps | 0 | 333, 20, 9, 0 | 632, 649 s |

The router iterations give the violations left after each one. In every pair the global route step took about 50 s less and the steps other than routing 8 to 25 s less. The detailed router re-routes every net in its first three iterations whatever the first one leaves, and it skips only the windows that hold no violation, so its CPU follows the layout rather than the count. It took 0 to 32 s more on the padded clean layout and 24 to 25 s less on the padded fault layout. The clean run took 38 to 57 s less and the fault run 92 to 102 s less. The worst setup path is still the FB counter's increment at slow, and the worst hold path is still in the clk group at fast.

## Layout fault

The fault `flow_no_post_cts_hook` (`tests/faults/flow_no_post_cts_hook.patch`) deletes the `POST_CTS_TCL` line from `flow/config.mk`, a slip that leaves the SDC untouched. The stock repair after clock-tree synthesis stays skipped, so nothing reads the SDC again once the tree is built and nothing repairs timing after it. The port delays stay counted from the clock source while the registers see the clock one tree latency later, and because the APB inputs have a minimum delay of 0, that latency lands on their hold checks. The placed design still has ideal clocks and no hold violation, so only the built tree and the routed block show the slip. The fault is caught by the hold_slack row.

We ran `flow/flow.py --dir DIR` once on a clean copy of commit ed4f5d7 and once on a copy with the patch applied, and once more on a copy with only the two repair lines of `post_cts.tcl` removed. The clean run gave the same slacks as the run of 537 s above.

| Run | Setup slack | Hold slack | Violations | CPU |
|---|---|---|---|---|
| Clean | 470.87 ps | 19.47 ps | 0 | 687 s |
| Hook left out (the fault) | 470.91 ps | -115.54 ps | 0 | 805 s |
| Post-tree repair left out, hook kept | 470.91 ps | 1.50 ps | 0 | 695 s |

In the fault run the worst hold path runs from pwdata[4] to trim_override_value[4] at the slow corner. The data arrives at 59.48 ps, and the register's clock arrives at 150.33 ps with a hold time of 24.69 ps. The fast corner reads -55.00 ps in the same group.

Leaving out the repair alone is not caught. The repair's log in the clean run gives a worst hold slack of 2.1 ps before it starts, and the repair only adds the 20 ps margin, so the routed block reads 1.50 ps and passes. The fault therefore leaves out the whole hook.

Other work loaded the machine during these runs (a load of 11 to 18 on 8 cores), so every CPU figure is above the 537 s of a run alone. The clean run and the repair-only run ran side by side, and the fault run ran later under heavier load. The fault run and the repair-only run placed and routed the same layout (identical netlist and DEF, the same router iterations), and the two routing steps alone took 115 s more in the fault run, against 110 s for the whole run. The extra CPU of the fault run comes from the load, and the fault costs about what the clean run costs.

The earlier layout fault moved the port share from 20% to 80% of the period. It failed setup by 2741 ps before any cell was placed, so it never exercised placement or routing.

## Left out

- `make lvs` fails as the flow is installed here, so the script never runs it and no LVS figure is given.
- Sign-off does not read the layout back, because the logic has no configuration of kind block. The flow's slack at the two Liberty corners stands in for it.
- An ICG cell with its enable held at 1 leaves its registers untimed in OpenSTA. Synthesis here maps no clock gate, so no register is affected.

## Picture

`doc/julep_ctrl_routed.png` shows the routed block with metals M2 to M7 and the cell outlines. It is made from the flow's `6_final.gds` by `$PYTHON_EXE flow/plot.py` (KLayout's Python module), which is not part of CI.
