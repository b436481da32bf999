import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

SETTINGS = {10: (0, 0), 12: (1, 0), 14: (0, 1), 16: (1, 1)}
SETTLE_OUTPUT_CYCLES = 4
COUNT_OUTPUT_CYCLES = 8
EDGE_TIME = 15e-12

# Register states (bit k is Q(k+1)) that take longest to join the counting cycle
SLOWEST_START = {10: 13, 12: 13, 14: 6, 16: 6}


# DECK

def start_state(state):
    """Initial conditions on the counter flops for a register state (bit k is Q(k+1)).

    Each slave gets q and its complement s, so the flop starts settled in that state."""
    levels = {}
    for k in range(4):
        bit = (state >> k) & 1
        levels[f"q{k + 1}"], levels[f"s{k + 1}"] = bit, 1 - bit
    return " ".join(f"v(xdut.{node})={{vdd*{level}}}" for node, level in levels.items())


def deck(corner, ratio, frequency, state=None):
    nsel0, nsel1 = SETTINGS[ratio]
    state = SLOWEST_START[ratio] if state is None else state
    period = 1.0 / frequency
    cycles = (SETTLE_OUTPUT_CYCLES + COUNT_OUTPUT_CYCLES + 1) * ratio + 2
    stop = cycles * period
    step = period / 100
    return f"""div check {corner} N={ratio}
{spicerun.header(corner)}
.include inv.sp
{spicerun.netlist(["div"])}
Vdd vdd 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}
Vsel0 sel0 0 {{vdd*{1 - nsel0}}}
Vsel1 sel1 0 {{vdd*{1 - nsel1}}}
Vck ckin 0 PULSE(0 {{vdd}} {period / 4:.4e} {EDGE_TIME} {EDGE_TIME} {period / 2 - EDGE_TIME:.4e} {period:.4e})

* ck and the selects through kit inverters, fb into the detector's input inverter
Xdrive 0 vdd ckin ck INVx1_ASAP7_75t_L
Xsel0 0 vdd sel0 nsel0 INVx1_ASAP7_75t_L
Xsel1 0 vdd sel1 nsel1 INVx1_ASAP7_75t_L
Xdut vdiv 0 ck nsel0 nsel1 fb div
Xload 0 vdd fb fbload INVx1_ASAP7_75t_L
Cload fbload 0 0.5f
.ic {start_state(state)}

.options method=trap
.tran {step:.4e} {stop:.4e} 0 {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata div_n{ratio}.dat v(ck) v(fb) i(vdiv)
.endc
.end
"""


# READING

def load(path):
    """Time, ck, fb and supply current columns of one wrdata file."""
    table = np.array(spicerun.read_vectors(path))
    if table.ndim != 2 or table.shape[1] != 4:
        raise spicerun.SimulationError(f"{Path(path).name} does not hold time, ck, fb and current")
    return table


def launch_delay(ck_edges, fb_edges, start):
    """Mean and spread of the time from the last ck edge before each fb edge after start."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges >= start]
    slots = np.searchsorted(ck_edges, fb_edges) - 1
    if fb_edges.size == 0 or np.any(slots < 0):
        raise ValueError("no fb edge with a ck edge before it")
    delays = fb_edges - ck_edges[slots]
    return float(np.mean(delays)), float(np.ptp(delays))
