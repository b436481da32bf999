#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kitcell  # noqa: E402
import spicerun  # noqa: E402

INVERTER = "INVx1_ASAP7_75t_L"
RAMP = 1e-9
QUIET_AFTER = 2e-9
STOP = 30e-9
MAX_STEP = 5e-12
# With the clock held the divider is quiet after the ramp, and a 20 ps cap took 3106 Newton
# iterations against 12182 at tt with no edge and the same levels. The ramp collapsed the step at
# 50 ps. A held run that collapses is repeated at MAX_STEP: the TSPC divider of DR-17 at ss, with
# ck low, collapsed at 20 ps and gave its 95 edges at 5 ps, so a fault still shows.
HELD_MAX_STEP = 20e-12
# nsel1 = nsel0 = 1 (N = 16), the setting that the start-up bench runs
NSEL = (1, 1)
N_DIV = 16
STATES = ("high", "low")

# CONTROL
# The same deck with ck running must give the edges of a divide-by-16, or a held run that reads
# no edge proves nothing.
CLOCK_HZ = 2e9
CLOCK_EDGE = 20e-12
CONTROL_STOP = 20e-9


class MeasurementError(ValueError):
    pass


# MEASUREMENT

def crossings_after(times, values, level, start):
    """Count of crossings of level in either direction after start."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasurementError("times and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("time runs backwards")
    if times[-1] <= start:
        raise MeasurementError("the record ends before the quiet window starts")

    # the sample at start sets the side that fb must stay on
    keep = times >= start
    first = np.searchsorted(times, start, side="right") - 1
    if first >= 0:
        keep[first] = True
    side = values[keep] >= level
    return int(np.count_nonzero(side[1:] != side[:-1]))


def expected_edges(clock_hz, start, stop, n=N_DIV):
    """fb crossings that a divide-by-n gives between start and stop, as a fraction."""
    if not (clock_hz > 0 and stop > start and n > 1):
        raise MeasurementError("the control needs a running clock, a window and a ratio")
    return 2 * (stop - start) * clock_hz / n


def control_agrees(count, expected):
    """A count within one crossing of the fraction passes."""
    return abs(count - expected) <= 1.0


# DECK

def deck(corner, state, inverter_path, probe, step=MAX_STEP):
    vdd = spicerun.corner_value(corner, "vdd")
    ramp = f"PWL(0 0 {RAMP:.3e} {vdd})"

    # ck comes from a kit inverter on the ramped supply, so it follows the supply high, or stays low
    clock_input = {"high": "0", "low": "vsup", "running": "clock_in"}[state]
    stop = CONTROL_STOP if state == "running" else STOP
    period = 1 / CLOCK_HZ
    source = (f"Vclock clock_in 0 PULSE(0 {vdd} {QUIET_AFTER:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
              f"{period / 2 - CLOCK_EDGE:.4e} {period:.4e})\n" if state == "running" else "")
    selects = "\n".join(f"Vsel{bit} sel{bit}_in 0 {{vdd*{1 - level}}}\n"
                        f"Xsel{bit} 0 vsup sel{bit}_in nsel{bit} {INVERTER}\n"
                        f"Cwsel{bit} nsel{bit} 0 1f"
                        for bit, level in enumerate(NSEL))
    return f"""divider with its clock held {state} {corner}
{spicerun.header(corner)}
.include {inverter_path}
{spicerun.netlist(["div"])}

* SUPPLY
Vsup vsup 0 {ramp}

* CLOCK AND SELECTS
{source}Xck 0 vsup {clock_input} ck {INVERTER}
Cwck ck 0 1f
{selects}

* DIVIDER AND LOAD
Xdut vsup 0 ck nsel0 nsel1 fb div
Xload 0 vsup fb fb_load {INVERTER}
Cload fb_load 0 0.5f

.options method=trap
.tran {MAX_STEP:.3e} {stop:.3e} 0 {step:.3e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {probe} v(fb) v(ck) v(xdut.ck2)
.endc
.end
"""


def run_state(corner, state, folder):
    folder.mkdir(parents=True, exist_ok=True)
    inverter_path = folder / f"{INVERTER}.sp"
    inverter_path.write_text(kitcell.cell_text(INVERTER))
    probe = f"clock_{state}.txt"
    try:
        spicerun.run(deck(corner, state, inverter_path.name, probe, HELD_MAX_STEP), folder, f"clock_{state}")
    except spicerun.SimulationError as failure:
        if "timestep too small" not in str(failure).lower():
            raise
        (folder / f"clock_{state}.log").replace(folder / f"clock_{state}_collapsed.log")
        spicerun.run(deck(corner, state, inverter_path.name, probe), folder, f"clock_{state}")
    return fb_edges(folder / probe, state, spicerun.corner_value(corner, "vdd"))


def control_run(corner, folder):
    """fb crossings after the quiet time with ck running, and the count a divide-by-16 gives."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    spicerun.run(deck(corner, "running", f"{INVERTER}.sp", "clock_running.txt"), folder, "clock_running")
    rows = np.array(spicerun.read_vectors(folder / "clock_running.txt"))
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise spicerun.SimulationError("clock_running.txt does not hold time, fb, ck and ck2")
    vdd = spicerun.corner_value(corner, "vdd")
    running = crossings_after(rows[:, 0], rows[:, 1], vdd / 2, QUIET_AFTER)
    return running, expected_edges(CLOCK_HZ, QUIET_AFTER, CONTROL_STOP)


def fb_edges(path, state, vdd):
    """fb crossings of VDD/2 after the quiet time, from a file of time, fb, ck and ck2."""
    rows = np.array(spicerun.read_vectors(path))
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise spicerun.SimulationError(f"{Path(path).name} does not hold time, fb, ck and ck2")
    ck = rows[rows[:, 0] >= QUIET_AFTER, 2]
    expected = {"high": vdd, "low": 0.0}[state]
    if ck.size == 0 or np.max(np.abs(ck - expected)) > 0.1 * vdd:
        raise spicerun.SimulationError(f"ck is not held {state} after {QUIET_AFTER * 1e9:g} ns")
    return crossings_after(rows[:, 0], rows[:, 1], vdd / 2, QUIET_AFTER)


def main():
    parser = argparse.ArgumentParser(description="fb edges of the divider with its clock stopped after the supply ramp")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    folder = Path(arguments.dir or ROOT / "build" / "divstop" / arguments.corner).resolve()

    edges = {}
    for state in STATES:
        edges[state] = run_state(arguments.corner, state, folder)
        print(f"fb_edges_clock_{state} = {edges[state]}")

    running, expected = control_run(arguments.corner, folder)
    print(f"fb_edges_clock_running = {running}")
    print(f"fb_edges_clock_running_expected = {expected:.2f}")
    if not control_agrees(running, expected):
        raise MeasurementError(f"with ck running the divider gave {running} fb crossings, {expected:.2f} expected")
    print(f"fb_edges = {sum(edges.values())}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, OSError) as failure:
        sys.exit(f"divstop: {failure}")
