# Bring-up firmware

`bringup.c` is the start-up code that the host CPU runs to bring julep-clock to lock. It reads ID and checks it against 0x4A4C4B31, writes CTRL with nsel, auto relock, enable and start, and then polls STATUS until the lock bit sets or an error code appears. After lock it waits for the locked state, so that the trim code read back is the one frozen by the retrim at the live VCTRL, and reports BAND, TRIM and COUNT. A sticky loss of lock that the auto relock recovered is cleared by a write of 1 to STATUS[1].

Every wait is bounded by a count. STATUS is polled every 16 REF cycles, at most 600 times, which is about 11400 cycles against about 3300 for the longest sequence without a relock. Lock time is taken from the CTRL write to the first STATUS read with the lock bit set, so it is known to within one poll (76 ns).

The firmware needs four platform calls, declared in `bringup.h`:

| Call | Function |
|---|---|
| `apb_read(addr)` | one APB read, returns PRDATA |
| `apb_write(addr, data)` | one APB write |
| `wait_cycles(count)` | idles for a number of REF cycles |
| `time_us()` | free-running time in microseconds |

## Simulation

`make bringup N=12 CORNER=tt` compiles `bringup.c` with gcc as plain C and links it into a Verilator 5.046 build (`--timing`) of `rtl/*.sv`, the real-number models in `model/*.sv` and `tb/bringup_top.sv`. The models take their parameters from `tb/params/CORNER.txt`. N must be 10, 12, 14 or 16.

Verilator 5.046 rejects a timing control inside a DPI-exported task, so the C code cannot call a blocking APB task in the testbench. We therefore let the C++ main in `bringup_main.cpp` own simulated time. For each access it posts the request through the exported function `bringup_apb_post`, then evaluates the model one time slot at a time until `bringup_apb_done` reports that the APB master in `tb/bringup_top.sv` has completed the transfer. The master drives a setup and an access phase and takes PRDATA and PSLVERR at the edge where PREADY is high, so an access takes three REF cycles. The firmware stays sequential C, with no threads or coroutines, and the same source builds against the scripted register model in `bringup_fake.c` for the unit tests in `tests/test_bringup.py`.

The testbench holds reset for 8 REF cycles and serves the first access 8 cycles after its release. Each access and each wait in the harness is limited to 20 million simulator time slots, so a stopped REF or a bus that never answers ends the run.

## Output

Every APB access is printed with its time, direction, address, register name and data, and `pslverr` if the slave flagged it. The last line of standard output is the summary, and only the first form below is a pass.

| Summary line | Exit status |
|---|---|
| `bringup N=12: locked after 3.04 us` | 0 |
| `bringup N=12: error E` (STATUS error code, 1 to 4) | E |
| `bringup N=12: wrong ID 0x...` | 10 |
| `bringup N=12: no lock and no error after 600 polls` | 11 |
| `bringup N=12: lock lost during the retrim, STATUS 0x...` | 11 |
| `bringup N=12: retrim still running after 64 polls, STATUS 0x...` | 11 |
| `bringup N=12: N must be 10, 12, 14 or 16` | 12 |
| `bringup N=12: simulation stopped, ...` (unusable parameter file, `$fatal`, REF stopped) | 20 |

`make bringup-all` runs every corner and N and prints one summary line each. `make bringup N=12 BRINGUP_ARGS=+ring_dead` stops every ring edge in the model and must end with error 1.

The first `make bringup` builds the model (about 17 s and 27 CPU seconds with two jobs), and later runs reuse it. A bring-up run takes about 0.2 CPU seconds for 3.3 us of simulated time.
