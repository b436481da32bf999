#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]
import blocks  # noqa: E402
import kitcell  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BANDS = (0, 15)
N_DIV = 16
NSEL = {"nsel0": 1, "nsel1": 1}
INVERTER = "INVx1_ASAP7_75t_L"

# POWER-UP TIMING
RAMP = 1e-9
RST_RELEASE = 6e-9
# Band 0 at ss needs 10.8 ns from release to its eighth steady period, band 15 at most 2.9 ns,
# so band 15 stops 6 ns after release. Its drift is fitted over the last 3 ns, which begin after
# its start at every corner. Against the 8 ns run this read the same start times at tt, ss and
# ff, end frequencies within 0.02% and drifts within 0.02 %/ns.
STOP = {0: 20e-9, 15: 12e-9}
DRIFT_SPAN = {0: 5e-9, 15: 3e-9}
# The power-up with rst held runs on its own under a tight charge tolerance, and the run from
# release starts from every node voltage it ended at. At tt in band 15 that read the start, end
# frequency and drift of the single run (2.063 ns, 5.8017 GHz, 0.021 %/ns) in 15812 Newton
# iterations against 18244. The ramp runs to QUIET_FROM with a 5 ps cap, because a 10 ps cap
# collapsed just after it at ff in band 0. The quiet rest goes on from there with a 20 ps cap,
# which ended within 7 uV of the 5 ps run on every node at tt and ff and within 3 mV on two latch
# nodes at ss, and read the same start times, fb edges and first ring edges (tt band 0, ss bands
# 0 and 15). A 50 ps cap collapsed at ss.
HELD_UNTIL = RST_RELEASE - 0.1e-9
HELD_STEP = 5e-12
QUIET_FROM = 2e-9
QUIET_STEP = 20e-12
EDGE = 20e-12
DRIVE_OHMS = 1000

# A 2.5 ps cap collapsed to "timestep too small" at ff on an edge of the dynamic divider. The
# static divider ran clean with it at tt and ff in band 15, and a run that still collapses is
# repeated once with half the cap. The pump's tight charge tolerance is left out: at the cap it
# only added rejected steps (tt band 15: 28858 against 18244 Newton iterations, start 2.061
# against 2.063 ns, end frequency 5.8035 against 5.8017 GHz).
MAX_STEP = 2.5e-12

# START CRITERION
STABLE_EDGES = 8
PERIOD_TOLERANCE = 0.05
FINAL_PERIODS = 8


# MEASUREMENT

def periods_settled(edges, release, count=STABLE_EDGES, tolerance=PERIOD_TOLERANCE, final=FINAL_PERIODS):
    """Time from release until count rising edges in a row each close a period within tolerance of the final one.

    The final period is the mean of the last final periods of the record. Returns None when the
    record never settles that way, and raises on input that can't be timed.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite list of times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not increasing")
    if not np.isfinite(release):
        raise ValueError("release time must be finite")
    if count < 1 or final < 1:
        raise ValueError("count and final must be positive")

    edges = edges[edges > release]
    if len(edges) < max(count, final) + 1:
        return None
    periods = np.diff(edges)
    target = float(np.mean(periods[-final:]))
    good = np.abs(periods / target - 1) <= tolerance

    # periods[k] closes at edges[k + 1]
    run = 0
    for k, inside in enumerate(good):
        run = run + 1 if inside else 0
        if run == count:
            return float(edges[k + 1] - release)
    return None


def period_drift(edges, span=5e-9):
    """Slope of the clock period over the last span of the record, in percent of the last period per ns."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be increasing finite times")
    late = edges[edges >= edges[-1] - span] if len(edges) else edges
    if len(late) < 4:
        raise ValueError("fewer than four edges to fit a drift")
    periods = np.diff(late)
    slope = np.polyfit(late[1:], periods, 1)[0]
    return float(slope / periods[-1] * 100 * 1e-9)


def running(edges, start, stop, count=STABLE_EDGES, gap=2e-9):
    """True when at least count rising edges fall in [start, stop] and the last is within gap of stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite list of times")
    inside = edges[(edges >= start) & (edges <= stop)]
    return len(inside) >= count and stop - inside[-1] <= gap


def toggles(rising, falling, release):
    """True when fb both rises and falls after the release, whichever comes first."""
    counts = []
    for edges in (rising, falling):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise ValueError("edges must be a finite list of times")
        counts.append(np.count_nonzero(edges > release))
    return min(counts) >= 1


# DECK

def pwl(points, offset=0.0):
    """PWL text of (time, value) points, moved back by offset, with the value reached by then at time 0."""
    if offset:
        times, values = zip(*points)
        points = [(0.0, float(np.interp(offset, times, values)))] + [(t - offset, v) for t, v in points if t > offset]
    return "PWL(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def drive(name, level, vdd, release=None, offset=0.0):
    """A control pin from a PWL source through 1 kOhm, rising with the supply and optionally falling at release."""
    points = [(0.0, 0.0), (RAMP, level * vdd)]
    if release is not None:
        points += [(release, level * vdd), (release + EDGE, 0.0)]
    return f"V{name} drv_{name} 0 {pwl(points, offset)}\nR{name} drv_{name} {name} {DRIVE_OHMS}\n"


def final_state(path):
    """Every node voltage at the last time point of a wrdata file with its names, leaving out time,
    which ngspice writes again among the vectors, branch currents and the models' internal nodes,
    which an initial condition can't name."""
    path = Path(path)
    if not path.exists():
        raise spicerun.SimulationError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or not rows[0] or rows[0][0] != "time" or len(rows[-1]) != len(rows[0]):
        raise spicerun.SimulationError(f"{path.name} holds no named record")
    try:
        values = [float(word) for word in rows[-1]]
    except ValueError:
        raise spicerun.SimulationError(f"{path.name} ends in a line that is not numbers") from None
    if not all(np.isfinite(values)):
        raise spicerun.SimulationError(f"{path.name} ends in a value that is not a number")
    state = {name: value for name, value in zip(rows[0][1:], values[1:])
             if "#" not in name and "(" not in name and name != "time"}
    if not state:
        raise spicerun.SimulationError(f"{path.name} holds no node voltage")
    return state


def deck(corner, band, hold, probe, vmid, step=MAX_STEP, until=None, state=None, since=HELD_UNTIL):
    """The start-up run. until stops a run with rst held there and writes every vector; state starts
    the run from the node voltages of such a run at since, with every source moved back by since."""
    vdd = spicerun.corner_value(corner, "vdd")
    resistor, _, c2 = spicerun.filter_values(corner)
    offset = 0.0 if state is None else since
    bits = {"bias_en": 1, "reg_en": 1, "tsel0": 0, "tsel1": 0} | NSEL
    bits |= {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    pins = "".join(drive(name, level, vdd, offset=offset) for name, level in bits.items())
    pins += drive("rst", 1, vdd, RST_RELEASE, offset) if hold else drive("rst", 0, vdd, offset=offset)
    loads = "".join(f"Xld_{out} 0 vser {out} ld_{out} {INVERTER}\nCld_{out} {out} 0 9f\nCly_{out} ld_{out} 0 1f\n"
                    for out in ("ck_i", "ck_q", "ck_ib", "ck_qb"))
    ramp = pwl([(0.0, 0.0), (RAMP, vdd)], offset)
    if state is None:
        start = f".ic v(vctrl)={vmid:.6f}"
    else:
        items = [f"v({node})={volts:.6g}" for node, volts in state.items()]
        start = "\n".join(".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8))
    if until is None:
        options = "method=trap"
        analysis = f"tran {step:.4e} {STOP[band] - offset:.4e} 0 {step:.4e}{' uic' if state is None else ''}"
        record = f"wrdata {probe} v(ck_div) v(fb) v(vreg) v(p0) v(p4) v(xdiv.ck2)"
    else:
        # only the end is kept, since every vector of the whole run fills 15 MB
        options = "method=trap chgtol=1e-16"
        analysis = (f"tran {MAX_STEP:.4e} {until - offset:.4e} {until - offset - 4 * step:.4e} {step:.4e}"
                    f"{' uic' if state is None else ''}")
        record = f"set wr_singlescale\nset wr_vecnames\nwrdata {probe} all"
    return f"""julep-clock start-up {corner} band {band} {'with' if hold else 'without'} rst
{spicerun.header(corner)}
{spicerun.netlist(["bias", "reg", "ring", "buf", "div"])}
.include {INVERTER}.sp

* SUPPLIES
Vdd vdd 0 {ramp}
Vser vser 0 {ramp}

* CONTROL PINS
{pins}
* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Xring vreg 0 rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf
Xdiv vdd 0 ck_div nsel0 nsel1 fb div

* CONTROL VOLTAGE
* C1 of the filter is replaced by a held source, so VCTRL sits at the vmid tap behind the
* filter resistor and C2 as it would with the preset done.
Vctrl vhold 0 {vmid:.6f}
Rlf vhold vctrl {resistor:.6g}
Clf vctrl 0 {c2:.6g}

* BIAS LOADS
Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4
Cvtap vtap 0 1f

* NEXT STAGES
{loads}Xfb 0 vdd fb fb_load {INVERTER}
Cfb fb_load 0 1f

{start}
.options {options}
.control
{analysis}
{record}
quit
.endc
.end
"""


# CASES

def _run(make, folder, name, steps):
    """Run make(step) at each cap in turn while the step collapses."""
    for number, step in enumerate(steps):
        try:
            return spicerun.run(make(step), folder, name)
        except spicerun.SimulationError:
            log = folder / f"{name}.log"
            if not (log.exists() and "timestep too small" in log.read_text().lower()) or number == len(steps) - 1:
                raise
            log.rename(folder / f"{name}_collapsed.log")


def run_case(corner, band, hold, folder, vmid):
    """Start time or None, fb toggled, ck_div still running, final frequency and drift (None without edges)."""
    name = f"b{band}_{'rst' if hold else 'free'}"
    probe = f"{name}.dat"
    state, offset = None, 0.0
    if hold:
        ramp, held = f"{name}_ramp.txt", f"{name}_held.txt"
        _run(lambda step: deck(corner, band, True, ramp, vmid, step, until=QUIET_FROM), folder, f"{name}_ramp",
             (HELD_STEP, MAX_STEP))
        ramped = final_state(folder / ramp)
        _run(lambda step: deck(corner, band, True, held, vmid, step, until=HELD_UNTIL, state=ramped, since=QUIET_FROM),
             folder, f"{name}_held", (QUIET_STEP, HELD_STEP))
        state, offset = final_state(folder / held), HELD_UNTIL
    _run(lambda step: deck(corner, band, hold, probe, vmid, step, state=state), folder, name, (MAX_STEP, MAX_STEP / 2))
    time, columns, _ = phase.read_wrdata(folder / probe)
    time = time + offset
    if len(columns) < 2:
        raise spicerun.SimulationError(f"{probe} lacks ck_div or fb")
    vdd = spicerun.corner_value(corner, "vdd")
    ck_edges = phase.rising_edges(time, columns[0], vdd / 2)
    fb_edges = phase.rising_edges(time, columns[1], vdd / 2)
    fb_falls = phase.rising_edges(time, vdd - columns[1], vdd / 2)
    start = periods_settled(ck_edges, RST_RELEASE)
    final = drift = None
    late = ck_edges[ck_edges > RST_RELEASE]
    if len(late) > FINAL_PERIODS:
        final = 1 / float(np.mean(np.diff(late)[-FINAL_PERIODS:]))
        drift = period_drift(late, DRIFT_SPAN[band])
    alive = running(ck_edges, RST_RELEASE, float(time[-1]))
    return start, toggles(fb_edges, fb_falls, RST_RELEASE), alive, final, drift


def run_corner(corner, folder, margin=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    began = spicerun.cpu_seconds()
    vmid = blocks.vmid_tap(corner, folder / "bias")
    print(f"vmid_v = {vmid:.4f}")
    started = True
    for band in BANDS:
        # A run that fails is no figure: it ends the bench with an error, never a ring that did
        # not start. In the CI run of 0050dc4 a netlist without the filter read startup_ok = 0.
        start, fb_ok, _, final, drift = run_case(corner, band, True, folder, vmid)
        if start is None or not fb_ok:
            started = False
            print(f"{corner} band {band}: ring did not start or fb did not toggle", file=sys.stderr)
        else:
            print(f"start_ns_b{band} = {start * 1e9:.3f}")
        if final is not None:
            print(f"f_end_ghz_b{band} = {final / 1e9:.4f}")
            print(f"drift_pct_per_ns_b{band} = {drift:.3f}")

        # latch margin only, not a pass condition; band 0 still drifts at the end of the run, so
        # a running ring counts here even where the start criterion is not met
        if not margin:
            continue
        try:
            _, _, free_alive, _, _ = run_case(corner, band, False, folder, vmid)
            print(f"starts_without_rst_b{band} = {int(free_alive)}")
        except (spicerun.SimulationError, ValueError) as error:
            print(f"{corner} band {band} without rst: {error}", file=sys.stderr)
    print(f"cpu_s = {spicerun.cpu_seconds() - began:.1f}")
    return started


def main():
    parser = argparse.ArgumentParser(description="Cold start of the oscillator path with and without ring reset.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=CORNERS)
    parser.add_argument("--all", action="store_true", help="tt, ss and ff one after another")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--margin", action="store_true",
                        help="also start each band without rst, which no row needs and doubles the CPU time")
    options = parser.parse_args()

    corners = CORNERS if options.all else (options.corner,)
    base = Path(options.dir or ROOT / "build" / "startup").resolve()
    passed = True
    for corner in corners:
        folder = base / corner if options.all or options.dir is None else base
        print(f"== {corner}")
        passed = run_corner(corner, folder, options.margin) and passed
    # a ring that does not start is a figure for the row to judge; a failed simulation raises
    print(f"startup_ok = {int(passed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
