"""Tuning range, band overlap and gain of the regulated ring, every band at vlow, the vmid tap and vhigh."""

import argparse
import csv
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]
import blocks  # noqa: E402
import kitcell  # noqa: E402
import spicerun  # noqa: E402

BANDS = range(16)
# The window edges are fixed, and vmid is the bias block's tap at the corner, a ratio of VDD.
VLOW, VHIGH = 0.35, 0.55
KVCO_STEP = 0.01
KVCO_TARGET_GHZ = 4.0
INVERTER = "INVx1_ASAP7_75t_L"

SETTLE_S = 1.5e-9        # regulator settling from the initial conditions
MEASURE_PERIODS = 2
# The sweep starts the pass gate from the band below, which leaves the frequency within 0.5% of
# the 1.5 ns figure after 0.8 ns (0.23% in ss band 14 at vmid, 0.11% in ff band 15 at vhigh) and
# unchanged after 0.5 ns at vlow (ff band 1), and one period is exact once settled. This keeps
# the bench within its CPU budget. The two gain points keep the long run, because the short one
# read Kvco 24% low at ss.
SWEEP_SETTLE_S = {"low": 0.5e-9, "mid": 0.8e-9, "high": 0.8e-9}
SWEEP_PERIODS = 1
STEPS_PER_PERIOD = 50
# Steps above about 3 ps can put NaN into the BSIM-CMG state on a ring edge, after which
# every smaller step fails too. A run where that still happens is repeated with half the cap,
# and the sweep keeps the halved cap. At tt and ff nearly every point collapsed at 2.5 ps until
# the load inverters' outputs carried their loads.
MAX_STEP_S = 2.5e-12
# A guess below the true frequency only lengthens the run, while one above it leaves too few
# periods and costs a rerun, so every guess is a lower bound: band 0 at vlow below every
# corner, then the band below, or band 0 at the previous VCTRL times the least rise over the step.
FIRST_GUESS_GHZ = 0.5
LEAST_RISE = 1.3  # band 0, for each 0.1 V of VCTRL


class MeasurementError(ValueError):
    pass


# MEASUREMENTS

def frequency(time_s, signal, periods=3):
    """Frequency in Hz over the last rising zero crossings of a differential signal."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.shape != signal.shape or len(time_s) < 3:
        raise MeasurementError("time and signal must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time_s) <= 0):
        raise MeasurementError("time does not increase")
    rising = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if len(rising) < periods + 1:
        raise MeasurementError(f"only {len(rising)} rising crossings, {periods + 1} needed")
    rising = rising[-(periods + 1):]
    fraction = -signal[rising] / (signal[rising + 1] - signal[rising])
    crossings = time_s[rising] + fraction * (time_s[rising + 1] - time_s[rising])
    return periods / (crossings[-1] - crossings[0])


def band_overlap_pct(table, bands=BANDS, low=VLOW, high=VHIGH):
    """Least overlap of adjacent bands, as a share of the wider of the two spans, in percent.

    table maps (band, vctrl) to frequency; a band's span is f(high) - f(low), and band b + 1
    overlaps band b by f_b(high) - f_(b+1)(low)."""
    bands = list(bands)
    if len(bands) < 2:
        raise MeasurementError("overlap needs at least two bands")
    worst = None
    for lower, upper in zip(bands, bands[1:]):
        try:
            spans = [table[(band, high)] - table[(band, low)] for band in (lower, upper)]
            overlap = table[(lower, high)] - table[(upper, low)]
        except KeyError as missing:
            raise MeasurementError(f"no frequency for band and vctrl {missing}") from None
        if min(spans) <= 0:
            raise MeasurementError(f"band {lower} or {upper} does not rise with vctrl")
        share = 100.0 * overlap / max(spans)
        worst = share if worst is None else min(worst, share)
    return worst


def slope(frequency_low, frequency_high, step):
    """Gain from two frequencies a step apart, in the frequency unit per volt."""
    if step <= 0:
        raise MeasurementError("the step must be positive")
    return (frequency_high - frequency_low) / step


def tap_band(at, target=KVCO_TARGET_GHZ, bands=len(BANDS)):
    """The controller's band for the target at the vmid tap, where at(band) measures a band's
    frequency there: band 0, the bands that the search visits, then the top band. Each is
    measured once, in rising order where the search allows, since a guess comes from below."""
    at(0)
    band = blocks.controller_band(at, target, bands)
    at(bands - 1)
    return band


def rising_bands(table, vctrl, bands=BANDS):
    """Fails unless each band runs faster than the one below at vctrl, which lets the end bands
    stand for the lowest and highest of them."""
    try:
        values = [table[(band, vctrl)] for band in bands]
    except KeyError as missing:
        raise MeasurementError(f"no frequency for band and vctrl {missing}") from None
    for band, lower, upper in zip(list(bands)[1:], values, values[1:]):
        if not upper > lower:
            raise MeasurementError(f"band {band} runs at {upper:.4g}, not above {lower:.4g}, at {vctrl} V")


def least_rise(v_from, v_to):
    """Lower bound on band 0's frequency ratio from v_from up to v_to."""
    if not v_to > v_from:
        raise MeasurementError(f"the sweep must rise, not go from {v_from} to {v_to} V")
    return LEAST_RISE ** ((v_to - v_from) / 0.1)


def initial_solution(log_text):
    """Node voltages of the initial transient solution that ngspice prints in its log, without
    branch currents."""
    _, found, rest = log_text.partition("Initial Transient Solution")
    if not found:
        raise MeasurementError("the log holds no initial transient solution")
    lines = iter(rest.splitlines())
    for line in lines:
        if line.split()[:1] == ["Node"]:
            break
    else:
        raise MeasurementError("the initial transient solution has no table")
    nodes = {}
    for line in lines:
        words = line.split()
        if not nodes and set(line) <= {"-", " "}:
            continue
        if not words:
            break
        try:
            name, volts = words[0], float(words[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"unreadable line in the initial transient solution: {line!r}") from None
        if len(words) != 2 or not np.isfinite(volts):
            raise MeasurementError(f"unreadable line in the initial transient solution: {line!r}")
        if "#" not in name:
            nodes[name] = volts
    if not nodes:
        raise MeasurementError("the initial transient solution names no node")
    return nodes


def mean_power_mw(time_s, current, vdd):
    """Mean power in mW from a supply whose branch current is current (ngspice sign, negative out)."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.ndim != 1 or time_s.shape != current.shape or len(time_s) < 2:
        raise MeasurementError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(current))):
        raise MeasurementError("current holds a value that is not a number")
    span = time_s[-1] - time_s[0]
    if span <= 0:
        raise MeasurementError("the power window has no length")
    return -float(np.trapezoid(current, time_s)) / span * vdd * 1e3


# DECK

def deck(corner, band, vctrl, step_s, stop_s, inverter_path, gate=None, nodeset=None):
    bits = "\n".join(f"Vband{bit} band{bit}_src 0 {{vdd*{(band >> bit) & 1}}}\n"
                     f"Rband{bit} band{bit}_src band{bit} 1k\nCband{bit} band{bit} 0 1f" for bit in range(4))
    snapshot = " ".join(f"v(p{k})={vctrl * (0.5 + 0.5 * np.sin(np.pi * (0.125 - k / 4))):.4f}" for k in range(8))
    gate_ic = "" if gate is None else f" v(xreg.gate)={gate:.4f}"
    # The load inverters' outputs carry their six drain fins and a wire. Left bare, they swung
    # 0.3 V in 2 ps, a 2.5 ps step there put NaN into the device state, and nearly every point
    # reran at 1.25 ps. Loaded, tt band 8 at vmid ran at 2.5 ps in 2879 Newton iterations against
    # 4825 and read 2.31500 against 2.31526 GHz.
    loads = "\n".join(f"Xload_{name} 0 vdd {name} {name}_y {INVERTER}\nCwire_{name} {name} 0 10f"
                      for name in ("ck_i", "ck_q", "ck_ib", "ck_qb"))
    loads += f"\nXload_div 0 vdd ck_div ck_div_y {INVERTER}"
    loads += "".join(f"\nCload_{name} {name}_y 0 {{6*cjfin+cwire}}" for name in ("ck_i", "ck_q", "ck_ib", "ck_qb", "ck_div"))
    solver = ("* Plain Newton fails from the snapshot and gmin stepping takes over, so the operating point\n"
              "* starts with gmin stepping: 2778 against 2879 iterations at tt in band 8, the same frequency.\n"
              ".option method=trap noopiter")
    # From a nearby point's solution Newton converges in 5 to 17 iterations, where gmin stepping
    # takes 370 to 500, and lands on the same solution.
    if nodeset:
        items = [f"v({node})={volts:.6g}" for node, volts in nodeset.items()]
        solver = ("* Newton starts from the solution of the previous point\n.option method=trap\n"
                  + "\n".join(".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)))
    return f"""vco band {band} vctrl {vctrl}
{spicerun.header(corner)}
.include {inverter_path}
{spicerun.netlist(["bias", "reg", "ring", "buf"])}

* SUPPLY AND CONTROLS
Vdd vdd 0 {{vdd}}
Vbias_en bias_en_src 0 {{vdd}}
Rbias_en bias_en_src bias_en 1k
Cbias_en bias_en 0 1f
Vreg_en reg_en_src 0 {{vdd}}
Rreg_en reg_en_src reg_en 1k
Creg_en reg_en 0 1f
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
{bits}

* VCTRL THROUGH THE FILTER RESISTOR
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl {spicerun.filter_values(corner)[0]:.6g}

* RING START
* The phases start from a snapshot of the running ring and VREG from VCTRL. A held rst makes
* the operating point fight the ring and fail to converge, so rst stays low here. The frozen
* ring draws far more than the running one, so the pass gate starts from the value that the
* previous band settled to, when there is one.
Vrst rst_in 0 {{vdd}}
Xrst 0 vdd rst_in rst {INVERTER}
.ic {snapshot} v(vreg)={vctrl}{gate_ic}

* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Xring vreg 0 rst band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck_i ck_q ck_ib ck_qb ck_div buf

* LOADS
Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4
Cvtap vtap 0 1f
{loads}

{solver}
.tran {step_s:.4g} {stop_s:.4g} 0 {step_s:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(p0)-v(p4) v(vreg) v(xreg.gate) i(Vdd)
.endc
.end
"""


def measure(corner, band, vctrl, guess_ghz, folder, inverter_path, gate=None, settle=SETTLE_S,
            periods=MEASURE_PERIODS, with_power=False, caps=None, solutions=None):
    """Run one point, rerunning if the guess set too coarse a step or too short a run, and
    with a halved step cap, at most twice, if the step collapsed.

    Returns GHz, mean VREG and the final pass gate voltage, and with_power adds the mean power
    drawn from VDD over the measured periods in mW. A caps dict carries a halved cap on to the
    next points of a sweep, and a solutions dict the last operating point, from which a point
    with a known pass gate starts its own."""
    caps = {} if caps is None else caps
    cap = caps.get("step", MAX_STEP_S)
    # A point without a pass gate start keeps gmin stepping, because from another point's solution
    # Newton failed there in two of three tries at tt.
    nodeset = None if solutions is None or gate is None else solutions.get("last")
    for _ in range(4):
        period = 1e-9 / guess_ghz
        step = min(period / STEPS_PER_PERIOD, cap)
        stop = settle + (periods + 1) * period
        name = f"b{band:02d}_v{round(vctrl * 1000)}"
        try:
            spicerun.run(deck(corner, band, vctrl, step, stop, inverter_path, gate, nodeset), folder, name)
        except spicerun.SimulationError:
            log = folder / f"{name}.log"
            collapsed = log.exists() and "timestep too small" in log.read_text().lower()
            if not collapsed or cap < MAX_STEP_S / 3:
                raise
            log.rename(folder / f"{name}_collapsed.log")
            cap /= 2
            caps["step"] = cap
            continue
        if solutions is not None:
            solutions["last"] = initial_solution((folder / f"{name}.log").read_text())
        rows = np.array(spicerun.read_vectors(folder / "wave.txt"))
        (folder / "wave.txt").rename(folder / f"{name}.txt")
        settled = rows[:, 0] > settle
        try:
            hertz = frequency(rows[settled, 0], rows[settled, 1], periods)
        except MeasurementError:
            guess_ghz *= 0.5
            continue
        if hertz * step * STEPS_PER_PERIOD <= 1.25:
            last = rows[:, 0] > rows[-1, 0] - 1 / hertz
            result = hertz / 1e9, float(np.mean(rows[settled, 2])), float(np.mean(rows[last, 3]))
            if with_power:
                window = rows[:, 0] > rows[-1, 0] - periods / hertz
                vdd = spicerun.corner_value(corner, "vdd")
                result += (mean_power_mw(rows[window, 0], rows[window, 4], vdd),)
            return result
        guess_ghz = hertz / 1e9
    raise spicerun.SimulationError(f"band {band} at {vctrl} V gave no steady frequency")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    folder = Path(arguments.dir or f"build/ring/vco_{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    inverter_path = folder / "inverter.sp"
    inverter_path.write_text(kitcell.cell_text(INVERTER))

    vmid = blocks.vmid_tap(arguments.corner, folder / "bias")
    print(f"vmid_v = {vmid:.4f}", flush=True)
    levels = {"low": VLOW, "mid": vmid, "high": VHIGH}

    table, supply, gate, caps, solutions = {}, {}, {}, {}, {}

    def point(band, level, guess):
        """One sweep point, its pass gate started from the nearest band measured at this level."""
        vctrl = levels[level]
        known = [other for other, volts in gate if volts == vctrl]
        nearest = min(known, key=lambda other: abs(other - band), default=None)
        start = None if nearest is None else gate[(nearest, vctrl)]
        settle = SETTLE_S if start is None else SWEEP_SETTLE_S[level]
        table[(band, vctrl)], supply[(band, vctrl)], gate[(band, vctrl)] = measure(
            arguments.corner, band, vctrl, guess, folder, inverter_path, start, settle, SWEEP_PERIODS, caps=caps,
            solutions=solutions)
        print(f"band {band:2d} vctrl {vctrl:.4f} V: {table[(band, vctrl)]:.3f} GHz, "
              f"vreg {supply[(band, vctrl)]:.4f} V", flush=True)
        return table[(band, vctrl)]

    def sweep(level, guess):
        for band in BANDS:
            guess = point(band, level, guess)

    # VLOW
    sweep("low", FIRST_GUESS_GHZ)

    # VMID TAP
    # Bands 0 and 15 and the bands that the controller's search for 4.0 GHz visits, since no row
    # reads the others. The pass gate moved by under 3 mV from band 0 to band 15 at tt, so a point
    # started from a band further off settles as one started from its neighbour. Bands that rise
    # in order at vlow and vhigh make bands 0 and 15 the lowest and highest at vmid.
    def at_vmid(band):
        if (band, vmid) not in table:
            lower = [table[(other, vmid)] for other in BANDS if other < band and (other, vmid) in table]
            point(band, "mid", max(lower, default=table[(0, VLOW)] * least_rise(VLOW, vmid)))
        return table[(band, vmid)]

    band = tap_band(at_vmid)

    # VHIGH
    sweep("high", table[(0, vmid)] * least_rise(vmid, VHIGH))
    for vctrl in (VLOW, VHIGH):
        rising_bands(table, vctrl)

    # GAIN AT VMID
    # in the band of the controller's search for 4.0 GHz, which the real-number cold start must pick too
    blocks.check_band(arguments.corner, band, folder / "band_check")
    around = [measure(arguments.corner, band, vctrl, 0.95 * table[(band, vmid)], folder, inverter_path,
                      gate[(band, vmid)], with_power=True, caps=caps, solutions=solutions)
              for vctrl in (vmid - KVCO_STEP, vmid + KVCO_STEP)]
    kvco = slope(around[0][0], around[1][0], 2 * KVCO_STEP)
    power = (around[0][3] + around[1][3]) / 2

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "ghz", "vreg"])
        for (band_row, vctrl), value in sorted(table.items()):
            writer.writerow([band_row, vctrl, f"{value:.5f}", f"{supply[(band_row, vctrl)]:.5f}"])

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"kvco_band = {band}")
    print(f"fmin_ghz = {min(table[(b, VLOW)] for b in BANDS):.4f}")
    print(f"fmax_ghz = {max(table[(b, VHIGH)] for b in BANDS):.4f}")
    print(f"fmin_vmid_ghz = {table[(BANDS[0], vmid)]:.4f}")
    print(f"fmax_vmid_ghz = {table[(BANDS[-1], vmid)]:.4f}")
    print(f"overlap_pct = {band_overlap_pct(table):.2f}")
    print(f"kvco_ghz_per_v = {kvco:.3f}")
    print(f"kvco_per_v = {kvco / table[(band, vmid)]:.3f}")
    print(f"power_mw = {power:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, OSError, KeyError) as failure:
        sys.exit(f"vco: {failure}")
