#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

# band 15 at VCTRL 0.55 V plus at least 10% (vco bench: 8.27, 6.41 and 10.03 GHz)
TOP_FREQUENCY = {"tt": 9.4e9, "ss": 7.94e9, "ff": 11.4e9}  # ss: band 15 at 0.55 V at ss and 0 C, plus 10%
SETTINGS = {10: (0, 0), 12: (1, 0), 14: (0, 1), 16: (1, 1)}
SETTLE_OUTPUT_CYCLES = 4
COUNT_OUTPUT_CYCLES = 8
EDGE_TIME = 15e-12

# Register states (bit k is Q(k+1)) that take longest to join the counting cycle
SLOWEST_START = {10: 13, 12: 13, 14: 6, 16: 6}


# MEASUREMENT

def rising_edges(times, values, level):
    """Interpolated times where values cross level going up."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(values)) or np.any(np.diff(times) < 0):
        raise ValueError("waveform has non-finite values or time running backwards")

    # ngspice prints sub-attosecond steps at source breakpoints as repeated times
    keep = np.append(np.diff(times) > 0, True)
    times, values = times[keep], values[keep]
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def division(ck_edges, fb_edges, ratio, settle_cycles, count_cycles):
    """Count fb edges in a window of count_cycles*ratio ck periods after settle_cycles*ratio.

    Returns (ok, fb_count, ck_count). ok needs exactly count_cycles fb edges in the window
    and every fb interval in it equal to ratio ck periods.
    """
    ck_edges = np.asarray(ck_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    first = settle_cycles * ratio
    last = first + count_cycles * ratio
    if ck_edges.size <= last:
        raise ValueError(f"only {ck_edges.size} ck edges, the window needs {last + 1}")
    start, stop = ck_edges[first], ck_edges[last]
    inside = fb_edges[(fb_edges >= start) & (fb_edges < stop)]
    ck_count = last - first
    if inside.size != count_cycles:
        return False, int(inside.size), ck_count
    slots = np.searchsorted(ck_edges, inside)
    ok = bool(np.all(np.diff(slots) == ratio))
    return ok, int(inside.size), ck_count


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


def mean_power(times, current, supply, start, stop):
    """Average power drawn from a supply whose branch current is current (ngspice sign)."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (times >= start) & (times <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("power window holds fewer than two points")
    energy = np.trapezoid(-current[keep], times[keep]) * supply
    return float(energy / (times[keep][-1] - times[keep][0]))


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


def load(path):
    """Time, ck, fb and supply current columns of one wrdata file."""
    table = np.array(spicerun.read_vectors(path))
    if table.ndim != 2 or table.shape[1] != 4:
        raise spicerun.SimulationError(f"{Path(path).name} does not hold time, ck, fb and current")
    return table


def measure(table, ratio, supply):
    times, ck, fb, current = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    ck_edges = rising_edges(times, ck, supply / 2)
    fb_edges = rising_edges(times, fb, supply / 2)
    ok, fb_count, ck_count = division(ck_edges, fb_edges, ratio, SETTLE_OUTPUT_CYCLES, COUNT_OUTPUT_CYCLES)
    start = ck_edges[SETTLE_OUTPUT_CYCLES * ratio]
    stop = ck_edges[(SETTLE_OUTPUT_CYCLES + COUNT_OUTPUT_CYCLES) * ratio]
    delay, spread = launch_delay(ck_edges, fb_edges, start)
    power = mean_power(times, current, supply, start, stop)
    return {
        f"div_ok_n{ratio}": int(ok),
        f"div_fb_edges_n{ratio}": fb_count,
        f"div_ck_edges_n{ratio}": ck_count,
        f"div_fb_mhz_n{ratio}": fb_count / (stop - start) / 1e6,
        f"div_delay_ps_n{ratio}": delay * 1e12,
        f"div_delay_spread_ps_n{ratio}": spread * 1e12,
        f"div_power_uw_n{ratio}": power * 1e6,
    }


def check(corner, ratio, folder, state=None, frequency=None):
    frequency = frequency or TOP_FREQUENCY[corner]
    spicerun.run(deck(corner, ratio, frequency, state), folder, f"div_n{ratio}")
    table = load(Path(folder) / f"div_n{ratio}.dat")
    return measure(table, ratio, spicerun.corner_value(corner, "vdd"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(TOP_FREQUENCY))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--ratio", type=int, action="append", choices=sorted(SETTINGS))
    parser.add_argument("--state", type=int, choices=range(16), help="counter state at power-up")
    parser.add_argument("--ghz", type=float, help="ck frequency instead of the corner's top")
    arguments = parser.parse_args()
    folder = Path(arguments.dir or ROOT / "build" / "div" / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "tools" / "kitcell.py"), "INVx1_ASAP7_75t_L",
                    str(folder / "inv.sp")], check=True)

    began = time.process_time()
    failed = False
    frequency = arguments.ghz * 1e9 if arguments.ghz else TOP_FREQUENCY[arguments.corner]
    print(f"div_ck_ghz = {frequency / 1e9:.3f}")
    for ratio in arguments.ratio or sorted(SETTINGS):
        try:
            figures = check(arguments.corner, ratio, folder, arguments.state, frequency)
        except (spicerun.SimulationError, ValueError) as error:
            print(f"N={ratio}: {error}", file=sys.stderr)
            print(f"div_ok_n{ratio} = 0")
            failed = True
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        failed |= not figures[f"div_ok_n{ratio}"]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - began + children.ru_utime + children.ru_stime:.1f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
