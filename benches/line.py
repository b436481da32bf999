import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path[:0] = [str(ROOT / "tools"), str(BENCHES)]

import blocks  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402

BANDS = range(8)
LEVELS = ("low", "mid", "high")
RATES_GHZ = np.linspace(2.5, 4.0, 16)
TAPS = [f"t{k}" for k in range(9)]
COLUMNS = TAPS + ["vregd", "xreg.gate", "vline_reg", "vline_dd"]
WAVE_NAMES = [f"v({name})" for name in TAPS + ["vregd", "xreg.gate"]] + ["i(vline_reg)", "i(vline_dd)"]

# RUNS
# The bands step from the fastest to the slowest, so that no step turns off a bit-2 switch, whose
# terminals take longest to find their mean again. Each band runs at a clock period near its own
# delay, as in lock, which also keeps the line's current and so VREGD nearly the same from band to
# band. The regulator rings for about 2 ns after a step of its load.
ORDER = (7, 6, 5, 4, 3, 2, 1, 0)
TAP_ORDER = ("mid", "high", "low")
# A 7 ps cap read within 1.3 ps (0.6%) of a 5 ps cap over the eight bands at the tt vmid and vhigh
# taps, for 80% of its CPU time. With 10 ps the vhigh run at tt put NaN into the BSIM-CMG state
# in its first picoseconds. A run that collapses is repeated with the next cap.
STEP_CAPS_S = (7e-12, 5e-12, 2.5e-12)
EDGE_S = 20e-12
# Each run starts with a lead-in of its first band while the regulator settles. The pass gate
# starts at the regulator's operating point into a DC load of the line's expected current, which
# read within 4 mV of the running gate at every corner and tap. A gate 34 mV off (ss vmid) threw
# VREGD 140 mV high for 3 ns, and 60 mV off (tt vlow) lost edges in the line.
STARTUP_S = 1.5e-9
SETTLE_S = 0.4e-9  # after each band step, the regulator's ringing then within 1 to 2% of D
# The line takes about the same charge a cycle at every corner: 333 fC in band 7 at tt vmid, and as
# VREGD to the power 1.2 from tap to tap. The other taps scale the vmid run's own charge.
LINE_CHARGE_C = 333e-15
LINE_CHARGE_V = 0.451
CHARGE_POWER = 1.2
# D guesses: at vmid from the typical corner, at the other taps from the measured vmid table. Each
# slot holds the settling time and FLIGHT guessed delays, so one edge launched after the settling
# lands inside it. A band that catches none is run again from longer guesses.
VMID_GUESS_S = [150e-12 + 50e-12 * (7 - band) for band in BANDS]
TAP_RATIO = {"high": 0.72, "low": 1.9}
FLIGHT = {"first": 1.6, "measured": 1.25}
RETRY_STRETCH = 1.6


class MeasurementError(ValueError):
    pass


@dataclass
class LineTable:
    """D, VREGD and the line's VREGD current for each band at the vlow, vmid and vhigh taps."""
    taps: dict
    delays: dict = field(default_factory=dict)
    vregd: dict = field(default_factory=dict)
    current: dict = field(default_factory=dict)
    supply_current: dict = field(default_factory=dict)


# MEASUREMENTS

def read_waves(path):
    """Time and the bench's columns from its wrdata file."""
    try:
        time_s, columns, names = phase.read_wrdata(path)
    except ValueError as failure:
        raise MeasurementError(str(failure)) from None
    if names is None or [name.lower() for name in names] != WAVE_NAMES:
        raise MeasurementError(f"{Path(path).name} does not hold the line bench's columns")
    return time_s, dict(zip(COLUMNS, columns))


def tap_edges(time_s, waves, level):
    """Rising crossings of level by t0 to t8."""
    try:
        return [phase.rising_crossings(time_s, waves[name], level) for name in TAPS]
    except (KeyError, ValueError) as failure:
        raise MeasurementError(f"tap edges: {failure}") from None


def follow(edges):
    """One row of nine crossing times for each t0 edge that has reached t8, found tap by tap.

    No rising edge is in flight when the run starts, so the first edge of each tap belongs to the
    first edge of the tap before, and every later edge to the next, whatever the delay against the
    period. A tap whose
    first edge comes first, or that loses or gains an edge, fails."""
    if len(edges) != len(TAPS):
        raise MeasurementError(f"{len(edges)} taps, {len(TAPS)} needed")
    rows = np.asarray(edges[0], dtype=float)[:, None]
    if not len(rows):
        raise MeasurementError("t0 never rose")
    for k in range(1, len(TAPS)):
        following = np.asarray(edges[k], dtype=float)
        index = np.searchsorted(following, rows[:, -1], side="right")
        reached = index < len(following)
        if not np.any(reached):
            raise MeasurementError(f"no edge reached t{k}")
        index = index[reached]
        if index[0] != 0:
            raise MeasurementError(f"t{k} rose before t{k - 1}")
        if np.any(np.diff(index) != 1):
            raise MeasurementError(f"an edge was lost or added between t{k - 1} and t{k}")
        rows = np.column_stack([rows[reached], following[index]])
    return rows


def slot_delay(rows, start, stop):
    """Mean t0 to t8 delay of the edges launched at or after start that reached t8 by stop, and
    their number."""
    inside = (rows[:, 0] >= start) & (rows[:, -1] <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no whole edge from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.mean(rows[inside, -1] - rows[inside, 0])), int(np.count_nonzero(inside))


def window_mean(time_s, values, start, stop):
    grid = np.union1d(time_s[(time_s > start) & (time_s < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time_s, values), grid) / (stop - start))


def log_fit(volts, delays):
    """ln D as a quadratic in volts through three points, centred on the middle one."""
    volts = np.asarray(volts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if volts.shape != (3,) or delays.shape != (3,):
        raise MeasurementError("the fit takes three points")
    if not (np.all(np.diff(volts) > 0) and np.all(delays > 0)):
        raise MeasurementError("the fit needs rising volts and positive delays")
    centre = float(volts[1])
    return centre, np.polyfit(volts - centre, np.log(delays), 2)


def fitted_delay(table, band, volts, against="vctrl"):
    """D in s of a band at a held VCTRL (or a VREGD, against="vregd"), from the three-tap fit."""
    if against == "vctrl":
        abscissa = [table.taps[level] for level in LEVELS]
    elif against == "vregd":
        abscissa = [table.vregd[band][f"v{level}"] for level in LEVELS]
    else:
        raise ValueError(f"no fit against {against!r}")
    centre, coefficients = log_fit(abscissa, [table.delays[band][f"v{level}"] for level in LEVELS])
    return np.exp(np.polyval(coefficients, np.asarray(volts, dtype=float) - centre))


def gain(volts, delays):
    """dD/dV at the middle point of the three-point fit, in s/V (negative for a line)."""
    centre, coefficients = log_fit(volts, delays)
    return float(delays[1] * coefficients[1])


def band_overlap_pct(delays):
    """Least overlap of neighbouring bands, as a share of the wider of the two spans, in percent.

    A band spans D(vhigh) to D(vlow), and band b + 1, the faster, overlaps band b by
    D_(b+1)(vlow) - D_b(vhigh)."""
    bands = sorted(delays)
    if len(bands) < 2:
        raise MeasurementError("overlap needs at least two bands")
    worst = None
    for slower, faster in zip(bands, bands[1:]):
        spans = [delays[band]["vlow"] - delays[band]["vhigh"] for band in (slower, faster)]
        if min(spans) <= 0:
            raise MeasurementError(f"band {slower} or {faster} does not fall with VCTRL")
        share = 100.0 * (delays[faster]["vlow"] - delays[slower]["vhigh"]) / max(spans)
        worst = share if worst is None else min(worst, share)
    return worst


def brackets(period, d_mid, d_low):
    """T/2 < D(vmid) < T < D(vlow)."""
    return period / 2 < d_mid < period < d_low


def pick_band(table, period):
    """The controller's band search: from the slowest band toward the fastest, the first band with
    T/2 < D(vmid) < T, confirmed by D(vlow) > T. None if that band fails to confirm or none is found.
    table is a LineTable or {band: {"vmid": D, "vlow": D}} in s."""
    delays = table.delays if isinstance(table, LineTable) else table
    for band in sorted(delays):
        if period / 2 < delays[band]["vmid"] < period:
            return band if delays[band]["vlow"] > period else None
    return None


def bracket_misses(delays, rates_hz):
    """Rates with no band that brackets one period."""
    return sum(1 for rate in rates_hz
               if not any(brackets(1 / rate, row["vmid"], row["vlow"]) for row in delays.values()))


def start_errors(delays, rates_hz):
    """(T - D(vmid)) / T in percent of the band that the search picks at each rate, None where it
    picks none."""
    errors = []
    for rate in rates_hz:
        band = pick_band(delays, 1 / rate)
        errors.append(None if band is None else 100.0 * (1 - delays[band]["vmid"] * rate))
    return errors


def rising_bands(delays, level):
    """Fails unless every band is slower than the next at a tap, as the band plan has them."""
    values = [delays[band][level] for band in sorted(delays)]
    for band, slower, faster in zip(sorted(delays)[1:], values, values[1:]):
        if not faster < slower:
            raise MeasurementError(f"band {band} reads {faster * 1e12:.1f} ps at {level}, "
                                   f"not under {slower * 1e12:.1f} ps")


# DECK

def clock(periods, counts, vdd):
    """ck as a PWL of whole periods, counts[k] of periods[k] in slot k, and the slot bounds."""
    corners = ["0 0"]
    bounds = []
    now = periods[0] / 2
    for period, count in zip(periods, counts):
        start = now
        for _ in range(count):
            corners += [f"{now:.6e} 0", f"{now + EDGE_S:.6e} {vdd:g}", f"{now + period / 2:.6e} {vdd:g}",
                        f"{now + period / 2 + EDGE_S:.6e} 0"]
            now += period
        bounds.append((start, now))
    return "Vck ck 0 PWL(" + " ".join(corners) + ")\n", bounds


def band_sources(bands, bounds, periods, vdd):
    """band0 to band2 as PWLs that step a quarter period before each slot, while ck is low."""
    lines = []
    for bit in range(3):
        level = [vdd * ((band >> bit) & 1) for band in bands]
        corners = [f"0 {level[0]:g}"]
        for k in range(1, len(bands)):
            step = bounds[k][0] - periods[k - 1] / 4
            corners += [f"{step:.6e} {level[k - 1]:g}", f"{step + EDGE_S:.6e} {level[k]:g}"]
        lines.append(f"Vband{bit} band{bit}_src 0 PWL({' '.join(corners)})\n")
    return "".join(lines)


def initial(vctrl, vdd, gate, band):
    """ck low, p0 low and p1 to p9 high, so the line starts with a falling wave on its way and no
    rising edge in flight. Every off switch terminal sits at its running mean and the pass gate near
    its running value."""
    nodes = {"vregd": vctrl, "xreg.gate": gate, "xline.ckb": vdd, "xline.ckd": 0.0,
             "xline.q": 0.0, "xline.qb": vctrl}
    for k in range(10):
        level = vctrl if k else 0.0
        nodes[f"xline.p{k}"] = level
        nodes[f"xline.p{k}b"] = vctrl - level
        for bit in range(3):
            off = (band >> bit) & 1
            nodes[f"xline.s{bit}_{k}"] = level + 0.5 * vctrl if off else vctrl
            nodes[f"xline.s{bit}_{k}b"] = 1.5 * vctrl - level if off else vctrl
    for k in range(9):
        high = vdd if k else 0.0
        nodes |= {f"xline.xr{k}.x": vdd - high, f"xline.xr{k}.xb": high, f"xline.xr{k}.s": vdd,
                  f"xline.xr{k}.sb": vdd, f"t{k}": high, f"t{k}b": vdd - high}
    items = [f"v({node})={volts:.6f}" for node, volts in nodes.items()]
    return "".join(f".ic {' '.join(items[k:k + 8])}\n" for k in range(0, len(items), 8))


def slots(guesses, flight):
    """Bands, clock periods and counts: a lead-in of the first band while the regulator settles,
    then every band in ORDER."""
    bands = [ORDER[0]] + list(ORDER)
    periods = [guesses[ORDER[0]]] + [guesses[band] for band in ORDER]
    counts = [math.ceil(STARTUP_S / periods[0])]
    counts += [math.ceil((SETTLE_S + flight * period) / period) + 1 for period in periods[1:]]
    return bands, periods, counts


def run_tap(corner, folder, cells, vctrl, guesses, gate, name, flight):
    """One transient at a held VCTRL; returns {band: reading or None} and the final pass gate."""
    vdd = spicerun.corner_value(corner, "vdd")
    bands, periods, counts = slots(guesses, flight)
    ck, bounds = clock(periods, counts, vdd)
    stop = bounds[-1][1]
    (folder / "cells.inc").write_text(cells)
    for cap in STEP_CAPS_S:
        values = {"vctrl": vctrl, "step": cap, "stop": stop}
        (folder / "line.inc").write_text("".join(f".param {key}={value:.10g}\n" for key, value in values.items())
                                         + ".csparam step=step stop=stop\n" + ck
                                         + band_sources(bands, bounds, periods, vdd) + initial(vctrl, vdd, gate, bands[0]))
        try:
            spicerun.run((BENCHES / "line.sp").read_text(), folder, name)
            break
        except spicerun.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or cap == STEP_CAPS_S[-1]:
                raise
            (folder / f"{name}.log").replace(folder / f"{name}_{cap * 1e12:g}ps_collapsed.log")
    waves_path = folder / f"{name}.txt"
    (folder / "line.txt").replace(waves_path)
    time_s, waves = read_waves(waves_path)
    rows = follow(tap_edges(time_s, waves, vdd / 2))
    readings = {}
    for band, period, (start, end) in list(zip(bands, periods, bounds))[1:]:
        settled = start + SETTLE_S
        try:
            delay, count = slot_delay(rows, settled, end)
        except MeasurementError:
            readings[band] = None
            continue
        readings[band] = {"delay": delay, "count": count, "period": period,
                          "vregd": window_mean(time_s, waves["vregd"], settled, end),
                          "current": window_mean(time_s, waves["vline_reg"], settled, end),
                          "supply_current": window_mean(time_s, waves["vline_dd"], settled, end)}
    return readings, float(waves["xreg.gate"][-1])


def pass_gate(corner, folder, cells, vctrl, current):
    """The regulator's pass gate at its operating point into a DC load of current at vctrl."""
    vdd = spicerun.corner_value(corner, "vdd")
    deck = (f"pass gate {corner}\n.include header.inc\n{cells}\nVdd vdd 0 {vdd}\nVhi hi 0 {vdd}\n"
            "Rbias_en hi bias_en 1k\nRreg_en hi reg_en 1k\nRtsel0 tsel0 0 1k\nRtsel1 tsel1 0 1k\n"
            f"Vctrl vctrl 0 {vctrl:.6f}\nXbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias\n"
            "Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4\nCicp icp 0 {4*cjfin}\nCvtap vtap 0 1f\n"
            f"Xreg vdd 0 vctrl vregd reg_en ireg reg\nIline vregd 0 {current:.6e}\n"
            ".control\nop\nlet gate = v(xreg.gate)\nprint gate\n.endc\n.end\n")
    found = spicerun.run(deck, folder, "gate")
    if "gate" not in found:
        raise MeasurementError("the pass gate operating point printed no gate")
    return found["gate"]


def band_table(corner, folder, cells=None):
    """The band table at the corner's own vlow, vmid and vhigh taps, with the clock at each band's
    own delay."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.inc").write_text(spicerun.header(corner))
    cells = cells if cells is not None else spicerun.netlist(["bias", "reg", "dline"])
    taps = blocks.preset_taps(corner, folder / "taps")
    table = LineTable(taps=dict(taps))
    charge = LINE_CHARGE_C * (taps["mid"] / LINE_CHARGE_V) ** CHARGE_POWER
    for level in TAP_ORDER:
        if level == "mid":
            guesses, flight = list(VMID_GUESS_S), FLIGHT["first"]
        else:
            guesses = [table.delays[band]["vmid"] * TAP_RATIO[level] for band in BANDS]
            flight = FLIGHT["measured"]
        first = charge * (taps[level] / taps["mid"]) ** CHARGE_POWER / guesses[ORDER[0]]
        gate = pass_gate(corner, folder, cells, taps[level], first)
        for attempt in range(2):
            readings, gate = run_tap(corner, folder, cells, taps[level], guesses, gate, f"{level}_{attempt}", flight)
            missing = [band for band, reading in readings.items() if reading is None]
            if not missing:
                break
            if attempt:
                raise MeasurementError(f"bands {missing} at v{level} gave no whole edge")
            guesses = [reading["delay"] * 1.05 if reading else guesses[band] * RETRY_STRETCH
                       for band, reading in sorted(readings.items())]
        if level == "mid":
            charge = readings[ORDER[0]]["current"] * readings[ORDER[0]]["period"]
        for band, reading in readings.items():
            for key, store in (("delay", table.delays), ("vregd", table.vregd), ("current", table.current),
                               ("supply_current", table.supply_current)):
                store.setdefault(band, {})[f"v{level}"] = reading[key]
        print(f"v{level} {taps[level]:.4f} V: " + ", ".join(
            f"band {band} {table.delays[band][f'v{level}'] * 1e12:.1f} ps" for band in BANDS), flush=True)
    for level in LEVELS:
        rising_bands(table.delays, f"v{level}")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    spicerun.use("deskew")
    folder = Path(arguments.dir or f"build/line/{arguments.corner}").resolve()
    table = band_table(arguments.corner, folder)
    delays = table.delays
    rates = RATES_GHZ * 1e9
    errors = start_errors(delays, rates)
    picked = [error for error in errors if error is not None]

    for level in LEVELS:
        print(f"v{level}_v = {table.taps[level]:.4f}")
    print(f"delay_min_ps = {delays[7]['vhigh'] * 1e12:.1f}")
    print(f"delay_max_ps = {delays[0]['vlow'] * 1e12:.1f}")
    for band in BANDS:
        for level in LEVELS:
            print(f"band_{band}_v{level}_ps = {delays[band][f'v{level}'] * 1e12:.1f}")
    for band in BANDS:
        kd = gain([table.taps[level] for level in LEVELS], [delays[band][f"v{level}"] for level in LEVELS])
        print(f"kd_{band}_ns_per_v = {kd * 1e9:.3f}")
    steps = [delays[band]["vmid"] / delays[band + 1]["vmid"] - 1 for band in range(7)]
    room = [(delays[band]["vlow"] / delays[band]["vmid"] - 1) / 2 for band in range(8)]
    print(f"band_step_pct = {100 * max(steps):.1f}")
    print(f"band_step_room_pct = {100 * min(room):.1f}")
    print(f"band_overlap_pct = {band_overlap_pct(delays):.1f}")
    print(f"bracket_misses = {bracket_misses(delays, rates)}")
    print(f"search_misses = {errors.count(None)}")
    if picked:
        print(f"start_error_pct = {max(picked):.1f}")
    print(f"line_ma_vmid = {np.mean([table.current[band]['vmid'] for band in BANDS]) * 1e3:.3f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, OSError, KeyError) as failure:
        sys.exit(f"line: {failure}")
