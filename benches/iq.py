import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path[:0] = [str(ROOT / "tools"), str(BENCHES)]

import blocks  # noqa: E402
import kitcell  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
from loop import initial, parameters, ring_snapshot  # noqa: E402

BLOCKS = ["bias", "reg", "ring", "buf"]
INVERTER = "INVx1_ASAP7_75t_L"
OUTPUTS = ["ck_i", "ck_q", "ck_ib", "ck_qb"]  # serializer order, a quarter period apart
STATE = [f"p{k}" for k in range(8)] + [f"xring.s{bit}_{k}" for bit in range(4) for k in range(8)]
SEEDS = range(1, 17)

# OPERATING POINT SEARCH
TARGET_GHZ = 4.0
SEARCH_TOLERANCE = 0.005
SEARCH_SETTLE_S = vco.SWEEP_SETTLE_S["mid"]
SEARCH_STEP_V = 0.02
SEARCH_FIRST_GUESS_GHZ = 1.3  # under band 7 at the vmid tap at every corner (1.48 GHz at ss)
VCTRL_WINDOW = (vco.VLOW, vco.VHIGH)

# RUNS
# Halving the 2 ps cap moved the worst seed at tt (seed 7) from 0.906 to 0.910 ps. A run whose
# step still collapses is repeated with half the cap.
STEP_S = 2e-12
# The band capacitor nodes settle through 20k with up to 7.6 ns of time constant. The nominal run
# starts them where the ring's snapshot puts them, and each seed starts from the nominal run's
# last sample with every such node moved onto its settled mean. From the snapshot alone the
# nominal ring at tt read 0.63 ps of error after 2.7 ns, still drifting 0.02 ps a cycle.
NOMINAL_SETTLE_S = 1.2e-9
NOMINAL_CYCLES = 2
NOMINAL_ATTEMPTS = 2
SEED_SETTLE_S = 0.4e-9
SEED_CYCLES = 2
RECORD_MARGIN = 1.3  # periods past the measured cycles, for seeds that run slower than nominal
MINIMUM_CYCLES = 2


class MeasurementError(ValueError):
    pass


# MEASUREMENTS

def read_waves(path):
    """Time and the named columns of the bench's wrdata file."""
    try:
        time_s, columns, names = phase.read_wrdata(path)
    except ValueError as failure:
        raise MeasurementError(str(failure)) from None
    wanted = [f"v({name})" for name in OUTPUTS + ["vreg", "xreg.gate"] + STATE]
    if names is None or [name.lower() for name in names] != wanted:
        raise MeasurementError(f"{Path(path).name} does not hold the outputs and state of the iq deck")
    return time_s, dict(zip(OUTPUTS + ["vreg", "xreg.gate"] + STATE, columns))


def output_edges(time_s, waves, level, rising=True):
    """Crossings of level by each output, in serializer order."""
    try:
        if rising:
            return [phase.rising_edges(time_s, waves[name], level) for name in OUTPUTS]
        return [phase.rising_edges(time_s, 2 * level - np.asarray(waves[name]), level) for name in OUTPUTS]
    except (KeyError, ValueError) as failure:
        raise MeasurementError(f"output edges: {failure}") from None


def spacing_deviations(edges, minimum_cycles=MINIMUM_CYCLES):
    """One row a cycle of the first output: each of the four consecutive spacings minus a
    quarter of that cycle's own period."""
    if len(edges) != len(OUTPUTS):
        raise MeasurementError(f"{len(edges)} outputs, {len(OUTPUTS)} needed")
    edges = [np.asarray(found, dtype=float) for found in edges]
    first = edges[0]
    rows = []
    for start, end in zip(first[:-1], first[1:]):
        inside = [found[(found >= start) & (found < end)] for found in edges[1:]]
        counts = [len(found) for found in inside]
        if counts != [1, 1, 1]:
            raise MeasurementError(f"the cycle from {start * 1e9:.4f} ns holds {counts} edges of "
                                   f"{', '.join(OUTPUTS[1:])}")
        times = np.array([start] + [found[0] for found in inside] + [end])
        rows.append(np.diff(times) - (end - start) / 4)
    if len(rows) < minimum_cycles:
        raise MeasurementError(f"{len(rows)} whole cycles, {minimum_cycles} needed")
    return np.array(rows)


def spacing_error(deviations):
    """Largest mean deviation of one spacing, in seconds, and which spacing it is."""
    mean = np.mean(np.asarray(deviations, dtype=float), axis=0)
    worst = int(np.argmax(np.abs(mean)))
    return float(abs(mean[worst])), worst


def worst_seed(errors):
    """The seed with the largest error, from a mapping of seed to error."""
    if not errors:
        raise MeasurementError("no seed was measured")
    return max(errors, key=lambda seed: errors[seed])


def window_mean(time_s, values, start):
    """Time-weighted mean of values from start to the end of the record."""
    grid = np.union1d(time_s[time_s > start], [start])
    return float(np.trapezoid(np.interp(grid, time_s, values), grid) / (time_s[-1] - start))


def settled_state(time_s, waves, period):
    """Node voltages at the last sample, each band capacitor node shifted so that its mean over
    the last period equals VREG's, as it is once the 20k resistors have settled."""
    start = time_s[-1] - period
    if start < time_s[0]:
        raise MeasurementError("the record is shorter than one period")
    vreg = window_mean(time_s, waves["vreg"], start)
    state = {name: float(waves[name][-1]) for name in ["vreg", "xreg.gate"] + STATE}
    for name in STATE:
        if ".s" in name:
            state[name] -= window_mean(time_s, waves[name], start) - vreg
    return state


# OPERATING POINT

def find_point(corner, folder, inverter_path, vmid):
    """Band, a VCTRL estimate for TARGET_GHZ, the pass gate there and the gain d(ln f)/dVCTRL,
    from the vco bench's own runs: the controller's band at the vmid tap, then a second VCTRL in
    that band. The nominal run confirms the frequency."""
    caps = {}
    measured, gates = {}, {}

    # Each run starts the pass gate where the nearest band settled, as the vco sweep does. The
    # first run has no such point and settles for longer, because from the operating point the
    # frozen ring draws far more than the running one.
    def at(band, vctrl):
        key = (band, vctrl)
        if key not in measured:
            below = [ghz for (other, volts), ghz in measured.items() if volts == vctrl and other < band]
            guess = max(below, default=SEARCH_FIRST_GUESS_GHZ)
            nearest = min(gates, key=lambda other: (abs(other[0] - band), abs(other[1] - vctrl)), default=None)
            gate = gates[nearest] if nearest else None
            settle = SEARCH_SETTLE_S if nearest else vco.SETTLE_S
            ghz, _, gates[key] = vco.measure(corner, band, vctrl, guess, folder, inverter_path, gate,
                                             settle, vco.SWEEP_PERIODS, caps=caps)
            measured[key] = ghz
            print(f"search: band {band:2d} vctrl {vctrl:.4f} V {ghz:.4f} GHz", flush=True)
        return measured[key]

    # BAND
    # the band that the controller's search picks, where the loop itself runs at 4.0 GHz
    band = blocks.controller_band(lambda trial: at(trial, vmid), TARGET_GHZ)

    # VCTRL
    first = at(band, vmid)
    second_v = vmid + SEARCH_STEP_V * (1 if first < TARGET_GHZ else -1)
    second = at(band, second_v)
    gain = (math.log(second) - math.log(first)) / (second_v - vmid)
    nearer = min((vmid, second_v), key=lambda volts: abs(math.log(measured[(band, volts)] / TARGET_GHZ)))
    vctrl = nearer + math.log(TARGET_GHZ / measured[(band, nearer)]) / gain
    if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
        raise MeasurementError(f"band {band} reaches {TARGET_GHZ} GHz only at VCTRL {vctrl:.3f} V")
    return band, vctrl, gates[(band, nearer)], gain


# RUNS

def write_fixtures(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    inverter_path = folder / f"{INVERTER}.sp"
    inverter_path.write_text(kitcell.cell_text(INVERTER))
    (folder / "header.inc").write_text(spicerun.header(corner))
    return inverter_path


def run(corner, folder, name, cells, band, vctrl, start, settle, cycles, period, step):
    """One run of benches/iq.sp from the given node voltages; returns time and waves."""
    stop = settle + (cycles + RECORD_MARGIN) * period
    values = {"vctrl": vctrl, "rfilter": spicerun.filter_values(corner)[0], "step": step, "stop": stop,
              "record": settle} | {f"bit{bit}": (band >> bit) & 1 for bit in range(4)}
    (folder / "cells.inc").write_text(cells)
    (folder / "iq.inc").write_text(parameters(values) + ".csparam record=record\n" + initial(start))
    for attempt in range(2):
        try:
            spicerun.run((BENCHES / "iq.sp").read_text(), folder, name)
            break
        except spicerun.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or attempt:
                raise
            print(f"{name}: the step collapsed with a {values['step'] * 1e12:.2f} ps cap, rerun with half")
            (folder / f"{name}.log").replace(folder / f"{name}_collapsed.log")
            values["step"] /= 2
            (folder / "iq.inc").write_text(parameters(values) + ".csparam record=record\n" + initial(start))
    waves_path = folder / f"{name}.txt"
    (folder / "iq.txt").replace(waves_path)
    return read_waves(waves_path)


def snapshot_start(band, vctrl, gate):
    """The vco bench's ring snapshot, with each band capacitor node where the running ring
    leaves it: following its phase through the capacitor when the switch is off, at VREG when on."""
    phases = ring_snapshot(vctrl)
    start = dict(phases)
    for bit in range(4):
        off = (band >> bit) & 1
        for k in range(8):
            start[f"xring.s{bit}_{k}"] = vctrl + (phases[f"p{k}"] - vctrl / 2) * off
    return start | {"vreg": vctrl, "xreg.gate": gate}


def measure(time_s, waves, vdd):
    """Rising-edge spacings, their error, the falling-edge error and the mean period."""
    edges = output_edges(time_s, waves, vdd / 2)
    rising = spacing_deviations(edges)
    falling = spacing_deviations(output_edges(time_s, waves, vdd / 2, rising=False))
    return {"deviations": rising, "error": spacing_error(rising)[0], "fall_error": spacing_error(falling)[0],
            "period": float(np.mean(np.diff(edges[0])))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--step", type=float, default=STEP_S)
    arguments = parser.parse_args()
    corner = arguments.corner
    folder = Path(arguments.dir or ROOT / "build" / "iq" / corner).resolve()
    started = time.process_time()
    inverter_path = write_fixtures(corner, folder)
    vdd = spicerun.corner_value(corner, "vdd")

    vmid = blocks.vmid_tap(corner, folder / "bias")
    print(f"vmid_v = {vmid:.4f}", flush=True)
    band, vctrl, gate, gain = find_point(corner, folder, inverter_path, vmid)
    blocks.check_band(corner, band, folder / "band_check", n=round(TARGET_GHZ * 1e9 / blocks.FREF))

    # NOMINAL
    nominal_cells = spicerun.netlist(BLOCKS)
    for attempt in range(NOMINAL_ATTEMPTS):
        time_s, waves = run(corner, folder, f"nominal{attempt}", nominal_cells, band, vctrl,
                            snapshot_start(band, vctrl, gate), NOMINAL_SETTLE_S, NOMINAL_CYCLES,
                            1e-9 / TARGET_GHZ, arguments.step)
        nominal = measure(time_s, waves, vdd)
        ghz = 1e-9 / nominal["period"]
        print(f"nominal: vctrl {vctrl:.4f} V {ghz:.4f} GHz, error {nominal['error'] * 1e12:.3f} ps", flush=True)
        if abs(ghz / TARGET_GHZ - 1) < SEARCH_TOLERANCE:
            break
        vctrl += math.log(TARGET_GHZ / ghz) / gain
        gate = float(waves["xreg.gate"][-1])
    else:
        raise MeasurementError(f"the nominal ring runs at {ghz:.4f} GHz, not {TARGET_GHZ} GHz")
    start = settled_state(time_s, waves, nominal["period"])

    # SEEDS
    errors, deviations, fall_errors = {}, {}, {}
    for seed in arguments.seeds:
        time_s, waves = run(corner, folder, f"seed{seed:02d}", spicerun.mismatched(nominal_cells, seed), band,
                            vctrl, start, SEED_SETTLE_S, SEED_CYCLES, nominal["period"], arguments.step)
        found = measure(time_s, waves, vdd)
        errors[seed], deviations[seed], fall_errors[seed] = found["error"], found["deviations"], found["fall_error"]
        print(f"seed {seed:2d}: {1e-9 / found['period']:.4f} GHz, spacings "
              + " ".join(f"{value * 1e12:+.3f}" for value in np.mean(found["deviations"], axis=0))
              + f" ps, error {found['error'] * 1e12:.3f} ps", flush=True)

    worst = worst_seed(errors)
    means = np.array([np.mean(rows, axis=0) for rows in deviations.values()])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"nominal_ghz = {ghz:.4f}")
    print(f"nominal_error_ps = {nominal['error'] * 1e12:.3f}")
    print(f"seeds = {len(errors)}")
    print(f"worst_seed = {worst}")
    print(f"error_min_ps = {min(errors.values()) * 1e12:.3f}")
    print(f"spacing_rms_ps = {math.sqrt(np.mean(means ** 2)) * 1e12:.3f}")
    print(f"fall_error_ps = {max(fall_errors.values()) * 1e12:.3f}")
    print(f"error_ps = {errors[worst] * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, OSError, KeyError) as failure:
        sys.exit(f"iq: {failure}")
