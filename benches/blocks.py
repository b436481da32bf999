"""Block measurements that the model and loop benches share: lock points, Kvco, trim and pump current."""

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import spicerun  # noqa: E402
import cp_check  # noqa: E402
import trim  # noqa: E402
import vco  # noqa: E402
from model import loop as model  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
N_LOOP = 16
N_ALL = (10, 12, 14, 16)
VMID = 0.45
START_TOLERANCE = 2e-4
SEARCH_GIVE_UP = 2e-3
SETTLE_PRECISE = 10e-9
PRECISE_PERIODS = 8
KVCO_STEP = 5e-3


# FILTER

def filter_values(corner):
    """R, C1 and C2 of ip/lf.sp, scaled to the corner, so that no bench writes them again."""
    text = (ROOT / "ip" / "lf.sp").read_text()
    found = {}
    for name in ("R1", "C1", "C2"):
        match = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpf]?)\*(rscale|cscale)\}}", text)
        if not match:
            raise spicerun.SimulationError(f"ip/lf.sp has no {name} of the form {{VALUE*scale}}")
        value = float(match.group(1)) * {"k": 1e3, "p": 1e-12, "f": 1e-15, "": 1.0}[match.group(2)]
        found[name] = value * spicerun.corner_value(corner, match.group(3))
    return found["R1"], found["C1"], found["C2"]


# OSCILLATOR AND LOCK POINTS

def oscillator(corner, band, vctrl, folder, guess=None, gate=None, settle=None):
    """Frequency in Hz of the regulated ring with its buffers, and the pass gate it ended at.

    A run started from the ring's snapshot leaves the regulator off its level, and it takes about
    10 ns to settle within 0.02% (ss, band 13). Precise points therefore start from the pass gate
    of a previous run and settle for SETTLE_PRECISE; the band search takes the vco bench's short run."""
    guess_ghz = guess / 1e9 if guess else 0.9 * N_LOOP * FREF / 1e9
    if settle is None:
        hertz, _, gate = vco.measure(corner, band, vctrl, guess_ghz, folder, folder / "inverter.sp", gate)
    else:
        hertz, _, gate = vco.measure(corner, band, vctrl, guess_ghz, folder, folder / "inverter.sp", gate,
                                     settle=settle, periods=PRECISE_PERIODS)
    return hertz * 1e9, gate


def choose_band(corner, target, folder):
    """The controller's band search at vmid: binary search, then the nearer neighbour."""
    measured = {}

    def at(band):
        if band not in measured:
            measured[band] = oscillator(corner, band, VMID, folder, target)
        return measured[band][0]

    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low, low + 1) if 0 <= band <= 15]
    best = min(candidates, key=lambda band: abs(at(band) - target))
    return best, measured[best]


def start_vctrl(corner, band, target, folder, first, tolerance=START_TOLERANCE, tries=8):
    """Newton steps on the settled transistor oscillator for N·fref within a tolerance.

    first is the band search's (frequency, pass gate) at vmid. The slope comes from the first two
    points, KVCO_STEP apart, because near the target the points lie closer than the settling
    residual allows a slope to be taken. After the last try the nearest point is returned if it
    lies within SEARCH_GIVE_UP, since the loop bench trims the start again on the whole deck.
    Returns VCTRL, the frequency there, the slope in Hz/V and the pass gate."""
    gate = first[1]
    v_old = VMID
    f_old, gate = oscillator(corner, band, v_old, folder, target, gate, SETTLE_PRECISE)
    v_new = v_old + KVCO_STEP * (1 if f_old < target else -1)
    f_new, gate = oscillator(corner, band, v_new, folder, target, gate, SETTLE_PRECISE)
    slope = (f_new - f_old) / (v_new - v_old)
    if slope <= 0:
        raise spicerun.SimulationError(f"band {band} does not rise with VCTRL near {v_new:.4f} V")
    best = min([(v_old, f_old, gate), (v_new, f_new, gate)], key=lambda point: abs(point[1] - target))
    for _ in range(tries):
        if abs(best[1] / target - 1) < tolerance:
            break
        v_new = min(max(best[0] + (target - best[1]) / slope, 0.35), 0.55)
        f_new, gate = oscillator(corner, band, v_new, folder, target, best[2], SETTLE_PRECISE)
        best = min([best, (v_new, f_new, gate)], key=lambda point: abs(point[1] - target))
    if abs(best[1] / target - 1) > max(tolerance, SEARCH_GIVE_UP):
        raise spicerun.SimulationError(f"no VCTRL within {SEARCH_GIVE_UP:.0e} of the target after {tries} runs")
    return best[0], best[1], slope, best[2]


def kvco_at(corner, band, vctrl, folder, target_hz, gate, step=KVCO_STEP):
    up = oscillator(corner, band, vctrl + step, folder, target_hz, gate, SETTLE_PRECISE)[0]
    down = oscillator(corner, band, vctrl - step, folder, target_hz, gate, SETTLE_PRECISE)[0]
    return (up - down) / (2 * step)


# MODEL BENCH

def lock_point(corner, n, folder, tolerance=START_TOLERANCE):
    """Band, VCTRL and Kvco where the loop locks at N, found on the transistor oscillator."""
    target = n * FREF
    band, first = choose_band(corner, target, folder)
    vctrl, frequency, _, gate = start_vctrl(corner, band, target, folder, first, tolerance)
    kvco = kvco_at(corner, band, vctrl, folder, target, gate)
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "kvco": kvco}


def measure_blocks(corner, folder):
    """The N = 16 lock point, and the trim code and pump current found there on transistors."""
    point = lock_point(corner, N_LOOP, folder)
    code = trim.search(corner, point["vctrl"], folder / "trim")
    up, down = cp_check.pump_currents(corner, point["vctrl"], code, folder / "trim")
    return point | {"code": code, "icp": (up + down) / 2}


def loop_parameters(corner, icp, kvco, n):
    r, c1, c2 = filter_values(corner)
    # The regulator pole is the plan's figure; the regulator bench has not measured it yet.
    return model.LoopParameters(icp=icp, r=r, c1=c1, c2=c2,
                                kvco_hz_per_v=kvco, n=n, fref=FREF, f_reg_pole=150e6, t_delay=TREF / 2)


def model_figures(corner, blocks, points):
    """Bandwidth and peaking at each N with the Kvco of that N's own lock point."""
    by_n = {n: loop_parameters(corner, blocks["icp"], points[n]["kvco"], n) for n in N_ALL}
    summary = model.sweep(by_n)
    figures = {"bw_min_mhz": summary["bw_min"] / 1e6, "bw_max_mhz": summary["bw_max"] / 1e6,
               "peaking_db": summary["peaking_max"]}
    for n in N_ALL:
        figures[f"band_n{n}"] = points[n]["band"]
        figures[f"vctrl_n{n}"] = points[n]["vctrl"]
        figures[f"kvco_ghz_per_v_n{n}"] = points[n]["kvco"] / 1e9
        figures[f"bw_mhz_n{n}"] = model.bandwidth_hz(by_n[n]) / 1e6
        figures[f"peaking_db_n{n}"] = model.peaking_db(by_n[n])
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
