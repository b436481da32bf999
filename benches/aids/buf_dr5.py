#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import kitcell  # noqa: E402
import spicerun  # noqa: E402

# name: corner, VREG (V), phase frequency (Hz)
POINTS = {
    "ff": ("ff", 0.35, 2.5e9),
    "ss": ("ss", 0.55, 4.4e9),
    "tt": ("tt", 0.45, 4.0e9),
    # band 15 at VCTRL 0.55 V plus at least 10%, where the divider must still count
    "ss_top": ("ss", 0.55, 7.94e9),  # band 15 at 0.55 V at ss and 0 C, plus 10%
    "ff_top": ("ff", 0.55, 11.4e9),
}
EDGE_LIMIT = 20e-12
CYCLES = 12
SETTLE_CYCLES = 4
SOURCE_EDGE = 15e-12
DRIVER_FINS = 2
WIRE_LOAD = 9.4e-15  # with the kit inverter input (0.6 to 0.7 fF) about 10 fF
DIVIDER_WIRE = 1e-15
PROBES = ["ck_i", "ck_ib", "ck_q", "ck_qb", "ck_div", "p0", "p2"]


# MEASUREMENT

def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    if len(time) != len(values) or len(time) < 2:
        raise ValueError("time and values must be equal sequences of two or more points")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def edge_times(time, values, swing, rising):
    """20-80% duration of every complete edge in one direction."""
    low, middle, high = 0.2 * swing, 0.5 * swing, 0.8 * swing
    start_level, end_level = (low, high) if rising else (high, low)
    starts = crossings(time, values, start_level, rising)
    ends = crossings(time, values, end_level, rising)
    durations = []
    for centre in crossings(time, values, middle, rising):
        before = [t for t in starts if t <= centre]
        after = [t for t in ends if t >= centre]
        if before and after:
            durations.append(after[0] - before[-1])
    return durations


def clock_figures(time, values, swing, minimum_cycles=3):
    """Toggling, frequency and worst 20-80% rise and fall of a clock at full swing.

    A clock that does not cross 20% and 80% of swing at least minimum_cycles times
    each way is reported as not toggling, with zero frequency and no edges.
    """
    rises = edge_times(time, values, swing, True)
    falls = edge_times(time, values, swing, False)
    if min(len(rises), len(falls)) < minimum_cycles:
        return {"toggles": False, "frequency": 0.0, "rise": None, "fall": None}
    centres = crossings(time, values, 0.5 * swing, True)
    frequency = (len(centres) - 1) / (centres[-1] - centres[0])
    return {"toggles": True, "frequency": frequency, "rise": max(rises), "fall": max(falls)}


def mean_delay(time, leading, lead_level, lagging, lag_level):
    """Mean time from each rising crossing of leading to the next rising crossing of lagging."""
    lead = crossings(time, leading, lead_level, True)
    lag = crossings(time, lagging, lag_level, True)
    delays = []
    for edge in lead:
        later = [t for t in lag if t > edge]
        if later:
            delays.append(later[0] - edge)
    if not delays:
        raise ValueError("no rising edge of the lagging signal follows the leading one")
    return sum(delays) / len(delays)


# TESTBENCH

def deck(corner, vreg, frequency, inverter_path):
    period = 1.0 / frequency
    lines = [f"buf dr5 {corner} vreg={vreg} f={frequency / 1e9:.2f}GHz", spicerun.header(corner)]
    lines.append(f".include {inverter_path}")
    lines.append(spicerun.netlist(["buf"]))

    lines.append("* SUPPLIES")
    lines.append("Vdd vdd 0 {vdd}")
    lines.append(f"Vreg vreg 0 {vreg}")

    lines.append("* RING-LIKE PHASES")
    width = period / 2 - SOURCE_EDGE
    # p4 to p7 start high, so time zero is already a running ring state
    for k in range(8):
        delay = period + (k % 4) * period / 8
        first, second = (vreg, 0) if k < 4 else (0, vreg)
        lines.append(f"Vs{k} s{k} 0 PULSE({first} {second} {delay:.6e} {SOURCE_EDGE:.1e} {SOURCE_EDGE:.1e} "
                     f"{width:.6e} {period:.6e})")
        lines.append(f"Ndn{k} p{k} s{k} 0 0 nmos_lvt l=21n nfin={DRIVER_FINS}")
        lines.append(f"Ndp{k} p{k} s{k} vreg vreg pmos_lvt l=21n nfin={DRIVER_FINS}")

    # Start the transient from the state of the phases at time zero (uic), because the
    # operating point of the latches needs gmin and source stepping, which log singular matrices.
    vdd = spicerun.corner_value(corner, "vdd")
    for k in range(8):
        high = k < 4
        lines.append(f".ic v(s{k})={vreg if high else 0} v(p{k})={0 if high else vreg} "
                     f"v(xbuf.x{k})={vdd if high else 0} v(xbuf.y{k})={0 if high else vdd} "
                     f"v(xbuf.s{k})={vdd}")
    lines.append(f".ic v(vdd)={vdd} v(vreg)={vreg}")

    lines.append("* BUFFERS AND LOADS")
    lines.append("Xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf")
    for name in ["ck_i", "ck_ib", "ck_q", "ck_qb"]:
        lines.append(f"Xl_{name} 0 vdd {name} n_{name} INVx1_ASAP7_75t_L")
        lines.append(f"Cw_{name} {name} 0 {WIRE_LOAD:.3e}")
        lines.append(f"Cn_{name} n_{name} 0 1f")
    lines.append("Xl_div 0 vdd ck_div n_div INVx1_ASAP7_75t_L")
    lines.append(f"Cw_div ck_div 0 {DIVIDER_WIRE:.3e}")
    lines.append("Cn_div n_div 0 1f")

    stop = (CYCLES + 1) * period
    settle = (SETTLE_CYCLES + 1) * period
    probes = " ".join(f"v({name})" for name in PROBES)
    lines += [
        f".tran {period / 200:.4e} {stop:.4e} 0 {period / 200:.4e} uic",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"meas tran supply_current avg i(Vdd) from={settle:.6e} to={stop:.6e}",
        "print supply_current",
        f"wrdata waves.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_waves(path, settle):
    """Time and one list per probe from a wrdata file, dropping the points before settle."""
    rows = spicerun.read_vectors(path)
    if any(len(row) != len(PROBES) + 1 for row in rows):
        raise spicerun.SimulationError(f"{Path(path).name} does not hold time and {len(PROBES)} probes")
    rows = [row for row in rows if row[0] >= settle]
    if len(rows) < 10:
        raise spicerun.SimulationError(f"{Path(path).name} has too few points after settling")
    time = [row[0] for row in rows]
    return time, {probe: [row[index + 1] for row in rows] for index, probe in enumerate(PROBES)}


def measure_point(name, folder):
    corner, vreg, frequency = POINTS[name]
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    inverter_path = folder / "inverter.sp"
    inverter_path.write_text(kitcell.cell_text("INVx1_ASAP7_75t_L"))
    printed = spicerun.run(deck(corner, vreg, frequency, inverter_path.name), folder, "dr5")
    time, waves = load_waves(folder / "waves.txt", (SETTLE_CYCLES + 1) / frequency)
    vdd = spicerun.corner_value(corner, "vdd")

    divider = clock_figures(time, waves["ck_div"], vdd)
    in_phase = clock_figures(time, waves["ck_i"], vdd)
    phase = clock_figures(time, waves["p0"], vreg)
    lag = delay = 0.0
    if in_phase["toggles"]:
        lag = 360.0 * frequency * mean_delay(time, waves["ck_i"], vdd / 2, waves["ck_q"], vdd / 2)
        delay = mean_delay(time, waves["p0"], vreg / 2, waves["ck_i"], vdd / 2)
    power = -printed["supply_current"] * vdd
    return {"corner": corner, "vreg": vreg, "frequency": frequency, "divider": divider,
            "in_phase": in_phase, "phase": phase, "lag": lag, "delay": delay,
            "power": power}


def report(name, result):
    failures = []
    divider, in_phase = result["divider"], result["in_phase"]
    print(f"{name}_vreg_v = {result['vreg']}")
    print(f"{name}_div_toggles = {int(divider['toggles'])}")
    print(f"{name}_div_ghz = {divider['frequency'] / 1e9:.4f}")
    if not divider["toggles"]:
        failures.append(f"{name}: ck_div does not toggle")
    for label, figures in (("div", divider), ("i", in_phase)):
        for edge in ("rise", "fall"):
            if figures[edge] is None:
                failures.append(f"{name}: ck_{label} has no {edge} edges")
                continue
            print(f"{name}_{label}_{edge}_ps = {figures[edge] * 1e12:.2f}")
            if figures[edge] > EDGE_LIMIT:
                failures.append(f"{name}: ck_{label} {edge} {figures[edge] * 1e12:.1f} ps")
    if result["phase"]["toggles"]:
        print(f"{name}_phase_rise_ps = {result['phase']['rise'] * 1e12:.2f}")
    print(f"{name}_delay_ps = {result['delay'] * 1e12:.2f}")
    print(f"{name}_iq_lag_deg = {result['lag']:.2f}")
    if not 45.0 < result["lag"] < 135.0:
        failures.append(f"{name}: ck_q lags ck_i by {result['lag']:.0f} degrees")
    print(f"{name}_power_mw = {result['power'] * 1e3:.4f}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="buffer start-up with ring swing at the DR-5 points")
    parser.add_argument("--dir", default=str(ROOT / "build" / "buf" / "dr5"))
    parser.add_argument("--points", nargs="+", choices=sorted(POINTS), default=["ff", "ss"])
    arguments = parser.parse_args(argv)

    failures = []
    for name in arguments.points:
        try:
            failures += report(name, measure_point(name, arguments.dir))
        except spicerun.SimulationError as error:
            failures.append(f"{name}: {error}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
