#!/usr/bin/env python3
"""Supply step bench: the regulated ring at mid-band with VCTRL held at the vmid tap, VDD stepped by +5% and -5%."""

import argparse
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]
import blocks  # noqa: E402
import kitcell  # noqa: E402
import regulator  # noqa: E402
import spicerun  # noqa: E402

DECK = Path(__file__).resolve().parent / "supply.sp"
INVERTER = "INVx1_ASAP7_75t_L"
BAND = 8                 # middle of the 16 bands
VCTRL_STEP = 0.01
SUPPLY_STEP = 0.05

# TIMELINE
EDGE = 100e-12
# The band switches' terminals follow VREG through 20k and their capacitors, up to 9 ns at ss,
# so the ring's frequency still moved 0.08% between the halves of a window that began 4 ns after
# a step. Each stepped level therefore runs 8 ns before its window.
T_UP = 9e-9
T_DOWN = 21e-9
T_CTL = 33e-9
STOP = 39e-9
SETTLED = 4e-9           # each level is read over the last 4 ns before the next change
# 2.5 ps collapsed within the first ns at tt and ff while the load inverters' outputs were bare
MAX_STEP = 2.5e-12
DRIFT_LIMIT_PCT = 0.05   # frequency change between the halves of a window that still counts as settled


class MeasurementError(ValueError):
    pass


# MEASUREMENT

def distinct_times(table):
    """Rows with strictly rising time; ngspice repeats a time at source breakpoints, the last row wins."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] < 2:
        raise MeasurementError("waveform table needs a time column and at least three rows")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError("time runs backwards")
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    return table[keep]


def window_frequency(time, signal, start, stop, least=3):
    """Frequency from the first and last rising zero crossings of a differential signal inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasurementError("time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    crossings = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < max(least, 2):
        raise MeasurementError(f"only {crossings.size} rising crossings between {start:g} and {stop:g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def shift_pct(nominal, stepped):
    """Largest frequency shift of the stepped levels from the nominal one, in percent, positive."""
    if nominal <= 0 or not stepped or min(stepped) <= 0:
        raise MeasurementError("frequencies must be positive")
    return max(abs(value / nominal - 1) for value in stepped) * 100


def drift_pct(time, signal, start, stop):
    """Frequency change between the two halves of a window, in percent of the first half."""
    middle = (start + stop) / 2
    first = window_frequency(time, signal, start, middle, least=2)
    second = window_frequency(time, signal, middle, stop, least=2)
    return abs(second / first - 1) * 100


# DECK

def filter_resistor(corner):
    """R1 of ip/lf.sp at the corner, which sits between VCTRL and C1 in the loop."""
    text = (ROOT / "ip" / "lf.sp").read_text()
    match = re.search(r"(?m)^R1\s+\S+\s+\S+\s+\{([0-9.]+)([kM]?)\*rscale\}", text)
    if not match:
        raise spicerun.SimulationError("ip/lf.sp has no R1 of the form {VALUE*rscale}")
    value = float(match.group(1)) * {"k": 1e3, "M": 1e6, "": 1.0}[match.group(2)]
    return value * spicerun.corner_value(corner, "rscale")


def prepare(corner, folder, step, vctrl):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.inc").write_text(spicerun.header(corner))
    (folder / "netlist.inc").write_text(spicerun.netlist(["bias", "reg", "ring", "buf"]))
    (folder / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
    bits = "\n".join(f".param bit{bit}={(BAND >> bit) & 1}" for bit in range(4))
    snapshot = " ".join(f"v(p{k})={vctrl * (0.5 + 0.5 * np.sin(np.pi * (0.125 - k / 4))):.4f}" for k in range(8))
    (folder / "params.inc").write_text(
        f".param vctrl={vctrl:.6f} dvctl={VCTRL_STEP} rfilter={filter_resistor(corner):.6g}\n"
        f".param tup={T_UP:g} tdown={T_DOWN:g} tctl={T_CTL:g} tedge={EDGE:g}\n{bits}\n"
        f".ic {snapshot} v(vreg)={vctrl:.6f}\n")
    (folder / "tran.inc").write_text(f".tran {step:g} {STOP:g} 0 {step:g}\n")


def simulate(corner, folder, vctrl):
    """Run the deck, halving the step cap once if the step collapses on a ring edge."""
    step = MAX_STEP
    while True:
        prepare(corner, folder, step, vctrl)
        try:
            spicerun.run(DECK.read_text(), folder, "supply")
            return distinct_times(spicerun.read_vectors(folder / "supply.txt"))
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step < MAX_STEP:
                raise
            step /= 2


def measure(table, vdd):
    time, ring, vreg, supply, current = (table[:, k] for k in range(5))
    windows = {"nominal": T_UP, "up": T_DOWN, "down": T_CTL}
    frequency, level, rail, drift = {}, {}, {}, {}
    for name, end in windows.items():
        start = end - SETTLED
        frequency[name] = window_frequency(time, ring, start, end)
        drift[name] = drift_pct(time, ring, start, end)
        level[name] = regulator.window_mean(time, vreg, start, end)
        rail[name] = regulator.window_mean(time, supply, start, end)

    result = {"f_ghz": frequency["nominal"] / 1e9,
              "shift_up_pct": (frequency["up"] / frequency["nominal"] - 1) * 100,
              "shift_down_pct": (frequency["down"] / frequency["nominal"] - 1) * 100,
              "shift_pct": shift_pct(frequency["nominal"], [frequency["up"], frequency["down"]]),
              "drift_pct": max(drift.values()),
              "vreg_v": level["nominal"]}
    result["psrr_db"] = min(regulator.rejection_db(rail[name] - rail["nominal"], level[name] - level["nominal"])
                            for name in ("up", "down"))
    result["ring_ma"] = regulator.window_mean(time, current, T_UP - SETTLED, T_UP) * 1e3

    # CLOSED-LOOP POLE
    period = 1 / frequency["down"]
    before = regulator.window_mean(time, vreg, T_CTL - SETTLED / 2, T_CTL)
    after = regulator.window_mean(time, vreg, STOP - 1.5e-9, STOP)
    grid, smooth = regulator.moving_mean(time, vreg, period, start=T_CTL - 1e-9, stop=STOP - period)
    result["reg_pole_mhz"] = regulator.step_pole_hz(grid, smooth, T_CTL, before, after) / 1e6
    result["vdd_v"] = vdd
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    folder = Path(options.dir or ROOT / "build" / "supply" / options.corner).resolve()
    started = clock.process_time()

    try:
        vdd = spicerun.corner_value(options.corner, "vdd")
        vmid = blocks.vmid_tap(options.corner, folder / "bias")
        result = {"vmid_v": vmid} | measure(simulate(options.corner, folder / "step", vmid), vdd)
        load = result["vreg_v"] / (result["ring_ma"] * 1e-3)
        result["ota_noise_nv"] = regulator.ota_noise(options.corner, vmid, load, folder / "noise") * 1e9
    except (spicerun.SimulationError, MeasurementError, regulator.MeasurementError, OSError) as error:
        print(f"supply failed: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = clock.process_time() - started + children.ru_utime + children.ru_stime
    resistor = filter_resistor(options.corner)
    print(f"# {options.corner}, schematic, band {BAND}, VCTRL at the vmid tap through {resistor:.0f} Ohm")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if result["drift_pct"] > DRIFT_LIMIT_PCT:
        print(f"supply failed: frequency still drifting by {result['drift_pct']:.3f}% inside a window", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
