"""Pump bench: trim, residual, leakage, Icp spread and the reference spur in lock, worst over mismatch seeds."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(BENCHES)]

import blocks  # noqa: E402
import budget  # noqa: E402
import kitcell  # noqa: E402
import phase  # noqa: E402
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402
import trimsearch  # noqa: E402

INVERTER = "INVx1_ASAP7_75t_L"
FREF = blocks.FREF
TREF = blocks.TREF
TARGET = blocks.N_LOOP * FREF
SEEDS = range(1, 11)
VLOW, VHIGH = 0.35, 0.55  # window edges, with the corner's vmid tap between them
CODES = 32
# The second ring point lies this far from the vmid tap towards the target. The lock sits within
# 13 mV of the tap at every corner (13 mV below it at ss), and a 40 mV secant read Kvco 2 to 6%
# away from this one.
KVCO_STEP = 0.02

# LOCK STATE
# One cycle at each of two skews. The pump's charge and its fref component both follow the charge
# of its pulses, so the component at zero net charge is interpolated between the two cycles
# against their charge. A balance far outside the pair is run again around it, because wide
# pulses bend that relation.
SKEW_PAIR = 4e-12
BALANCE_REACH = 30e-12
BALANCE_TRIES = 5
FIRST_EDGE = TREF / 4 + 0.1e-9
EDGE = 20e-12
# Without a 1 ps grid around the edges the run is five times cheaper. At tt (seed 1) it read the
# ripple 0.45 against 0.36 uV and the balance 0.34 against -0.15 ps, far inside the spur's margin.
STEP = 1e-12
MAX_STEPS = (40e-12, 20e-12, 5e-12)
# The PFD's latches make the operating point fall back on source stepping (6 s at tt), so its
# nodes start in the idle state, REF and FB low.
PFD_HIGH = ("refb", "fbb", "pu1", "xu", "upn", "rstb", "pu2", "ua2", "ub", "pd1", "xd", "dnn", "pd2", "da2", "db",
            "nu2", "nu3", "nd2", "nd3")
PFD_LOW = ("refi", "fbi", "rst", "xub", "ua", "ua1", "ub2", "xdb", "da", "da1", "db2", "nu1", "nd1", "nr1")


class BenchError(RuntimeError):
    pass


# TRIM

def window_points(vmid):
    """VCTRL points of the residual and leakage: the window edges and the vmid tap between them."""
    if not VLOW < vmid < VHIGH:
        raise BenchError(f"the vmid tap {vmid!r} V is not inside the window {VLOW} to {VHIGH} V")
    return (VLOW, vmid, VHIGH)


def guess_code(current_low, current_high):
    """Last code at which the replica still gives net UP current, from its currents at codes 0 and 31."""
    if not (math.isfinite(current_low) and math.isfinite(current_high)):
        raise BenchError("replica current is not a number")
    if not current_low > current_high:
        raise BenchError(f"replica current does not fall with the code: {current_low:.3e} A to {current_high:.3e} A")
    crossing = (CODES - 1) * current_low / (current_low - current_high)
    return min(max(math.floor(crossing), 0), CODES - 1)


def trim_search(corner, vctrl, folder):
    guess = guess_code(budget.replica_current(corner, vctrl, 0, folder),
                       budget.replica_current(corner, vctrl, CODES - 1, folder))
    decisions = []

    def decide(code):
        weak, swing = trimsearch.compare(corner, vctrl, code, folder)
        decisions.append((code, weak, swing))
        return weak

    code, pinned = trimsearch.flip_search(decide, guess)
    steps = ", ".join(f"{trial} {int(weak)} ({swing:+.1f} mV)" for trial, weak, swing in decisions)
    print(f"trim from guess {guess}: {steps}", file=sys.stderr)
    return code, pinned


# LOCK STATE MEASUREMENTS

def cycle_phasors(time_s, current, edges, tref=TREF):
    """Charge and complex fref amplitude of a current in each cycle, from a quarter cycle before each
    edge to three quarters after it, the phase taken from the edge."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.ndim != 1 or time_s.shape != current.shape or len(time_s) < 2:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(current))):
        raise ValueError("the current holds a value that is not a number")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time is not increasing")
    omega = 2 * math.pi / tref
    charges, phasors = [], []
    for edge in edges:
        start, stop = edge - tref / 4, edge + 3 * tref / 4
        if not (time_s[0] <= start and stop <= time_s[-1]):
            raise ValueError("a cycle lies outside the record")
        grid = np.union1d(time_s[(time_s > start) & (time_s < stop)], [start, stop])
        values = np.interp(grid, time_s, current)
        charges.append(float(np.trapezoid(values, grid)))
        phasors.append(complex(np.trapezoid(values * np.exp(-1j * omega * (grid - edge)), grid) * 2 / tref))
    return np.array(charges), np.array(phasors)


def quiet_current(time_s, current, edges, tref=TREF):
    """Mean current over the second and third quarters after each edge, where the pump is idle."""
    values = []
    for edge in edges:
        start, stop = edge + tref / 4, edge + 3 * tref / 4
        values.append(phase.pump_charge(time_s, current, start, stop, tref) / tref)
    return np.array(values)


def at_balance(charges, values):
    """values linearly interpolated to zero charge between two cycles."""
    (q_a, q_b), (v_a, v_b) = charges, values
    if not (np.isfinite(q_a) and np.isfinite(q_b)) or q_a == q_b:
        raise ValueError("the two cycles must carry different charges")
    weight = -q_a / (q_b - q_a)
    return v_a + (v_b - v_a) * weight


def filter_impedance(frequency, r, c1, c2):
    """Impedance of C2 in parallel with R in series with C1."""
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def spur_dbc(kvco, amplitude, fref=FREF):
    """Narrow-band FM sideband of a ripple of peak amplitude volts through kvco Hz/V."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise ValueError(f"spur needs positive gain, ripple and fref, not {kvco}, {amplitude}, {fref}")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def worst_spur(results):
    """The seed with the highest spur, and that spur."""
    if not results:
        raise ValueError("no seed results")
    seed = max(results, key=lambda found: results[found]["spur_dbc"])
    return seed, results[seed]["spur_dbc"]


def icp_spread_pct(nominal_ua, results):
    """Largest |Icp / Icp_nominal - 1| over the seeds, in percent."""
    if not (isinstance(nominal_ua, (int, float)) and math.isfinite(nominal_ua) and nominal_ua > 0):
        raise ValueError(f"nominal Icp {nominal_ua!r} uA is not a positive current")
    if not results:
        raise ValueError("no seed results")
    spreads = []
    for seed, found in results.items():
        current = found.get("icp_ua") if isinstance(found, dict) else None
        if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
            raise ValueError(f"seed {seed} has no Icp")
        spreads.append(abs(current / nominal_ua - 1))
    return max(spreads) * 100


def worst(results, key):
    """The seed whose result has the largest magnitude of key."""
    if not results:
        raise ValueError("no seed results")
    seed = max(results, key=lambda found: abs(results[found][key]))
    return seed, results[seed][key]


# LOCK STATE RUN

def clock_source(name, rises, vdd):
    """Source of a clock through an inverter: the source falls at each rise and recovers half a cycle later."""
    points = [(0.0, vdd)]
    for rise in rises:
        points += [(rise, vdd), (rise + EDGE, 0.0), (rise + TREF / 2, 0.0), (rise + TREF / 2 + EDGE, vdd)]
    words = [f"{t:.6e} {v:g}" for t, v in points]
    lines = [" ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
    return f"V{name} s_{name} 0 PWL(" + "\n+ ".join(lines) + ")\n"


def ripple_include(corner, vctrl, code, skews, cap):
    vdd = spicerun.corner_value(corner, "vdd")
    first = FIRST_EDGE + max(0.0, -min(skews))
    edges = [first + k * TREF for k in range(len(skews))]
    values = {"ring_load": pumpdeck.RING_LOAD_OHMS, "step": STEP, "cap": cap,
              "stop": first + (len(skews) - 0.2) * TREF}
    values |= {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}
    lines = [f".param {name}={value:.10g}" for name, value in values.items()]
    lines.append(".csparam step=step stop=stop cap=cap")
    lines.append(clock_source("ref", edges, vdd))
    lines.append(clock_source("fb", [edge + skew for edge, skew in zip(edges, skews)], vdd))
    lines.append(f".ic v(vctrl)={vctrl:.6f} v(lf_in)={vctrl:.6f} v(xlf.nz)={vctrl:.6f} v(cmp_out)=0 v(xcp.qb)={vdd:g}")
    idle = {f"xpfd.{node}": vdd for node in PFD_HIGH} | {f"xpfd.{node}": 0.0 for node in PFD_LOW}
    idle |= {"up": 0.0, "dn": 0.0, "upb": vdd, "dnb": vdd}
    items = [f"v({node})={level:g}" for node, level in idle.items()]
    lines += [".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    return "\n".join(lines) + "\n"


def ripple_run(corner, vctrl, code, skews, folder, name):
    """One lock-state run; returns FB-minus-REF skews, charges and fref phasors of the current into
    the filter, and its mean while the pump is idle, for every cycle."""
    deck = (BENCHES / "pump_ripple.sp").read_text()
    for cap in MAX_STEPS:
        (folder / "ripple.inc").write_text(ripple_include(corner, vctrl, code, skews, cap))
        try:
            spicerun.run(deck, folder, name)
            break
        except spicerun.SimulationError as problem:
            if "timestep too small" not in str(problem).lower() or cap == MAX_STEPS[-1]:
                raise
            print(f"{name}: step collapsed with a {cap * 1e12:g} ps cap, rerun with a smaller one", file=sys.stderr)
    (folder / "ripple.txt").rename(folder / f"{name}.txt")
    return lock_cycles(folder / f"{name}.txt", spicerun.corner_value(corner, "vdd"), len(skews))


def lock_cycles(path, vdd, cycles):
    """FB-minus-REF skew, charge and fref phasor of the current into the filter, and its mean while
    the pump idles, for every cycle of a lock-state record (v(ref), v(fb), i(vlf), v(up), v(dn))."""
    time_s, columns, _ = phase.read_wrdata(path)
    if len(columns) != 5:
        raise BenchError(f"{Path(path).name} has {len(columns)} signals, 5 expected")
    ref, fb, current, up, dn = columns
    t_ref = phase.rising_edges(time_s, ref, vdd / 2)
    t_fb = phase.rising_edges(time_s, fb, vdd / 2)
    if len(t_ref) != cycles or len(t_fb) != cycles:
        raise BenchError(f"{Path(path).name}: {len(t_ref)} REF and {len(t_fb)} FB edges, {cycles} expected")
    skews = t_fb - t_ref
    # one UP and one DN pulse a cycle, checked where the pulses are short enough to be told apart
    if np.all(np.abs(skews) < TREF / 8):
        blocks.pfd_cycles(time_s, ref, up, dn, vdd)
    # each cycle from a quarter cycle before its first edge, so that a leading FB's pulse counts in it
    starts = np.minimum(t_ref, t_fb)
    charges, phasors = cycle_phasors(time_s, current, starts)
    return skews, charges, phasors, quiet_current(time_s, current, starts)


def lock_state(corner, vctrl, code, folder):
    """Skew, fref current and idle current at the balance, found in at most BALANCE_TRIES runs.

    A run far from the balance moves VCTRL by millivolts a cycle, which shifts the idle current
    between the two cycles, so the next centre comes from the secant through the mean skew and
    charge of the last two runs rather than from the pair itself."""
    centre, history = 0.0, []
    for attempt in range(BALANCE_TRIES):
        skews = [centre - SKEW_PAIR, centre + SKEW_PAIR]
        measured, charges, phasors, quiet = ripple_run(corner, vctrl, code, skews, folder, f"ripple_{attempt}")
        balance = at_balance(charges, measured)
        if abs(balance - centre) <= BALANCE_REACH:
            return {"skew": balance, "current": at_balance(charges, phasors), "quiet": at_balance(charges, quiet),
                    "charges": charges}
        history.append((float(np.mean(measured)), float(np.mean(charges))))
        centre = balance if len(history) < 2 else next_centre(history[-2], history[-1])
    raise BenchError(f"no balance within {BALANCE_REACH * 1e12:g} ps after {BALANCE_TRIES} runs (last {centre * 1e12:.1f} ps)")


def next_centre(first, second):
    """Skew where the line through two (skew, charge) points crosses zero charge."""
    (s_a, q_a), (s_b, q_b) = first, second
    if q_a == q_b:
        raise BenchError("two runs gave the same charge, so the balance can't be placed")
    return s_a - q_a * (s_b - s_a) / (q_b - q_a)


# RING GAIN

def ring_gain(corner, folder, vmid, step=KVCO_STEP):
    """Band, VCTRL and Kvco where the ring makes the N = 16 frequency: the controller's band search
    at the vmid tap, then one more point step towards the target, with ln f taken as straight between them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
    ring = blocks.BandTable(corner, folder, vmid)
    band = blocks.controller_band(ring.frequency, TARGET)
    middle = ring.frequency(band)
    other = vmid + (step if middle < TARGET else -step)
    return (band,) + exponential_lock(vmid, middle, other, ring.frequency(band, other), TARGET)


def exponential_lock(v_a, f_a, v_b, f_b, target):
    """VCTRL and Kvco at the target on f = f_a*exp(g*(v - v_a)) through two points."""
    if not (f_a > 0 and f_b > 0) or v_a == v_b:
        raise BenchError(f"ring points {f_a:.4g} Hz at {v_a} V and {f_b:.4g} Hz at {v_b} V give no gain")
    gain = math.log(f_b / f_a) / (v_b - v_a)
    if gain <= 0:
        raise BenchError(f"the ring does not speed up with VCTRL between {v_a} and {v_b} V")
    return v_a + math.log(target / f_a) / gain, target * gain


# NOMINAL PUMP

def nominal_icp(corner, vmid, folder):
    """Trim code and Icp at the vmid tap of the netlist without mismatch, from its own trim search."""
    folder.mkdir(parents=True, exist_ok=True)
    code, pinned = trim_search(corner, vmid, folder)
    if pinned:
        raise BenchError(f"nominal: trim search pinned at code {code}")
    up, down = blocks.pump_dc(corner, vmid, code, folder)
    return code, (up + down) / 2


# SEEDS

def seed_run(corner, seed, vmid, vlock, kvco, folder, nominal_cells):
    """Trim, residual, leakage and the lock state on one mismatched netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    cells = spicerun.mismatched(nominal_cells, seed)
    (folder / "cells.inc").write_text(cells)
    (folder / "header.inc").write_text(spicerun.header(corner))
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.inc")

    began = blocks.cpu_seconds()
    code, pinned = trim_search(corner, vmid, folder)
    trimmed = blocks.cpu_seconds()
    if pinned:
        raise BenchError(f"seed {seed}: trim search pinned at code {code}")
    residuals, currents = {}, {}
    points = window_points(vmid)
    for vctrl in points:
        up, down = blocks.pump_dc(corner, vctrl, code, folder)
        residuals[vctrl] = (up - down) / pumpdeck.ICP * 100
        currents[vctrl] = (up + down) / 2
    leaks = [pumpdeck.leakage(corner, vctrl, folder) for vctrl in points]

    measured = blocks.cpu_seconds()
    state = lock_state(corner, vlock, code, folder)
    r, c1, c2 = spicerun.filter_values(corner)
    ripple = abs(filter_impedance(FREF, r, c1, c2) * state["current"])
    found = {"code": code, "icp_ua": currents[vmid] * 1e6,
             "residual_pct": max(residuals.values(), key=abs), "leak_na": max(leaks, key=abs) * 1e9,
             "skew_ps": state["skew"] * 1e12, "ripple_uv": ripple * 1e6, "quiet_na": state["quiet"] * 1e9,
             "spur_dbc": spur_dbc(kvco, ripple)}
    print(f"seed {seed}: code {code}, Icp {found['icp_ua']:.2f} uA, residual " + ", ".join(f"{value:+.2f}%" for value in residuals.values())
          + f", leak {found['leak_na']:+.3f} nA, skew {found['skew_ps']:+.2f} ps, idle {found['quiet_na']:+.3f} nA,"
          f" ripple {found['ripple_uv']:.3f} uV, spur {found['spur_dbc']:.1f} dBc; CPU s: trim {trimmed - began:.1f},"
          f" DC {measured - trimmed:.1f}, lock {blocks.cpu_seconds() - measured:.1f}", file=sys.stderr, flush=True)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first seeds only, while designing")
    options = parser.parse_args()
    corner = options.corner
    folder = Path(options.dir or f"build/pump/{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    vmid = blocks.vmid_tap(corner, folder / "bias")
    print(f"vmid_v = {vmid:.4f}")
    band, vlock, kvco = ring_gain(corner, folder / "ring", vmid)
    print(f"band = {band}")
    blocks.check_band(corner, band, folder / "band_check")
    print(f"vctrl_lock = {vlock:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"ring_cpu_s = {blocks.cpu_seconds():.1f}", flush=True)

    began = blocks.cpu_seconds()
    nominal_code, nominal_current = nominal_icp(corner, vmid, folder / "nominal")
    print(f"nominal_code = {nominal_code}")
    print(f"icp_nominal_ua = {nominal_current * 1e6:.3f}")
    print(f"nominal_cpu_s = {blocks.cpu_seconds() - began:.1f}", flush=True)

    # A seed over the row's limit ends the run, since the worst over the seeds can only be higher.
    # This keeps a fault's reruns short.
    # Each seed points SIGNOFF_NETLIST at its own copy, so the nominal text is read once here.
    nominal = os.environ.get("SIGNOFF_NETLIST")
    nominal_cells = spicerun.netlist()
    results = {}
    for seed in list(SEEDS)[:options.seeds]:
        results[seed] = seed_run(corner, seed, vmid, vlock, kvco, folder / f"seed{seed:02d}", nominal_cells)
        if spicerun.missed_rows("pump", {"spur_dbc": results[seed]["spur_dbc"]}):
            print(f"seed {seed}: spur over its row's limit, no further seeds run", file=sys.stderr)
            break
    if nominal is None:
        os.environ.pop("SIGNOFF_NETLIST", None)
    else:
        os.environ["SIGNOFF_NETLIST"] = nominal

    spur_seed, spur = worst_spur(results)
    print(f"seeds_run = {len(results)}")
    print(f"spur_seed = {spur_seed}")
    for key in ("residual_pct", "leak_na", "skew_ps", "quiet_na"):
        seed, value = worst(results, key)
        print(f"{key} = {value:.3f}")
    print(f"icp_min_ua = {min(found['icp_ua'] for found in results.values()):.3f}")
    print(f"icp_max_ua = {max(found['icp_ua'] for found in results.values()):.3f}")
    print(f"icp_spread_pct = {icp_spread_pct(nominal_current * 1e6, results):.2f}")
    print(f"ripple_uv = {results[spur_seed]['ripple_uv']:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_s = {blocks.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, BenchError, ValueError, OSError) as problem:
        print(f"pump bench: {problem}", file=sys.stderr)
        sys.exit(1)
