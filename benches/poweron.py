import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path[:0] = [str(ROOT / "tools"), str(BENCHES)]

import kitcell  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
from blocks import cpu_seconds  # noqa: E402

BLOCKS = ["bias", "reg", "ring", "buf", "div", "cp", "lf"]
INVERTER = "INVx1_ASAP7_75t_L"
BAND = 8
N_DIV = 16

# CONTROLLER TIMING
# REF cycles from the rising edge that enters the bias state, as rtl/julep_ctrl.sv counts them.
TREF = 4e-9
BIAS_CYCLES = 25
PRESET_CYCLES = 256
RELEASE_CYCLE = BIAS_CYCLES + PRESET_CYCLES  # ring_rst falls as the search starts
WINDOW_CYCLES = 32
BAND_WAIT_CYCLES = 16
# The search spends one cycle in its first state and waits BAND_WAIT_CYCLES before it counts.
# The Gray count is sampled on a falling REF edge and read at the second rising edge after it,
# so the counted FB edges lie between the falling edges 2.5 cycles before the rising edges
# that open and close the counting window.
COUNT_FIRST_FALL = RELEASE_CYCLE + 1 + BAND_WAIT_CYCLES - 3  # falling edge after this rising edge

# POWER-UP
RAMP = 1e-9
T_BIAS = 4e-9
EDGE = 20e-12
REF_LEAD_CYCLES = 2  # REF starts toggling this long before the release
STOP_AFTER = 0.3e-9  # past the falling edge that closes the window

# STEPS
# A cap of 20 ps or more collapsed the step at ss on the supply ramp and again about 8 ns after
# bias_en, where the buffer's ck_div flips while VREG is still near 0 V. A cap of 10 ps held, but
# over the whole run it would cost about 1.2 s of CPU per ns. The run therefore takes a 200 ps cap
# and a grid of PWL corners wherever something switches: the ramp, the start of the bias state
# and the start of the preset while VREG rises, 25 ps apart, and the running ring, 50 ps apart.
# ngspice restarts the step at a tenth of the spacing after each corner. The ring itself holds the
# step near 3 ps, and with corners 50 ps apart it ran at the frequency of the 25 ps grid within
# 0.002% at ss, with 18% fewer points. The rest of the bias state has corners 100 ps apart,
# because the bare 200 ps cap collapsed there 46 ns after bias_en.
CAP = 200e-12
GRID = 25e-12
QUIET_GRID = 100e-12
RING_GRID = 50e-12
BIAS_FINE = 20e-9  # after bias_en
PRESET_FINE = 50e-9  # after reg_en, while VREG and the held ring come up

# IDEAL COUNT
GUESS_MARGIN = 0.8  # the vco run takes a guess below the true frequency


class MeasurementError(ValueError):
    pass


# MEASUREMENTS

def ref_edge(cycle):
    """Time of the REF source edge that starts the given cycle, falling half a cycle later."""
    return T_BIAS + cycle * TREF


def falling_edges(time_s, ref, vdd):
    return phase.rising_edges(time_s, vdd - np.asarray(ref, dtype=float), vdd / 2)


def nearest_edge(edges, moment, tolerance=TREF / 4):
    """The edge nearest a nominal time; raises when none lies within tolerance."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no REF edge in the record")
    index = int(np.argmin(np.abs(edges - moment)))
    if abs(edges[index] - moment) > tolerance:
        raise MeasurementError(f"no REF edge within {tolerance * 1e9:.1f} ns of {moment * 1e9:.3f} ns")
    return float(edges[index])


def window_count(fb_edges, start, stop):
    """FB edges counted between two sampling edges: at or after start, before stop."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.ndim != 1 or not np.all(np.isfinite(fb_edges)):
        raise MeasurementError("FB edges must be a list of finite times")
    if np.any(np.diff(fb_edges) <= 0):
        raise MeasurementError("FB edges are not increasing")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasurementError("the window must have a finite start before its stop")
    return int(np.count_nonzero((fb_edges >= start) & (fb_edges < stop)))


def ideal_count(frequency_hz, cycles=WINDOW_CYCLES, n=N_DIV, tref=TREF):
    """FB edges per window at a steady ring frequency, as a fraction."""
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasurementError(f"ring frequency {frequency_hz!r} is not a positive number")
    return frequency_hz * cycles * tref / n


def count_error(count, ideal):
    """Distance of a count from the counts a steady ring can give, floor or ceiling of ideal.

    Depending on the phase at the window's start, a ring at exactly the ideal frequency counts
    either integer next to it, so both are exact."""
    if not np.isfinite(ideal) or ideal < 0:
        raise MeasurementError(f"ideal count {ideal!r} is not a number")
    low, high = math.floor(ideal), math.ceil(ideal)
    if count < low:
        return count - low
    if count > high:
        return count - high
    return 0


def deviation(time_s, values, reference, start, stop):
    """Signed value of values - reference at start, and the signed largest deviation over [start, stop]."""
    time_s = np.asarray(time_s, dtype=float)
    difference = np.asarray(values, dtype=float) - np.asarray(reference, dtype=float)
    if time_s.ndim != 1 or difference.shape != time_s.shape or time_s.size < 2:
        raise MeasurementError("waveform columns must be equal one-dimensional arrays")
    if not (time_s[0] <= start < stop <= time_s[-1]):
        raise MeasurementError("the window is not inside the record")
    inside = (time_s > start) & (time_s < stop)
    grid = np.concatenate([[start], time_s[inside], [stop]])
    trace = np.interp(grid, time_s, difference)
    return float(trace[0]), float(trace[np.argmax(np.abs(trace))])


def window_mean(time_s, values, start, stop):
    time_s = np.asarray(time_s, dtype=float)
    inside = (time_s > start) & (time_s < stop)
    grid = np.concatenate([[start], time_s[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time_s, values), grid) / (stop - start))


# DECK

def grid_source(windows, spacing=GRID, name="grid"):
    """A dummy PWL source with a corner every spacing inside each (start, stop) window."""
    corners = np.unique(np.round(np.concatenate(
        [start + spacing * np.arange(math.floor((stop - start) / spacing + 1e-6)) for start, stop in windows]), 15))
    points = " ".join(f"{moment:.6e} {(index % 2) * 1e-3:g}" for index, moment in enumerate(corners))
    return f"V{name} {name} 0 PWL({points})\nR{name} {name} 0 1k\n"


def schedule():
    times = {"t_bias": ref_edge(0), "t_preset": ref_edge(BIAS_CYCLES), "t_release": ref_edge(RELEASE_CYCLE),
             "ref_first": ref_edge(RELEASE_CYCLE - REF_LEAD_CYCLES)}
    times["window"] = (ref_edge(COUNT_FIRST_FALL) + TREF / 2, ref_edge(COUNT_FIRST_FALL + WINDOW_CYCLES) + TREF / 2)
    times["stop"] = times["window"][1] + STOP_AFTER
    return times


def run_values(times, cap=CAP):
    values = {"ramp": RAMP, "edge": EDGE, "tref": TREF, "step": GRID, "cap": cap, "stop": times["stop"]}
    values |= {name: times[name] for name in ("t_bias", "t_preset", "t_release", "ref_first")}
    lines = [f".param {name}={value:.10g}" for name, value in values.items()]
    lines.append(".csparam step=step stop=stop cap=cap")
    fine = grid_source([(0.0, times["t_bias"] + BIAS_FINE), (times["t_preset"], times["t_preset"] + PRESET_FINE)])
    quiet = grid_source([(times["t_bias"] + BIAS_FINE, times["t_preset"])], QUIET_GRID, "grid_quiet")
    ring = grid_source([(times["ref_first"] - TREF, times["stop"])], RING_GRID, "grid_ring")
    return "\n".join(lines) + "\n" + fine + quiet + ring


def write_fixtures(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    (folder / "header.inc").write_text(spicerun.header(corner))
    (folder / "cells.inc").write_text(spicerun.netlist(BLOCKS))


def power_on(corner, folder):
    """The run from 0 V; its waveform columns and the number of time points."""
    times = schedule()
    (folder / "run.inc").write_text(run_values(times))
    spicerun.run((BENCHES / "poweron.sp").read_text(), folder, "poweron")
    found = re.search(r"Transient timepoints\s*=\s*(\d+)", (folder / "poweron.log").read_text())
    if not found:
        raise MeasurementError("poweron.log gives no count of time points")
    time_s, columns = read_record(folder / "poweron.txt")
    return times, time_s, columns, int(found.group(1))


def read_record(path):
    """Time and the seven signals of a power-on record: ref, fb, vctrl, vtap, C1, vreg and the ring phase."""
    try:
        time_s, columns, _ = phase.read_wrdata(path)
    except ValueError as failure:
        raise MeasurementError(str(failure)) from None
    if len(columns) != 7:
        raise MeasurementError(f"{Path(path).name} holds {len(columns)} signals, 7 expected")
    return time_s, columns


def first_window(times, time_s, columns, vdd):
    """Figures of the first counting window from the power-on record."""
    ref, fb, vctrl, vtap, stored, vreg, ring = columns
    falls = falling_edges(time_s, ref, vdd)
    start = nearest_edge(falls, times["window"][0])
    stop = nearest_edge(falls, times["window"][1])
    fb_edges = phase.rising_edges(time_s, fb, vdd / 2)
    crossings = phase.rising_edges(time_s, ring, 0.0, rearm=-0.1)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 3:
        raise MeasurementError(f"the ring crossed zero {len(crossings)} times in the window")
    release = ref_edge(RELEASE_CYCLE)
    at_release, _ = deviation(time_s, vctrl, vtap, release, start)
    vctrl_start, vctrl_worst = deviation(time_s, vctrl, vtap, start, stop)
    c1_start, _ = deviation(time_s, stored, vtap, start, stop)
    return {"first_count": window_count(fb_edges, start, stop),
            "fb_edges_before": int(np.count_nonzero(fb_edges < start)),
            "vctrl_release_mv": at_release * 1e3,
            "vctrl_start_mv": vctrl_start * 1e3,
            "vctrl_error_mv": vctrl_worst * 1e3,
            "c1_error_mv": c1_start * 1e3,
            "vtap_v": window_mean(time_s, vtap, start, stop),
            "vreg_v": window_mean(time_s, vreg, start, stop),
            "ring_hz": (len(crossings) - 1) / (crossings[-1] - crossings[0])}


def held_frequency(corner, vtap, guess_hz, folder):
    """Ring frequency in the band with VCTRL held at the tap, from the vco bench's run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
    ghz, _, _ = vco.measure(corner, BAND, vtap, guess_hz * GUESS_MARGIN / 1e9, folder, folder / "inverter.sp")
    return ghz * 1e9


def main():
    parser = argparse.ArgumentParser(description="power-on from 0 V at band 8 and the first count of the band search")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    folder = Path(options.dir or ROOT / "build" / "poweron" / options.corner).resolve()
    write_fixtures(options.corner, folder)
    vdd = spicerun.corner_value(options.corner, "vdd")

    times, time_s, columns, points = power_on(options.corner, folder)
    figures = first_window(times, time_s, columns, vdd)
    held = held_frequency(options.corner, figures["vtap_v"], figures["ring_hz"], folder / "held")
    ideal = ideal_count(held)

    print(f"first_count = {figures['first_count']}")
    print(f"ideal_count = {ideal:.3f}")
    print(f"count_error = {count_error(figures['first_count'], ideal)}")
    print(f"count_miss = {abs(count_error(figures['first_count'], ideal))}")
    print(f"vctrl_error_mv = {figures['vctrl_error_mv']:.2f}")
    print(f"vctrl_miss_mv = {abs(figures['vctrl_error_mv']):.2f}")
    print(f"vctrl_start_mv = {figures['vctrl_start_mv']:.2f}")
    print(f"vctrl_release_mv = {figures['vctrl_release_mv']:.2f}")
    print(f"c1_error_mv = {figures['c1_error_mv']:.2f}")
    print(f"vtap_v = {figures['vtap_v']:.4f}")
    print(f"vreg_v = {figures['vreg_v']:.4f}")
    print(f"ring_ghz = {figures['ring_hz'] / 1e9:.4f}")
    print(f"held_ghz = {held / 1e9:.4f}")
    print(f"frequency_error_pct = {(figures['ring_hz'] / held - 1) * 100:.3f}")
    print(f"timepoints = {points}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError, vco.MeasurementError, ValueError, OSError) as failure:
        sys.exit(f"poweron: {failure}")
