"""dll bench: a settling run on a fitted line and a short run of the whole deskew DLL on transistors, against the sampled model."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import blocks as blocks_module  # noqa: E402
import kitcell  # noqa: E402
import line as line_bench  # noqa: E402
import phase  # noqa: E402
import regulator  # noqa: E402
import spicerun  # noqa: E402
import trimsearch  # noqa: E402
from loop import PFD_START, initial, parameters  # noqa: E402
from model import dsampled  # noqa: E402
from model.sampled import ChargeCurve, small_signal_gain  # noqa: E402

RATES = (2.5e9, 4.0e9)
POWER_RATE = 4.0e9
MISMATCH_SEED = 1
INVERTER = "INVx1_ASAP7_75t_L"
BANDS = 8
EDGE = 20e-12  # control edges
PAD_EDGE = 30e-12
DATA_EDGE = 15e-12
CODE_I, CODE_Q = 0, 16

# LINE FIT
# VREGD is held by a source at each level with the clock running, and D is read on the edges
# launched after LEVEL_SETTLE. The regulator is left out here, because it has no load on a quiet
# line and rings for about 3 ns after the clock starts (VREGD fell from 0.69 to 0.27 V at tt),
# which cost the line edges. Its own map from VCTRL to VREGD comes from the pole run with the
# line's fitted load. The levels lie near the lock point, so each t8 edge is paired with the t0
# edge nearest it one period later.
LEVEL_TIME = 1.6e-9
LEVEL_SETTLE = 0.3e-9
# The first level is held from time zero and judged from LINE_FILL on, because the line starts
# slowly: at ss and 4.0 GHz in band 7, D fell from 302 to 280 ps over its first ns.
LINE_FILL = 2e-9
LINE_STEP = 2e-12
FIT_SPAN = 0.02  # V either side of the estimated lock point
# A quiet line gives D above T unambiguously, first t0 edge to first t8 edge, one pulse a level.
QUIET_TIME = 3e-9

# CHARGE CURVE
# Skews at the detector pins, as shares of the period and in ps near the balance.
CURVE_SHARES = (-0.45, -0.3, -0.15, -0.06, 0.06, 0.15, 0.3, 0.45)
CURVE_PS = (-8e-12, -4e-12, -2e-12, 0.0, 2e-12, 4e-12, 8e-12)
CURVE_FIRST = 1e-9
CURVE_WARMUP = 2
CURVE_STEP = 2e-12

# REGULATOR POLE
POLE_SETTLE = 3e-9
POLE_OBSERVE = 3e-9
POLE_STEP = 10e-3

# SETTLING RUN
TAP_EDGE = 12e-12  # 20 to 80% of the fitted line's taps at VREGD swing, as the line's own stages
# The fitted taps start a quarter period into their cycle, because a tap at mid-swing at time zero
# leaves its restorer's latch balanced and the first time point failed (tt, 2.5 GHz).
TAP_LEAD = 0.25
RELEASE = 1e-9  # preset off and start high
# The start gates pass FB's first edge a cycle before REF's, so the detector holds DN for
# 2T - D once. The pump is enabled at a falling t0 edge after the first REF edge has passed, and
# once the pump's dump buffer has settled from the preset's release: with the pump on 1.6 ns
# after the release, VCTRL moved at a tenth of its rate for the first 10 cycles and the model
# missed the response by 111% (tt, 4.0 GHz).
PUMP_WAIT = 4e-9
SETTLE_STEP = 1e-12
SETTLE_TARGET = 1e-12
SETTLED_CYCLES = 10
SETTLE_MIN_CYCLES = 30
SETTLE_MAX_CYCLES = 160

# LOCK RUN
# The divider starts as the PLL's loop bench starts it at N = 16 (a state in its count with FB
# high), because its operating point with the latches free found no solution there. Its first
# rising edge then comes about twelve clock cycles in, which clocks the window comparators.
DIVIDER_START = {"ckb": 1, "m0": 1, "mi0": 0, "s0": 1, "q0": 0, "t0": 1, "ck2": 0, "ck2b": 1, "x1": 1,
                 "m1": 1, "mi1": 0, "s1": 0, "q1": 1, "m2": 1, "mi2": 0, "s2": 0, "q2": 1,
                 "m3": 1, "mi3": 0, "s3": 0, "q3": 1, "m4": 1, "mi4": 0, "s4": 1, "q4": 0}
LOCK_OFFSET = 10e-12  # the whole deck starts with D this much above the settled delay
LOCK_START = 0.5e-9
# The pump comes on once the regulator has settled. When the clock starts, the line's current
# rings VREGD by 20 to 35 mV, and with the pump held off D still moved 2 ps between 4 and 5.5 ns
# and stayed within 0.3 ps from 6 ns (tt, 2.5 GHz).
LOCK_FIRST = 6e-9
LOCK_LEAD_IN = 1
# The whole deck costs about 610 CPU s a corner with its two rates, and with it at every corner the
# DLL's configuration would take about 2,800 CPU s against its 2,500 (CI's run of 0be9525 and
# direct runs at ss and ff). Until the regulator's start transient is cut, it runs at tt alone.
WHOLE_DECK_CORNERS = ("tt",)
LOCK_CYCLES = 10
LOCK_STEP = 1e-12
LOCK_TAIL = 0.1e-9
POWER_CYCLES = 8


class BenchError(RuntimeError):
    pass


# SMALL HELPERS

def rate_tag(rate):
    """2g5 for 2.5 GHz, 4g0 for 4.0 GHz."""
    return f"{rate / 1e9:.1f}".replace(".", "g")


def drive(name, level, vdd, changes=()):
    """A control from a PWL source through 1 kOhm; changes are (time, level)."""
    points = [(0.0, level)]
    for when, new in changes:
        points += [(when, points[-1][1]), (when + EDGE, new)]
    pwl = " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)
    return f"V{name} drv_{name} 0 PWL({pwl})\nR{name} drv_{name} {name} 1k\n"


def bits(name, code, width):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


def pad_source(name, rate, vdd, edge, delay=0.0):
    period = 1 / rate
    return (f"V{name} {name}_src 0 PULSE(0 {vdd:g} {delay:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})\n")


def write_fixtures(corner, folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    (folder / "header.inc").write_text(spicerun.header(corner))
    (folder / "cells.inc").write_text(cells)
    (folder / "deskew.inc").write_text((ROOT / "ip" / "deskew.sp").read_text())


def run_deck(deck, folder, values, name=None):
    """Run benches/dll_<deck>.sp in folder with its generated include <deck>.inc."""
    (folder / f"{deck}.inc").write_text(values)
    spicerun.run((BENCHES / f"dll_{deck}.sp").read_text(), folder, name or deck)
    try:
        return phase.read_wrdata(folder / f"{deck}.txt")
    except ValueError as problem:
        raise BenchError(f"{deck}: {problem}") from None


def falling_edges(time_s, signal, level):
    return phase.rising_edges(time_s, -np.asarray(signal), -level, rearm=-1.2 * level)


def window_mean(time_s, values, start, stop):
    grid = np.union1d(time_s[(time_s > start) & (time_s < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time_s, values), grid) / (stop - start))


def line_values(vdd, band, vregd_points, pad, stop):
    source = "Vregd vregd 0 PWL({})\n".format(" ".join(f"{t:.6e} {v:.6f}" for t, v in vregd_points))
    return (parameters({"vdd": vdd, "step": LINE_STEP, "stop": stop}) + source + pad
            + "".join(f"Vband{bit} band{bit} 0 {((band >> bit) & 1) * vdd:g}\n" for bit in range(3)))


def line_levels(corner, rate, band, levels, folder):
    """(VREGD, D, line current) at each held VREGD level, from one run with the clock running."""
    vdd = spicerun.corner_value(corner, "vdd")
    bounds = LINE_FILL + LEVEL_TIME * np.arange(len(levels) + 1)
    bounds[0] = LINE_FILL - LEVEL_SETTLE
    points = []
    for k, level in enumerate(levels):
        points += [(bounds[k] if k else 0.0, level), (bounds[k + 1] - EDGE, level)]
    # the last level runs one period on, so that its last t8 edge has a t0 edge after it
    points.append((bounds[-1] + 1 / rate, levels[-1]))
    values = line_values(vdd, band, points, pad_source("pad", rate, vdd, PAD_EDGE), bounds[-1] + 1 / rate)
    time_s, (t0, t8, current, _), _ = run_deck("line", folder, values, f"line_b{band}_{rate_tag(rate)}")
    return level_readings(time_s, t0, t8, current, levels, bounds, vdd, rate)


def level_readings(time_s, t0, t8, current, levels, bounds, vdd, rate):
    """(VREGD, D, current) at each level of a line-fit run, whose level k lasts from bounds[k] to
    bounds[k + 1]. D is T plus each t8 edge less the t0 edge nearest it, so it must lie between
    T/2 and 3T/2."""
    period = 1 / rate
    first = phase.rising_edges(time_s, t0, vdd / 2)
    last = phase.rising_edges(time_s, t8, vdd / 2)
    if len(first) < 4 or len(last) < 4:
        raise BenchError(f"the line-fit run gave {len(first)} t0 and {len(last)} t8 edges")
    index = np.searchsorted(first, last)
    before = first[np.clip(index - 1, 0, len(first) - 1)]
    after = first[np.clip(index, 0, len(first) - 1)]
    nearest = np.where(np.abs(after - last) < np.abs(before - last), after, before)
    delays = period + last - nearest
    # a t8 edge at either end of the record could pair with the wrong t0 edge
    paired = (index > 0) & (index < len(first))
    readings = []
    for k, level in enumerate(levels):
        start, stop = bounds[k] + LEVEL_SETTLE, bounds[k + 1]
        inside = (last - delays >= start) & (last < stop) & paired
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"VREGD {level:.4f} V: fewer than two whole edges inside its level")
        spread = np.ptp(delays[inside])
        if spread > 0.05 * period:
            raise BenchError(f"VREGD {level:.4f} V: D spread over {spread * 1e12:.1f} ps")
        whole = start + period * math.floor((stop - start) / period)
        readings.append((level, float(np.mean(delays[inside])), window_mean(time_s, current, start, whole)))
    rising = sorted(readings)
    if any(later[1] >= earlier[1] for earlier, later in zip(rising, rising[1:])):
        raise BenchError("D does not fall as VREGD rises, so t0 and t8 may be swapped: "
                         + ", ".join(f"{level:.4f} V {delay * 1e12:.1f} ps" for level, delay, _ in rising))
    return readings


def quiet_delays(corner, band, levels, folder):
    """D at each held VREGD level from one pulse on a quiet line, for delays above a period."""
    vdd = spicerun.corner_value(corner, "vdd")
    bounds = QUIET_TIME * np.arange(len(levels) + 1)
    points, pulses = [], []
    for k, level in enumerate(levels):
        points += [(bounds[k], level), (bounds[k + 1] - EDGE, level)]
        rise = bounds[k] + 0.3e-9
        pulses += [(rise, 0), (rise + PAD_EDGE, vdd), (rise + 0.6e-9, vdd), (rise + 0.6e-9 + PAD_EDGE, 0)]
    pad = "Vpad pad_src 0 PWL({})\n".format(" ".join(f"{t:.6e} {v:g}" for t, v in [(0.0, 0)] + pulses))
    values = line_values(vdd, band, points, pad, bounds[-1])
    time_s, (t0, t8, _, _), _ = run_deck("line", folder, values, f"quiet_b{band}")
    first = phase.rising_edges(time_s, t0, vdd / 2)
    last = phase.rising_edges(time_s, t8, vdd / 2)
    if len(first) != len(levels) or len(last) != len(levels) or np.any(last <= first):
        raise BenchError(f"band {band}: {len(first)} t0 and {len(last)} t8 edges for {len(levels)} pulses")
    if np.any(last - first > QUIET_TIME - 0.4e-9):
        raise BenchError(f"band {band}: a delay of {np.max(last - first) * 1e12:.0f} ps runs past its level")
    return [float(d) for d in last - first]


def band_table(corner, folder, cells):
    """The line bench's band table at the corner's own taps, measured once for both rates."""
    try:
        return line_bench.band_table(corner, folder, cells)
    except line_bench.MeasurementError as problem:
        raise BenchError(f"band table: {problem}") from None


def band_rule(period, d_mid, d_low):
    """The controller's test of one band: T/2 < D(vmid) < T, confirmed by D(vlow) > T."""
    return period / 2 < d_mid < period and d_low > period


def pick_band(table, period):
    """The first band from the slowest that passes the controller's rule, from a band table of
    {band: {"vlow": D, "vmid": D}} in s."""
    for band in sorted(table):
        if band_rule(period, table[band]["vmid"], table[band]["vlow"]):
            return band
    raise BenchError(f"no band passes the controller's rule at {1 / period / 1e9:.2f} GHz: "
                     + ", ".join(f"band {band} D(vmid) {delays['vmid'] * 1e12:.1f} ps D(vlow) {delays['vlow'] * 1e12:.1f} ps"
                                 for band, delays in sorted(table.items())))


def lock_estimate(delays, taps, period):
    """VCTRL where D reaches T, with ln D straight between the band's vlow and vmid readings."""
    low, mid = math.log(delays["vlow"]), math.log(delays["vmid"])
    return taps["low"] + (math.log(period) - low) / (mid - low) * (taps["mid"] - taps["low"])


EXTRA_WEIGHT = 0.1  # of a band-table point in the line fit, against one near the lock point


def fit_line(readings, period, extra=(), regulator=(1.0, 0.0)):
    """ln D as a quadratic in VREGD, the lock point where D = T, Kd there against VCTRL, and the
    line's current as a power of VREGD.

    readings are (VREGD, D, current) near the lock point; extra holds (VCTRL, D) from the band
    table, placed on VREGD by regulator = (gain, offset) of VREGD against VCTRL. They widen the
    fit towards the band search's start with a small weight, so the fit still passes close to the
    readings near the lock point."""
    readings = sorted(readings)
    if len(readings) < 3:
        raise ValueError("the line fit needs three readings")
    vregd, delay, current = (np.array(column, dtype=float) for column in zip(*readings))
    if not (np.all(delay > 0) and np.all(np.diff(delay) < 0)):
        raise ValueError("D must be positive and fall as VREGD rises")
    if not np.all(current > 0):
        raise ValueError("the line must draw current from VREGD")
    gain, offset = regulator
    if not 0.5 < gain < 1.5:
        raise ValueError(f"VREGD follows VCTRL with a gain of {gain:.3f}")
    points = [(v, d, 1.0) for v, d in zip(vregd, delay)] + [(offset + gain * v, d, EXTRA_WEIGHT) for v, d in extra]
    volts, delays, weights = (np.array(column, dtype=float) for column in zip(*sorted(points)))
    if not (np.all(delays > 0) and np.all(np.diff(delays) < 0)):
        raise ValueError("the band table's delays do not fall as VCTRL rises")
    centre = float(np.mean(vregd))
    coefficients = np.polyfit(volts - centre, np.log(delays), 2, w=weights)
    roots = np.roots(coefficients - [0, 0, math.log(period)])
    real = [float(r.real) + centre for r in roots if abs(r.imag) < 1e-12]
    inside = [v for v in real if vregd[0] - 0.02 <= v <= vregd[-1] + 0.02]
    if not inside:
        raise ValueError(f"D = {period * 1e12:.1f} ps lies outside the fitted readings")
    vlock = min(inside, key=lambda v: abs(v - centre))
    curve, slope, lnd0 = np.polyfit(volts - vlock, np.log(delays), 2, w=weights)
    exponent, scale = np.polyfit(np.log(vregd / vlock), np.log(current), 1)
    residual = float(np.max(np.abs(np.exp(np.polyval([curve, slope, lnd0], vregd - vlock)) / delay - 1)))
    return {"vlock": vlock, "lnd0": float(lnd0), "slope": float(slope), "curve": float(curve),
            "reg_gain": float(gain), "reg_offset": float(offset), "vctrl_lock": float((vlock - offset) / gain),
            "kd": float(-period * slope * gain), "iline": float(np.exp(scale)), "exponent": float(exponent),
            "residual": residual}


def line_delay(line):
    """D against VCTRL from the line fit."""
    def delay(vctrl):
        vregd = line["reg_offset"] + line["reg_gain"] * np.asarray(vctrl, dtype=float)
        offset = vregd - line["vlock"]
        return np.exp(line["lnd0"] + line["slope"] * offset + line["curve"] * offset ** 2)
    return delay


# CHARGE CURVE AT THE INPUT RATE

def curve_skews(period):
    return sorted(set([round(share * period, 15) for share in CURVE_SHARES] + list(CURVE_PS)))


def clock_source(name, skews, period, vdd):
    """REF or FB through a kit inverter: a clearing edge, then one rising edge a cycle at
    CURVE_FIRST + k*T + skews[k]. The source is the complement."""
    points = [(0.0, vdd), (0.1e-9, vdd), (0.1e-9 + EDGE, 0.0), (CURVE_FIRST / 2, 0.0), (CURVE_FIRST / 2 + EDGE, vdd)]
    for k, skew in enumerate(skews):
        rise = CURVE_FIRST + k * period + skew
        points += [(rise, vdd), (rise + EDGE, 0.0), (rise + period / 2, 0.0), (rise + period / 2 + EDGE, vdd)]
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"V{name} {name}src 0 PWL({pwl})\n"


def cycle_charges(time_s, ref, fb, current, vdd, period, cycles):
    """Skew at the pins and charge into VCTRL of each cycle after the clearing edge, the charge taken
    from a quarter period before the REF edge to three quarters after it."""
    t_ref = phase.rising_edges(time_s, ref, vdd / 2)
    t_fb = phase.rising_edges(time_s, fb, vdd / 2)
    if len(t_ref) != cycles + 1 or len(t_fb) != cycles + 1:
        raise BenchError(f"{len(t_ref)} REF and {len(t_fb)} FB edges, {cycles + 1} expected")
    t_ref, t_fb = t_ref[1:], t_fb[1:]
    charges = np.array([phase.pump_charge(time_s, current, edge - period / 4, edge + 3 * period / 4, period)
                        for edge in t_ref])
    return t_fb - t_ref, charges


def detector_timing(time_s, ref, up, dn, vdd, skews, period):
    """REF pin to UP rising, and DN's width, in the cycle with the smallest positive skew: UP starts
    with REF there and DN lasts exactly the detector's reset."""
    later = [k for k, skew in enumerate(skews) if skew > 0]
    if not later:
        raise ValueError("the detector timing needs a cycle with FB after REF")
    k = min(later, key=lambda index: skews[index])
    edge = phase.rising_edges(time_s, ref, vdd / 2)[1:][CURVE_WARMUP + k]
    up_rise = phase.rising_edges(time_s, up, vdd / 2)
    dn_rise = phase.rising_edges(time_s, dn, vdd / 2)
    dn_fall = falling_edges(time_s, dn, vdd / 2)
    up_near = up_rise[(up_rise > edge - period / 8) & (up_rise < edge + period / 2)]
    dn_near = dn_rise[(dn_rise > edge - period / 8) & (dn_rise < edge + period / 2)]
    if len(up_near) != 1 or len(dn_near) != 1:
        raise BenchError(f"{len(up_near)} UP and {len(dn_near)} DN pulses near the REF edge")
    ends = dn_fall[dn_fall > dn_near[0]]
    if len(ends) == 0:
        raise BenchError("DN stays asserted")
    delay, reset = float(up_near[0] - edge), float(ends[0] - dn_near[0])
    if not (0 < delay < period / 2 and 0 < reset < period / 2):
        raise BenchError(f"detector delay {delay:.3e} s or reset {reset:.3e} s is implausible")
    return delay, reset


def pump_curve(corner, rate, vctrl, code, folder):
    """The charge curve of detector and pump at the input rate, and the detector's delay and reset."""
    vdd = spicerun.corner_value(corner, "vdd")
    period = 1 / rate
    skews = curve_skews(period)
    schedule = [skews[0]] * CURVE_WARMUP + skews
    stop = CURVE_FIRST + len(schedule) * period
    values = (parameters({"vdd": vdd, "vctrl": vctrl, "step": CURVE_STEP, "stop": stop})
              + "".join(f"Vtrim{bit} trim{bit} 0 {level * vdd:g}\n" for bit, level in enumerate(bits_list(code)))
              + clock_source("ref", [0.0] * len(schedule), period, vdd) + clock_source("fb", schedule, period, vdd))
    time_s, (ref, fb, current, up, dn), _ = run_deck("pump", folder, values, f"pump_{rate_tag(rate)}")
    measured, charges = cycle_charges(time_s, ref, fb, current, vdd, period, len(schedule))
    try:
        curve = ChargeCurve(measured[CURVE_WARMUP:], charges[CURVE_WARMUP:])
        gain = small_signal_gain(curve)
    except ValueError as problem:
        raise BenchError(f"charge curve at {rate / 1e9:.1f} GHz: {problem}") from None
    delay, reset = detector_timing(time_s, ref, up, dn, vdd, skews, period)
    return {"curve": curve, "gain": gain, "pfd_delay": delay, "pfd_reset": reset, "balance": curve.balance()}


def bits_list(code, width=5):
    return [(code >> bit) & 1 for bit in range(width)]


# REGULATOR POLE

def regulator_pole(corner, line, folder, tag):
    """Closed-loop pole of the regulator into the fitted line's load, from the 63% time of VREGD
    after a POLE_STEP step of VCTRL at the lock point, and VREGD against VCTRL there as
    (pole, gain, offset)."""
    vdd = spicerun.corner_value(corner, "vdd")
    values = {"vdd": vdd, "vlock": line["vlock"], "iline": line["iline"], "exponent": line["exponent"],
              "vstart": line["vctrl_lock"], "vstep": POLE_STEP, "tstep": POLE_SETTLE, "edge": EDGE,
              "step": 5e-12, "stop": POLE_SETTLE + POLE_OBSERVE}
    time_s, (vregd,), _ = run_deck("pole", folder, parameters(values), f"pole_{tag}")
    before = window_mean(time_s, vregd, POLE_SETTLE - 0.5e-9, POLE_SETTLE)
    after = window_mean(time_s, vregd, time_s[-1] - 0.5e-9, time_s[-1])
    if not 0.5 < (after - before) / POLE_STEP < 1.5:
        raise BenchError(f"VREGD moved {(after - before) * 1e3:.2f} mV for a {POLE_STEP * 1e3:g} mV step")
    try:
        pole = regulator.step_pole_hz(time_s, vregd, POLE_SETTLE + EDGE / 2, before, after)
    except regulator.MeasurementError as problem:
        raise BenchError(f"regulator pole: {problem}") from None
    gain = (after - before) / POLE_STEP
    return pole, gain, before - gain * line["vctrl_lock"]


# RESTORERS
# The settling run's fitted line gives VREGD-swing edges and their complements, which the line's
# own restorer subcircuit takes to VDD.

RESTORER = re.compile(r"(?im)^\.subckt\s+(\w*restor\w*)\s+(.*)$")


def restorer_lines(cells, pairs):
    """Instances of the line's restorer for each (input, complement, output, complement)."""
    found = RESTORER.search(cells)
    if not found:
        raise BenchError("the line's netlist holds no restorer subcircuit")
    name, ports = found.group(1), found.group(2).split()
    if len(ports) != 6:
        raise BenchError(f"the restorer {name} has ports {ports}, not vdd vss in inb out outb")
    return "".join(f"Xr{k} vdd 0 {a} {ab} {t} {tb} {name}\n" for k, (a, ab, t, tb) in enumerate(pairs))


# SAMPLED MODEL

def loop_model(rate, line, pump, reg_pole, c):
    return dsampled.LineLoop(fin=rate, kd=line["kd"], c=c, f_pole=reg_pole,
                             t_delay=min(pump["pfd_delay"], 0.5 / rate))


def dcap_value(corner, cells):
    """The loop capacitor of dcap at the corner, with its wire load."""
    block = re.search(r"(?ims)^\.subckt\s+dcap\b.*?^\.ends\b", cells)
    if not block:
        raise BenchError("the netlist has no dcap subcircuit")
    found = re.search(r"(?m)^C\w*\s+vctrl\s+vss\s+\{([0-9.]+)([pf])\*cscale\}", block.group(0))
    if not found:
        raise BenchError("dcap holds no capacitor of the form {VALUE*cscale} on vctrl")
    value = float(found.group(1)) * {"p": 1e-12, "f": 1e-15}[found.group(2)]
    return value * spicerun.corner_value(corner, "cscale") + spicerun.corner_value(corner, "cwire")


# SETTLING RUN

def pump_time(rate):
    """A falling t0 edge PUMP_WAIT after the release, when no detector pulse is on."""
    return (math.ceil((RELEASE + PUMP_WAIT) * rate) + 0.5 + TAP_LEAD) / rate


def settle_values(corner, rate, line, code, cells, cycles, pump=1):
    vdd = spicerun.corner_value(corner, "vdd")
    period = 1 / rate
    stop = pump_time(rate) + (cycles + 0.6) * period
    values = {"vdd": vdd, "fin": rate, "period": period, "sharp": 2 * math.atanh(0.6) / (2 * math.pi * rate * TAP_EDGE),
              "trelease": RELEASE, "tpump": pump_time(rate), "pump": pump, "edge": EDGE, "step": SETTLE_STEP,
              "stop": stop, "lead": TAP_LEAD * period}
    values |= {name: line[name] for name in ("vlock", "lnd0", "slope", "curve", "iline", "exponent")}
    text = parameters(values)
    text += "".join(f"Vtrim{bit} trim{bit} 0 {level * vdd:g}\n" for bit, level in enumerate(bits_list(code)))
    text += restorer_lines(cells, [("n0", "n0b", "t0", "t0b"), ("n8", "n8b", "t8", "t8b")])
    # Without a hint the operating point of the restorers' latches failed at tt, so each starts in
    # the state its fitted tap holds at time zero.
    nodes = {}
    for k, delay in enumerate((0.0, line["vmid_delay"])):
        high = math.sin(-2 * math.pi * (TAP_LEAD + delay / period)) > 0
        nodes |= {f"xr{k}.x": 0.0 if high else vdd, f"xr{k}.xb": vdd if high else 0.0}
    return text + initial(nodes)


def settling_run(corner, rate, line, pump, reg_pole, code, cells, c, folder):
    """The loop from the band search's state on the fitted line: skews at each REF edge once the pump
    is on, at the pins and at the restored taps, against the sampled model."""
    vdd = spicerun.corner_value(corner, "vdd")
    period = 1 / rate
    loop = loop_model(rate, line, pump, reg_pole, c)
    delay = line_delay(line)
    guess = dsampled.step_response(loop, pump["curve"], SETTLE_MAX_CYCLES, line["vmid_delay"] - period,
                                   delay=delay, v_start=line["vmid"])
    reach = dsampled.cycles_to(guess, SETTLE_TARGET, guess[-1])
    if reach is None:
        raise BenchError(f"the model does not settle to {SETTLE_TARGET * 1e12:.1f} ps in {SETTLE_MAX_CYCLES} cycles")
    cycles = min(max(reach + SETTLED_CYCLES, SETTLE_MIN_CYCLES), SETTLE_MAX_CYCLES)
    time_s, (ref, fb, vctrl, vregd, t0, t8, _, _), _ = run_deck(
        "settle", folder, settle_values(corner, rate, line, code, cells, cycles), f"settle_{rate_tag(rate)}")
    on = pump_time(rate)
    t_ref = phase.rising_edges(time_s, ref, vdd / 2)
    t_fb = phase.rising_edges(time_s, fb, vdd / 2)
    t_ref = t_ref[t_ref > on]
    if len(t_ref) < 2 * SETTLED_CYCLES or len(t_fb) == 0:
        raise BenchError(f"the settling run gave {len(t_ref)} REF edges after the pump came on")
    used, errors = phase.phase_errors(t_ref, t_fb, period, time_s[-1])
    taps = tap_skews(time_s, t0, t8, vdd, used, period)
    start_v = float(np.interp(used[0] - period / 4, time_s, vctrl))
    modelled = dsampled.step_response(loop, pump["curve"], len(errors) - 1, float(errors[0]),
                                      delay=delay, v_start=start_v)
    end = {"vctrl": float(np.mean(vctrl[time_s > used[-SETTLED_CYCLES]])),
           "vregd": float(np.mean(vregd[time_s > used[-SETTLED_CYCLES]])),
           "skew": float(np.mean(errors[-SETTLED_CYCLES:])), "tap_skew": float(np.mean(taps[-SETTLED_CYCLES:]))}
    return {"errors": errors, "modelled": modelled, "end": end, "start_v": start_v, "cycles": len(errors),
            "record": (time_s, vctrl, used)}


def tap_skews(time_s, t0, t8, vdd, ref_edges, period):
    """t8 minus t0 minus T at the restored taps, for the t0 edge nearest each REF edge."""
    t0_edges = phase.rising_edges(time_s, t0, vdd / 2)
    t8_edges = phase.rising_edges(time_s, t8, vdd / 2)
    if len(t0_edges) == 0 or len(t8_edges) == 0:
        raise BenchError("no t0 or t8 edge")
    skews = []
    for edge in ref_edges:
        near = t0_edges[np.argmin(np.abs(t0_edges - edge))]
        later = t8_edges[np.argmin(np.abs(t8_edges - near))]
        skews.append(later - near)
    return np.array(skews)


# LOCK RUN

def lock_values(corner, rate, band, code, vctrl, vregd, stop, pump_on, step=LOCK_STEP):
    vdd = spicerun.corner_value(corner, "vdd")
    period = 1 / rate
    controls = {"bias_en": 1, "reg_en": 1, "tsel0": 0, "tsel1": 0, "preset": 0, "cal_rst": 1, "cal_clk": 0}
    controls |= bits("band", band, 3) | bits("trim", code, 5) | bits("code_i", CODE_I, 6) | bits("code_q", CODE_Q, 6)
    text = parameters({"vdd": vdd, "step": step, "stop": stop})
    text += "".join(drive(name, level, vdd) for name, level in controls.items())
    text += drive("start", 0, vdd, [(LOCK_START, 1)])
    text += drive("pump_en", 0, vdd, [(pump_on, 1)])
    text += pad_source("pad", rate, vdd, PAD_EDGE)
    # a 1010 lane at four times the clock rate toggles every quarter period
    text += pad_source("data", 2 * rate, vdd, DATA_EDGE, period / 8)
    nodes = {"vctrl": vctrl, "vregd": vregd, "cmp_out": 0.0, "xdll.xcp.qb": vdd, "ck_ctrl": vdd}
    nodes |= {f"xdll.xcp.{node}": vctrl for node in ("vrep", "xu", "xd", "dump")}
    nodes |= {f"xdll.xdiv.{node}": vdd * level for node, level in DIVIDER_START.items()}
    nodes |= {f"xdll.xpfd.{node}": vdd * level for node, level in PFD_START.items()}
    text += initial(nodes)
    return text


def lock_pump_time(rate):
    """A falling t0 edge after LOCK_FIRST, when no detector pulse is on."""
    return (math.ceil(LOCK_FIRST * rate) + 0.5) / rate


def lock_run(corner, rate, band, code, settled, line, pump, reg_pole, c, folder):
    """LOCK_CYCLES judged cycles of the whole DLL after a lead-in, started LOCK_OFFSET above the
    settled delay, each correction held to the sampled model's."""
    vdd = spicerun.corner_value(corner, "vdd")
    period = 1 / rate
    on = lock_pump_time(rate)
    stop = on + (LOCK_LEAD_IN + LOCK_CYCLES + 0.5) * period + LOCK_TAIL
    vstart = settled["vctrl"] - LOCK_OFFSET / line["kd"]
    vregd_start = settled["vregd"] - LOCK_OFFSET / line["kd"] * line["reg_gain"]
    time_s, columns, _ = run_deck("lock", folder, lock_values(corner, rate, band, code, vstart, vregd_start, stop, on),
                                  f"lock_{rate_tag(rate)}")
    ref, fb, vctrl, current, t0, t8, *samplers, vregd, ck_ctrl = columns
    if len(phase.rising_edges(time_s, ck_ctrl, vdd / 2)) == 0:
        raise BenchError("the controller clock gave no edge in the lock run, so the window bits were never sampled")
    t0_edges = phase.rising_edges(time_s, t0, vdd / 2)
    t8_edges = phase.rising_edges(time_s, t8, vdd / 2)
    t_ref = phase.rising_edges(time_s, ref, vdd / 2)
    t_ref = t_ref[t_ref > on]
    # the judged skews are taken at the restored taps, t8 against the next t0 edge
    starts = np.array([t0_edges[np.argmin(np.abs(t0_edges - edge))] for edge in t_ref])
    loop = loop_model(rate, line, pump, reg_pole, c)
    curve = pump["curve"]
    centred = ChargeCurve(curve.skew_s - curve.balance(), curve.charge_c)
    figures = recentred_lock(loop, centred, starts, t8_edges, settled["tap_skew"], period)
    first = figures["first"]
    predicted = figures["predicted"]
    pattern = sampler_pattern(time_s, samplers, vdd)
    figures |= {"predicted": predicted, "first": first, "vstart": vstart, "vctrl_end": float(vctrl[-1]),
                "vregd_end": float(vregd[-1]), "pattern": pattern}
    if rate == POWER_RATE:
        edges = starts[-POWER_CYCLES - 1:]
        figures["power_mw"] = phase.power(time_s, vdd, current, edges[0], edges[-1]) * 1e3
    return figures


def recentred_lock(loop, curve, starts, t8_edges, balance, period, passes=3):
    """Lock figures with the model started from the first judged skew less the whole deck's own
    settled skew. The settling run's tap skew serves as the first guess of that balance, and each
    pass takes the asymptote fitted in the pass before, because the whole deck settles a few ps
    away from the fitted line's balance."""
    raw = judged_first(starts, t8_edges, LOCK_LEAD_IN)
    for _ in range(passes):
        first = raw - balance
        if first == 0:
            raise BenchError("the whole deck started on its own settled skew, so it has no correction to judge")
        predicted = dsampled.step_response(loop, curve, LOCK_CYCLES - 1, first)
        figures = phase.step_lock_figures(starts, t8_edges, predicted, period, LOCK_LEAD_IN)
        if not math.isfinite(figures["spe_ps"]):
            break
        balance = figures["spe_sign"] * figures["spe_ps"] * 1e-12
    return figures | {"first": first, "predicted": predicted, "balance": balance}


def judged_first(starts, t8_edges, lead_in):
    """t8 minus the t0 edge it is paired with, one period after its own, at the first judged cycle."""
    if len(starts) <= lead_in or len(t8_edges) == 0:
        raise BenchError(f"the lock run gave {len(starts)} judged t0 and {len(t8_edges)} t8 edges")
    edge = starts[lead_in]
    return float(t8_edges[np.argmin(np.abs(t8_edges - edge))] - edge)


def sampler_pattern(time_s, samplers, vdd):
    """Early bits and window bits at the end of the run, as 0 or 1; None where one sits mid-rail."""
    levels = [float(column[-1]) for column in samplers]
    return [1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels]


def pattern_locked(pattern):
    """t2 reads t0 high, t6 reads it low, and VCTRL sits between vlow and vhigh."""
    if len(pattern) != 6:
        raise ValueError(f"the sampler pattern has {len(pattern)} bits, not six")
    early0, _, early2, _, vwin0, vwin1 = pattern
    return early0 == 1 and early2 == 0 and vwin0 == 1 and vwin1 == 0


def replica_cap(corner, cells):
    """The pump's replica capacitor, parked on VCTRL through its switch while the loop runs."""
    block = re.search(r"(?ims)^\.subckt\s+cp\b.*?^\.ends\b", cells)
    found = block and re.search(r"(?m)^Crep\s+vrep\s+vss\s+\{([0-9.]+)([pf])\*cscale\}", block.group(0))
    if not found:
        raise BenchError("the pump holds no replica capacitor of the form {VALUE*cscale}")
    return float(found.group(1)) * {"p": 1e-12, "f": 1e-15}[found.group(2)] * spicerun.corner_value(corner, "cscale")


# BENCH

class Laps:
    def __init__(self):
        self.seconds = {}
        self.mark = spicerun.cpu_seconds()

    def lap(self, name):
        now = spicerun.cpu_seconds()
        self.seconds[name] = self.seconds.get(name, 0.0) + now - self.mark
        self.mark = now


def show(name, value, form=".4f"):
    print(f"{name} = {value:{form}}", flush=True)


def measure_rate(corner, rate, taps, table, code, cells, c, folder, laps, whole):
    """Band search, line fit, charge curve, regulator pole, settling run and lock run at one rate."""
    tag = rate_tag(rate)
    period = 1 / rate
    write_fixtures(corner, folder, cells)

    band = pick_band(table.delays, period)
    for tried in sorted(table.delays):
        show(f"band_{tag}_{tried}_vmid_ps", table.delays[tried]["vmid"] * 1e12, ".2f")
        show(f"band_{tag}_{tried}_vlow_ps", table.delays[tried]["vlow"] * 1e12, ".2f")
    show(f"band_{tag}", band, "d")
    show(f"start_error_{tag}_pct", (table.delays[band]["vmid"] / period - 1) * 100, ".2f")
    laps.lap(f"band_{tag}")

    # the line near its lock point with VREGD held, then the regulator's map onto VCTRL there
    shift = table.vregd[band]["vmid"] - taps["mid"]
    centre = lock_estimate(table.delays[band], taps, period) + shift
    readings = line_levels(corner, rate, band, [centre - FIT_SPAN, centre, centre + FIT_SPAN], folder)
    try:
        local = fit_line(readings, period, regulator=(1.0, shift))
        reg_pole, gain, offset = regulator_pole(corner, local, folder, tag)
        extra = [(taps["low"], table.delays[band]["vlow"]), (taps["mid"], table.delays[band]["vmid"])]
        line = fit_line(readings, period, extra, (gain, offset))
    except ValueError as problem:
        raise BenchError(f"line fit at {rate / 1e9:.1f} GHz: {problem}") from None
    line |= {"vmid": taps["mid"], "band": band, "vmid_delay": table.delays[band]["vmid"]}
    show(f"vlock_{tag}_v", line["vctrl_lock"])
    show(f"kd_{tag}_ns_per_v", line["kd"] * 1e9)
    show(f"reg_gain_{tag}", line["reg_gain"])
    show(f"reg_offset_{tag}_mv", line["reg_offset"] * 1e3, ".2f")
    show(f"line_current_{tag}_ma", line["iline"] * 1e3)
    show(f"line_fit_residual_{tag}_pct", line["residual"] * 100, ".2f")
    show(f"reg_pole_{tag}_mhz", reg_pole / 1e6, ".1f")

    pump = pump_curve(corner, rate, line["vctrl_lock"], code, folder)
    show(f"charge_gain_{tag}_ua", pump["gain"] * 1e6, ".2f")
    show(f"pump_balance_{tag}_ps", pump["balance"] * 1e12, ".3f")
    show(f"pfd_delay_{tag}_ps", pump["pfd_delay"] * 1e12, ".2f")
    show(f"pfd_reset_{tag}_ps", pump["pfd_reset"] * 1e12, ".2f")
    loop = loop_model(rate, line, pump, reg_pole, c)
    show(f"beta_{tag}", dsampled.beta(loop, pump["gain"]))
    show(f"bandwidth_{tag}_mhz", dsampled.bandwidth_hz(loop, pump["gain"]) / 1e6, ".1f")
    laps.lap(f"blocks_{tag}")

    settle = settling_run(corner, rate, line, pump, reg_pole, code, cells, c, folder)
    measured, modelled = settle["errors"], settle["modelled"]
    np.savetxt(folder / f"agreement_{tag}.csv", np.column_stack([modelled, measured]), delimiter=",",
               header="model_skew_s,settle_skew_s", comments="")
    error_pct = phase.model_error_pct(modelled, measured, measured[0])
    show(f"settle_{tag}_cycles", settle["cycles"], "d")
    show(f"settle_{tag}_start_ps", measured[0] * 1e12, ".2f")
    reach = dsampled.cycles_to(measured, 1e-12, settle["end"]["skew"])
    model_reach = dsampled.cycles_to(modelled, 1e-12, float(np.mean(modelled[-SETTLED_CYCLES:])))
    show(f"settle_{tag}_cycles_to_1ps", -1 if reach is None else reach, "d")
    show(f"model_{tag}_cycles_to_1ps", -1 if model_reach is None else model_reach, "d")
    show(f"settle_{tag}_skew_ps", settle["end"]["skew"] * 1e12, ".3f")
    show(f"settle_{tag}_tap_skew_ps", settle["end"]["tap_skew"] * 1e12, ".3f")
    show(f"vctrl_settled_{tag}", settle["end"]["vctrl"])
    show(f"model_error_{tag}_pct", error_pct, ".2f")
    laps.lap(f"settle_{tag}")
    if not whole:
        return {"model_error_pct": error_pct}

    lock = lock_run(corner, rate, band, code, settle["end"], line, pump, reg_pole, c, folder)
    laps.lap(f"lock_{tag}")
    for cycle, predicted in enumerate(lock["predicted"]):
        measured_skew = lock["errors"][cycle] - lock["balance"] if len(lock["errors"]) else math.nan
        show(f"lock_{tag}_skew_{cycle}_ps", measured_skew * 1e12, ".3f")
        show(f"lock_{tag}_model_skew_{cycle}_ps", predicted * 1e12, ".3f")
    show(f"lock_{tag}_fb_edges", lock["fb_edges"], "d")
    show(f"lock_{tag}_correction_miss_pct", lock["correction_miss"] * 100, ".1f")
    show(f"lock_{tag}_fit_amplitude", lock["fit_amplitude"])
    show(f"lock_{tag}_fit_residual_ps", lock["fit_residual_ps"])
    show(f"lock_{tag}_vctrl_end", lock["vctrl_end"])
    for name, bit in zip(("early0", "early1", "early2", "early3", "vwin0", "vwin1"), lock["pattern"]):
        show(f"lock_{tag}_{name}", -1 if bit is None else bit, "d")
    locked = int(lock["locked"] == 1 and pattern_locked(lock["pattern"]))
    show(f"locked_{tag}", locked, "d")
    show(f"spe_{tag}_ps", lock["spe_ps"], ".3f")
    result = {"locked": locked, "spe_ps": lock["spe_ps"], "model_error_pct": error_pct}
    if "power_mw" in lock:
        result["power_mw"] = lock["power_mw"]
    return result


def bench(corner, folder, whole=False):
    """The dll bench at one corner, with the whole deck where WHOLE_DECK_CORNERS or whole asks for it."""
    whole = whole or corner in WHOLE_DECK_CORNERS
    laps = Laps()
    folder.mkdir(parents=True, exist_ok=True)
    taps = blocks_module.preset_taps(corner, folder / "bias")
    show("vlow_v", taps["low"])
    show("vmid_v", taps["mid"])
    show("vhigh_v", taps["high"])

    # One mismatched copy of the blocks serves every run. The trim search reads it through
    # SIGNOFF_NETLIST with the PLL's filter beside it, which its fixture holds VCTRL on. The bias
    # taps stay nominal, because the operating point of the mismatched bias diverged at vhigh
    # (1e20 V at tt, seed 1) and the tap ratios come from resistors, which carry no mismatch.
    nominal = spicerun.netlist()
    cells = spicerun.mismatched(nominal, MISMATCH_SEED)
    try:
        table = band_table(corner, folder / "band", cells)
    except spicerun.SimulationError as problem:
        raise BenchError(f"band table: {problem}") from None
    laps.lap("band")
    (folder / "nominal.sp").write_text(nominal)
    (folder / "mismatched.sp").write_text(cells + "\n" + (ROOT / "ip" / "lf.sp").read_text())
    os.environ["SIGNOFF_NETLIST"] = str(folder / "mismatched.sp")
    c = dcap_value(corner, cells) + replica_cap(corner, cells)
    show("loop_cap_pf", c * 1e12)
    try:
        code = trimsearch.search(corner, taps["mid"], folder / "trim")
    except trimsearch.TrimPinned as pinned:
        raise BenchError(str(pinned)) from None
    show("trim_code", code, "d")
    laps.lap("trim")

    results, failures = {}, []
    for rate in RATES:
        try:
            results[rate] = measure_rate(corner, rate, taps, table, code, cells, c, folder / rate_tag(rate), laps, whole)
        except (BenchError, spicerun.SimulationError, ValueError) as problem:
            print(f"{rate / 1e9:.1f} GHz: {problem}", file=sys.stderr, flush=True)
            failures.append(rate)
            results[rate] = {"locked": 0}
            laps.lap(f"failed_{rate_tag(rate)}")

    if whole or failures:
        show("locked", min(result["locked"] for result in results.values()), "d")
    else:
        print(f"the whole deck is not run at {corner}, so locked, spe_ps and power_mw are not printed", flush=True)
    spe = [result["spe_ps"] for result in results.values() if "spe_ps" in result]
    if len(spe) == len(RATES) and all(math.isfinite(value) for value in spe):
        show("spe_ps", max(spe), ".3f")
    if "power_mw" in results[POWER_RATE]:
        show("power_mw", results[POWER_RATE]["power_mw"])
    agreement = [result["model_error_pct"] for result in results.values() if "model_error_pct" in result]
    if len(agreement) == len(RATES):
        show("model_error_pct", max(agreement), ".2f")
    for name, value in laps.seconds.items():
        show(f"cpu_{name}_s", value, ".1f")
    return not failures


# BEHAVIOURAL LOOP

BEHAVE_SHARES = (0.55, 0.85)  # D(vmid) over T at the start
BEHAVE_KD = {2.5e9: 2e-9, 4.0e9: 1.2e-9}  # s/V at the lock point, the architecture's first figures
BEHAVE_GAIN = 80e-6
BEHAVE_POLE = 300e6
BEHAVE_OVERLAP = {"tt": 18.9e-12, "ss": 24.8e-12, "ff": 15.2e-12}  # the PLL detector's measured reset
BEHAVE_CYCLES = 200
BEHAVE_START = 2e-9  # less BEHAVE_LEAD, so that start comes just before a t0 edge
BEHAVE_LEAD = 30e-12


def behave_values(corner, rate, share, bypass, c, vmid):
    period = 1 / rate
    stop = BEHAVE_START + BEHAVE_CYCLES * period
    values = {"vdd": spicerun.corner_value(corner, "vdd"), "fin": rate, "vmid": vmid, "d0": share * period,
              "dscale": period / BEHAVE_KD[rate], "sharp": 2 * math.atanh(0.6) / (2 * math.pi * rate * TAP_EDGE),
              "edge": EDGE, "toff": BEHAVE_START, "ton": BEHAVE_START - BEHAVE_LEAD, "bypass": bypass, "tstep": stop, "pstep": 0,
              "iline": 1e-3, "fpole": BEHAVE_POLE, "overlap": BEHAVE_OVERLAP[corner], "gain": BEHAVE_GAIN,
              "cdcap": c, "stop": stop, "maxstep": 1e-12}
    return "".join(f".param {name}={value:.10g}\n" for name, value in values.items())


def behavioural(corner, folder):
    """The aid deck at both rates from both starts, and once with the start gates bypassed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.inc").write_text(spicerun.header(corner))
    deck = (BENCHES / "aids" / "dll_behavioural.sp").read_text()
    vdd = spicerun.corner_value(corner, "vdd")
    vmid = blocks_module.vmid_tap(corner, folder / "bias")
    c = dcap_value(corner, spicerun.netlist(["dcap"]))
    cases = [(rate, share, 0) for rate in RATES for share in BEHAVE_SHARES] + [(POWER_RATE, BEHAVE_SHARES[-1], 1)]
    passed = True
    for rate, share, bypass in cases:
        name = f"behave_{rate_tag(rate)}_{round(share * 100)}" + ("_bypass" if bypass else "")
        (folder / "behave.inc").write_text(behave_values(corner, rate, share, bypass, c, vmid))
        spicerun.run(deck, folder, name)
        time_s, (ref, fb, vctrl, delay), _ = phase.read_wrdata(folder / "behave.txt")
        period = 1 / rate
        if bypass:
            ratio = float(delay[-1] / delay[0])
            show(f"{name}_delay_ratio", ratio)
            passed &= ratio < 0.6
            continue
        t_ref = phase.rising_edges(time_s, ref, vdd / 2)
        t_fb = phase.rising_edges(time_s, fb, vdd / 2)
        _, errors = phase.phase_errors(t_ref, t_fb, period, time_s[-1])
        reach = dsampled.cycles_to(errors, 1e-12)
        locked = reach is not None and abs(float(delay[-1]) / period - 1) < 0.01
        show(f"{name}_locked", int(locked), "d")
        show(f"{name}_cycles_to_1ps", -1 if reach is None else reach, "d")
        show(f"{name}_vctrl_end", float(vctrl[-1]))
        passed &= locked
    return passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", action="store_true", help="the aid deck's behavioural loop alone")
    parser.add_argument("--whole", action="store_true", help="run the whole deck at this corner too")
    options = parser.parse_args()
    spicerun.use("deskew")
    folder = Path(options.dir or f"build/dll/{options.corner}").resolve()
    began = time.time()
    try:
        if options.behavioural:
            passed = behavioural(options.corner, folder)
        else:
            passed = bench(options.corner, folder, options.whole)
    except (BenchError, spicerun.SimulationError, ValueError) as problem:
        print(f"dll bench: {problem}", file=sys.stderr, flush=True)
        show("locked", 0, "d")
        passed = False
    show("cpu_s", spicerun.cpu_seconds(), ".1f")
    show("wall_s", time.time() - began, ".1f")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
