"""Bias block with its real loads: output currents, preset taps, start-up and enable."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import kitcell  # noqa: E402
import spicerun  # noqa: E402

INVERTER = "INVx1_ASAP7_75t_L"
EDGE = 15e-12

# TIMELINE
RAMP_END = 100e-9
ON_WINDOW = (350e-9, 400e-9)
TAP_ENDS = {"vmid_v": 400e-9, "vlow_v": 500e-9, "vhigh_v": 600e-9}  # each setting holds until then
DISABLE = 650e-9
OFF_WINDOW = (900e-9, 950e-9)
ENABLE = 950e-9
STOP = 1.25e-6

# PASS LIMITS
CURRENT_RANGE_UA = (7.0, 13.0)
TAP_TARGETS_V = {"vlow_v": 0.35, "vmid_v": 0.45, "vhigh_v": 0.55}  # at 0.70 V, scaled with vdd
TAP_NOMINAL_VDD = 0.70
TAP_TOLERANCE_V = 0.005
OFF_LIMIT_NA = 5.0
START_LIMIT_NS = 100.0
SETTLE_TOLERANCE = 0.02
COLUMNS = ["time", "icp", "ireg", "vtap", "enable", "supply", "vdd"]


# MEASUREMENT
def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    return time, value


def level(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time, value = _checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def sample(time, value, at):
    time, value = _checked(time, value)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:g} s lies outside the waveform")
    return float(np.interp(at, time, value))


def crossing(time, value, threshold, after, rising=True):
    """First time after `after` at which the waveform crosses threshold in the given direction."""
    time, value = _checked(time, value)
    above = value >= threshold
    for index in np.flatnonzero(time[1:] > after):
        if above[index + 1] != above[index] and above[index + 1] == rising:
            fraction = (threshold - value[index]) / (value[index + 1] - value[index])
            found = time[index] + fraction * (time[index + 1] - time[index])
            if found >= after:
                return float(found)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g} after {after:g} s")


def settle_time(time, value, start, stop, final, tolerance):
    """Time after start from which the waveform stays within tolerance*|final| of final until stop."""
    time, value = _checked(time, value)
    if final == 0 or tolerance <= 0:
        raise ValueError("settling needs a non-zero final value and a positive tolerance")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    window_time, window_value = time[inside], value[inside]
    outside = np.abs(window_value - final) > tolerance * abs(final)
    if outside[-1]:
        raise ValueError("waveform has not settled by the end of the window")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    band = final + np.sign(window_value[last] - final) * tolerance * abs(final)
    fraction = (band - window_value[last]) / (window_value[last + 1] - window_value[last])
    return float(window_time[last] + fraction * (window_time[last + 1] - window_time[last]) - start)


def startup_time(time, waveforms, start, stop, finals, tolerance):
    """Worst settling time over several waveforms, each against its own final value."""
    if not waveforms or set(waveforms) != set(finals):
        raise ValueError("every waveform needs exactly one final value")
    return max(settle_time(time, waveforms[name], start, stop, finals[name], tolerance) for name in waveforms)


# DECK
def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def deck(corner):
    enable_input = pwl([(0, 0), (DISABLE, 0), (DISABLE + EDGE, "{vdd}"), (ENABLE, "{vdd}"), (ENABLE + EDGE, 0)])
    tsel0_input = pwl([(0, "{vdd}"), (TAP_ENDS["vmid_v"], "{vdd}"), (TAP_ENDS["vmid_v"] + EDGE, 0),
                       (TAP_ENDS["vlow_v"], 0), (TAP_ENDS["vlow_v"] + EDGE, "{vdd}")])
    tsel1_input = pwl([(0, "{vdd}"), (TAP_ENDS["vlow_v"], "{vdd}"), (TAP_ENDS["vlow_v"] + EDGE, 0),
                       (TAP_ENDS["vhigh_v"], 0), (TAP_ENDS["vhigh_v"] + EDGE, "{vdd}")])
    return f"""bias check at {corner}
{spicerun.header(corner)}
{kitcell.cell_text(INVERTER)}
{spicerun.netlist(["bias"])}
* SUPPLY
Vdd vdd 0 PWL(0 0 {RAMP_END:g} {{vdd}})
Vsupply vdd vdd_bias 0

* CONTROLS THROUGH KIT INVERTERS
Ven enable_in 0 {enable_input}
Vt0 tsel0_in 0 {tsel0_input}
Vt1 tsel1_in 0 {tsel1_input}
Xen 0 vdd enable_in bias_en {INVERTER}
Xt0 0 vdd tsel0_in tsel0 {INVERTER}
Xt1 0 vdd tsel1_in tsel1 {INVERTER}

* BLOCK AND LOADS
Xbias vdd_bias 0 bias_en tsel0 tsel1 icp ireg vtap bias
Vicp icp_load icp 0
Npump icp_load icp_load vdd vdd pmos_lvt l=42n nfin=100  $ pump diode and its filter cap
Cpump icp_load vdd {{200f*cscale}}
Vireg ireg ireg_load 0
Nreg ireg_load ireg_load 0 0 nmos_lvt l=42n nfin=4
Nbuffer 0 vtap 0 0 nmos_lvt l=21n nfin=4

* Gear, because trap rings by microamps in the ammeter currents once the block is off.
* The step is capped at 20 ps since the re-enable edge aborts on a 1e-22 s step at 100 ps.
.options method=gear
.tran 1p {STOP:g} 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vicp) i(vireg) v(vtap) v(bias_en) i(vsupply) v(vdd)
quit
.endc
.end
"""


# FIGURES
def load(path):
    table = np.array(spicerun.read_vectors(path))
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise ValueError(f"{Path(path).name} does not hold {len(COLUMNS)} columns")
    return table


def measure(table, vdd):
    wave = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    time = wave["time"]
    result = {}

    on = {name: level(time, wave[name], *ON_WINDOW) for name in ("icp", "ireg")}
    result["icp_ua"] = on["icp"] * 1e6
    result["ireg_ua"] = on["ireg"] * 1e6
    result["supply_ua"] = level(time, wave["supply"], *ON_WINDOW) * 1e6
    for name, at in TAP_ENDS.items():
        result[name] = sample(time, wave["vtap"], at - 2e-9)

    currents = {name: wave[name] for name in ("icp", "ireg")}
    result["ramp_start_ns"] = startup_time(time, currents, 0.0, ON_WINDOW[1], on, SETTLE_TOLERANCE) * 1e9
    result["icp_off_na"] = abs(level(time, wave["icp"], *OFF_WINDOW)) * 1e9
    result["ireg_off_na"] = abs(level(time, wave["ireg"], *OFF_WINDOW)) * 1e9
    result["supply_off_na"] = abs(level(time, wave["supply"], *OFF_WINDOW)) * 1e9
    rise = crossing(time, wave["enable"], vdd / 2, ENABLE - 1e-9, rising=True)
    result["startup_ns"] = startup_time(time, currents, rise, STOP, on, SETTLE_TOLERANCE) * 1e9
    return result


def failures(result, vdd):
    found = []
    low, high = CURRENT_RANGE_UA
    for name in ("icp_ua", "ireg_ua"):
        if not low <= result[name] <= high:
            found.append(f"{name} {result[name]:.2f} outside {low} to {high}")
    for name, target in TAP_TARGETS_V.items():
        expected = target * vdd / TAP_NOMINAL_VDD
        if abs(result[name] - expected) > TAP_TOLERANCE_V:
            found.append(f"{name} {result[name]:.4f} more than {TAP_TOLERANCE_V} V from {expected:.4f}")
    for name in ("icp_off_na", "ireg_off_na"):
        if result[name] > OFF_LIMIT_NA:
            found.append(f"{name} {result[name]:.2f} above {OFF_LIMIT_NA}")
    if result["startup_ns"] > START_LIMIT_NS:
        found.append(f"startup_ns {result['startup_ns']:.1f} above {START_LIMIT_NS}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    options = parser.parse_args()
    folder = Path(options.dir or ROOT / "build" / "bias" / options.corner)

    try:
        vdd = spicerun.corner_value(options.corner, "vdd")
        spicerun.run(deck(options.corner), folder, "bias_check")
        result = measure(load(folder / "wave.txt"), vdd)
    except (spicerun.SimulationError, ValueError) as error:
        print(f"bias_check failed: {error}", file=sys.stderr)
        return 1

    result["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# {options.corner}, schematic")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    problems = failures(result, vdd)
    for problem in problems:
        print(f"FAIL {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
