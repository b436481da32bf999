# Controller

julep_ctrl sequences the start-up of the PLL, detects lock and loss of lock, and holds a small APB register block. Everything runs on REF (250 MHz) except the FB counter, and APB is synchronous to REF. The reset is asserted asynchronously and released through a two-flop synchroniser. The RTL is `rtl/julep_ctrl.sv` with the FB counter in `rtl/julep_fb_counter.sv`.

FB is counted by an 8-bit Gray counter clocked by fb itself. It takes the synchronised reset, which is asserted as soon as rst_n falls, and it is released while ring_rst holds the ring, so FB is quiet at the release. The REF domain samples the Gray count with two flops on the falling edge of clk, converts it to binary on the rising edge, and takes the difference between the ends of 32-cycle windows. A locked loop gives exactly 32 edges a window. We sample on the falling edge because in lock the FB edge sits within the static phase error of the rising edge, and a rising-edge sample read 31 or 33 there (DR-4 in the design review).

## Sequence

A write to CTRL with enable and start set starts the sequence from any state. Clearing enable returns to idle at once.

| Step | State | Outputs asserted | Cycles |
|---|---|---|---|
| Bias | 1 | bias_en, ring_rst | 25 |
| Preset | 2 | bias_en, reg_en, ring_rst, preset (vmid) | 256 (PRESET_CYCLES) |
| Band search | 3 | bias_en, reg_en, preset | 241 |
| Trim | 4 | bias_en, reg_en, preset, with cal_rst low and cal_clk high in turn | 16 (19 with the code 0 check) |
| Acquire | 5 | bias_en, reg_en, pump_en | 128 at least, 2048 at most |
| Retrim | 7 | bias_en, reg_en, pump_en, lock | 16 (19) |
| Locked | 6 | bias_en, reg_en, pump_en, lock | until loss of lock |

The fixed part of a cold start is 666 cycles (2.66 us) from bias to lock, before any time the loop needs to settle. With PRESET_CYCLES at 64 it is 474 cycles. PRESET_CYCLES is a localparam because C1 charges through R, and R·C1 is about 220 ns at tt and 320 ns at ss.

### Band search

Each trial sets a band, waits 16 cycles (BAND_WAIT_CYCLES) while the ring and regulator settle, and then counts a 32-cycle window. The ring is released from ring_rst when the search starts. In the power-on run at ss the ring was within 0.03% of its later frequency 4 cycles after its release, and a count started 2 to 32 cycles after the release gave the same number of edges (`doc/poweron.md`).

- A 4-bit binary search from band 8 keeps a trial bit when its count is below 32. The result is the highest band counted slow.
- The band above the result was the last trial dropped and the result itself the last trial kept, so both counts are already known. Only the band below is counted again (band 0 when nothing was kept). The band whose count is nearest 32 is used, and ties keep the search result. Neighbours are clamped at 0 and 15.
- If the chosen band is 15 with a count below 32, or band 0 with a count above 32, the preset moves to vhigh or vlow, waits PRESET_CYCLES and counts once more. A count that still misses raises error 1, and otherwise the sequence goes on with the preset at that tap.

The search takes 4 × 48 + 48 cycles and one set-up cycle. A ring that gives no FB edge counts 0 in every band, chooses band 15, misses at vhigh and ends in error 1.

### Trim

The trim runs with VCTRL preset and the pump off. Each trial code takes three cycles:

1. cal_rst high with the trial code applied (precharge to VCTRL).
2. cal_rst low (integrate Iup − Idn).
3. cal_clk high, which strobes the comparator. cmp_out is read at the end of this cycle, while cal_clk is still high.

A 5-bit binary search from code 16 keeps a bit when cmp_out is high, which gives the largest code at which DN is too weak. When every decision is low, code 0 is tried as well. Error 2 is raised when all five decisions are high (pinned at 31) or when code 0 is also low (pinned at 0). cal_rst returns high after each strobe and stays high after the search, so the replica stays parked on VCTRL.

### Lock

In acquire the preset is released and the pump enabled. Lock is declared after four consecutive windows of exactly 32 FB edges, and the trim then runs again at the live VCTRL with the pump on. Its result stays frozen until the next search. Error 3 is raised when four good windows have not been seen within 2048 cycles.

From retrim on, every window is checked. One window with any other count is a loss of lock. The sticky flag is set and lock goes low. With auto_relock the sequence restarts at the band search, which first holds the preset at vmid for PRESET_CYCLES and then counts band 8 without the wait. Without auto_relock the controller stops with error 4. A loss of lock during the retrim restores the code that was in use before it.

## Registers

Registers are 32 bits wide at byte addresses. pready is always 1. Read data is driven only in the access phase and is 0 otherwise. An access to any other address (an unaligned one too) returns 0 with pslverr set and changes nothing.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000_0000 | [0] enable, [1] start (write 1 with enable to start, reads 0), [3:2] nsel, [4] auto_relock |
| 0x04 | STATUS | ro, [1] w1c | 0x0000_0000 | [0] lock, [1] loss of lock (sticky), [7:4] state, [10:8] error code |
| 0x08 | BAND | rw | 0x0000_0008 | [3:0] band in use (read), override value (write), [8] override |
| 0x0C | TRIM | rw | 0x0000_0010 | [4:0] code in use (read), override value (write), [8] override |
| 0x10 | COUNT | ro | 0x0000_0000 | [7:0] FB edges in the last 32-cycle window |
| 0x14 | ID | ro | 0x4A4C_4B31 | |

Writes to COUNT and ID are ignored without an error. The windows run in every state, so COUNT can be read at any time. A loss of lock in the same cycle as a write that clears it leaves the flag set. The error code holds until the next start.

An override is applied to the output at once. A search that starts with its override set is skipped, and the override value becomes the code in use, so clearing the override later leaves the output where it is. With the trim override set, the retrim is skipped as well.

## State encoding

| Value | State | Notes |
|---|---|---|
| 0 | idle | ring_rst and cal_rst high, bias_en, reg_en, pump_en, preset and lock low |
| 1 | bias | |
| 2 | preset | |
| 3 | band search | tsel is vhigh or vlow only during an end-band recount |
| 4 | trim | |
| 5 | acquire | |
| 6 | locked | |
| 7 | retrim | lock is already high |
| 8 | error | bias and regulator on, ring running, pump off, preset at vmid |

## Error codes

| Code | Meaning |
|---|---|
| 0 | none |
| 1 | no band reaches 32 counts, even with the preset at the window edge |
| 2 | every trim decision went the same way (code pinned at 0 or 31) |
| 3 | no lock within 2048 cycles of acquire |
| 4 | loss of lock with auto_relock clear |

## Verification

The reset test holds rst_n low with every input driven, runs the sequence to lock and asserts the reset mid-cycle, then holds it again with the APB inputs, cmp_out and fb unknown. It fails on any unknown output at either clock edge.

```
mkdir -p build/rtl && iverilog -g2012 -o build/rtl/reset_tb.vvp tb/reset_tb.sv rtl/*.sv && vvp -n build/rtl/reset_tb.vvp
```

It ends with `unknown_outputs = N`. N = 0 exits 0, and any other N exits 1 after `$fatal`.

`tests/faults/lock_rising_edge.patch` moves the synchroniser to the rising REF edge. The swept-skew case of the logic bench (FB at REF plus d, d over ±20 ps with ±2 ps of jitter for 64 windows) must report a loss of lock with it applied.
