#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402
from divdeck import COUNT_OUTPUT_CYCLES, SETTINGS, SETTLE_OUTPUT_CYCLES, deck, launch_delay, load  # noqa: E402
from phase import rising_crossings  # noqa: E402

# band 15 at VCTRL 0.55 V plus at least 10% (vco bench: 8.27, 6.41 and 10.03 GHz)
TOP_FREQUENCY = {"tt": 9.4e9, "ss": 7.94e9, "ff": 11.4e9}  # ss: band 15 at 0.55 V at ss and 0 C, plus 10%


# MEASUREMENT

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


def mean_power(times, current, supply, start, stop):
    """Average power drawn from a supply whose branch current is current (ngspice sign)."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (times >= start) & (times <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("power window holds fewer than two points")
    energy = np.trapezoid(-current[keep], times[keep]) * supply
    return float(energy / (times[keep][-1] - times[keep][0]))


def measure(table, ratio, supply):
    times, ck, fb, current = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    ck_edges = rising_crossings(times, ck, supply / 2)
    fb_edges = rising_crossings(times, fb, supply / 2)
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
