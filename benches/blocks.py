"""Block measurements that the model and loop benches share."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

# the model package first, because benches/model.py shadows it wherever benches/ heads the path
from model import loop as model  # noqa: E402
from model.sampled import ChargeCurve  # noqa: E402
import spicerun  # noqa: E402
from spicerun import filter_values  # noqa: E402,F401
import divdeck  # noqa: E402
import kitcell  # noqa: E402
import phase  # noqa: E402
import pumpdeck  # noqa: E402
import regulator  # noqa: E402
import rtl  # noqa: E402
import vco  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
N_LOOP = 16
N_ALL = (10, 12, 14, 16)
START_TOLERANCE = 2e-4
SEARCH_GIVE_UP = 2e-3
SETTLE_PRECISE = 10e-9
PRECISE_PERIODS = 8
KVCO_STEP = 5e-3
INVERTER = "INVx1_ASAP7_75t_L"

# PFD and pump runs
CURVE_SKEWS = (-60e-12, -40e-12, -25e-12, -15e-12, -10e-12, -6e-12, -3e-12, 0.0,
               3e-12, 6e-12, 10e-12, 15e-12, 25e-12, 40e-12, 60e-12)
PUMP_EDGE = 20e-12
PUMP_CLEAR = 0.1e-9  # REF and FB together, so the PFD leaves its operating-point state at once
PUMP_FIRST = 1e-9
PUMP_WARMUP = 2  # cycles at the first skew before the readings

# BSIM-CMG can go NaN on a large step and then fails every smaller one. The step is held to 2 ps
# around every edge by a grid of PWL corners, and may grow to the cap in the quiet part of a
# cycle. A 1 ps grid read the same nine-skew curve within 0.002 fC at tt, ss and ff for 75 against
# 43 CPU s, and itself read within 0.001 fC of a run capped at 1 ps everywhere. A grid over the
# whole first nanosecond read the curve within 0.00003 fC of one around the two clearing edges
# alone, which takes 24 to 34 CPU s. A run that still aborts is repeated with the next cap.
PUMP_MAX_STEPS = (40e-12, 20e-12, 5e-12)
GRID_STEP = 2e-12
GRID_BEFORE = 30e-12
GRID_AFTER = 150e-12


# FILTER

# PFD AND PUMP

def _pump_clock(name, skews, vdd):
    """REF or FB through a kit inverter: a clearing edge at PUMP_CLEAR, then one rising edge a cycle
    at PUMP_FIRST + k*TREF + skews[k]."""
    points = [(0.0, vdd), (PUMP_CLEAR, vdd), (PUMP_CLEAR + PUMP_EDGE, 0.0),
              (PUMP_FIRST / 2, 0.0), (PUMP_FIRST / 2 + PUMP_EDGE, vdd)]
    for k, skew in enumerate(skews):
        rise = PUMP_FIRST + k * TREF + skew
        points += [(rise, vdd), (rise + PUMP_EDGE, 0.0), (rise + TREF / 2, 0.0), (rise + TREF / 2 + PUMP_EDGE, vdd)]
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return (f"V{name} s_{name} 0 PWL({pwl})\nX{name}_drv 0 vdd s_{name} {name} {INVERTER}\n"
            f"C{name} {name} 0 {{cwire}}\n")


def _time_grid(skews):
    """A dummy source with a PWL corner every GRID_STEP around every edge, the two clearing edges
    of the start included."""
    clear = PUMP_FIRST / 2
    times = [np.arange(0.0, PUMP_CLEAR + 0.1e-9, GRID_STEP),
             np.arange(clear - GRID_BEFORE, clear + GRID_AFTER, GRID_STEP)]
    for k, skew in enumerate(skews):
        edge = PUMP_FIRST + k * TREF
        times.append(np.arange(edge + min(skew, 0.0) - GRID_BEFORE, edge + max(skew, 0.0) + GRID_AFTER, GRID_STEP))
    times = np.unique(np.round(np.concatenate(times) / 1e-15) * 1e-15)
    words = [f"{t:.6e} {k % 2}" for k, t in enumerate(times)]
    lines = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return "Vgrid grid 0 PWL(" + "\n+ ".join(lines) + ")\nRgrid grid 0 1meg\n"


def pump_deck(corner, vctrl, code, skews, probe, max_step=PUMP_MAX_STEPS[0]):
    """Bias, PFD, pump and filter, VCTRL started at vctrl on the filter, FB skews[k] after REF in cycle k.

    The filter holds VCTRL, since a 60 ps pulse moves it by well under a millivolt. The ammeter Vam
    sits between the pump output and VCTRL, positive for UP."""
    vdd = spicerun.corner_value(corner, "vdd")
    stop = PUMP_FIRST + len(skews) * TREF
    trims = "".join(f"Vtrim{bit} s_trim{bit} 0 {((code >> bit) & 1) * vdd:g}\nRtrim{bit} s_trim{bit} trim{bit} 1k\n"
                    for bit in range(5))
    controls = {"bias_en": vdd, "tsel0": 0, "tsel1": 0, "pump_en": vdd, "preset": 0, "cal_rst": vdd, "cal_clk": 0}
    statics = "".join(f"V{name} s_{name} 0 {level:g}\nR{name} s_{name} {name} 1k\n" for name, level in controls.items())
    return f"""PFD and pump charge at {corner}, vctrl {vctrl:.4f}, code {code}
{spicerun.header(corner)}
{spicerun.netlist(['bias', 'pfd', 'cp', 'lf'])}
.include {INVERTER}.sp
Vdd vdd 0 {vdd}
{trims}{statics}
* BLOCKS
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Nireg ireg ireg 0 0 nmos_lvt l=42n nfin=4
Cjireg ireg 0 {{4*cjfin}}
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb vc icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap cal_rst cal_clk cmp_out cp
Xload 0 vdd cmp_out cmp_load {INVERTER}
Vam vc vctrl 0
Xlf vctrl 0 lf

* CLOCKS
{_pump_clock('ref', [0.0] * len(skews), vdd)}{_pump_clock('fb', skews, vdd)}{_time_grid(skews)}
.ic v(vctrl)={vctrl:.6f} v(xlf.nz)={vctrl:.6f} v(cmp_out)=0 v(xcp.qb)={vdd}
.options method=trap chgtol=1e-16
.control
tran {GRID_STEP:.3e} {stop:.6e} 0 {max_step:.3e}
set wr_singlescale
wrdata {probe} v(ref) v(fb) i(vam) v(up) v(dn) v(vctrl)
quit
.endc
.end
"""


def _pump_run(corner, vctrl, code, skews, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    for max_step in PUMP_MAX_STEPS:
        try:
            spicerun.run(pump_deck(corner, vctrl, code, skews, f"{name}.txt", max_step), folder, name)
            break
        except spicerun.SimulationError as problem:
            if "timestep too small" not in str(problem).lower() or max_step == PUMP_MAX_STEPS[-1]:
                raise
            print(f"{name}: step collapsed with a {max_step * 1e12:g} ps cap, rerun with a smaller one", file=sys.stderr)
    return phase.read_wrdata(folder / f"{name}.txt")


def cycle_charges(time_s, ref, fb, current, vdd, cycles):
    """Skew at the pins and charge into VCTRL for each REF cycle after the clearing edge, the charge
    taken from a quarter cycle before the REF edge to three quarters after it."""
    t_ref = phase.rising_edges(time_s, ref, vdd / 2)
    t_fb = phase.rising_edges(time_s, fb, vdd / 2)
    if len(t_ref) != cycles + 1 or len(t_fb) != cycles + 1:
        raise spicerun.SimulationError(f"{len(t_ref)} REF and {len(t_fb)} FB edges, {cycles + 1} expected")
    t_ref, t_fb = t_ref[1:], t_fb[1:]
    charges = np.array([phase.pump_charge(time_s, current, edge - TREF / 4, edge + 3 * TREF / 4, TREF)
                        for edge in t_ref])
    return t_fb - t_ref, charges


def _pulses(time_s, signal, vdd):
    """Rising and falling VDD/2 crossings of a logic signal."""
    rises = phase.rising_edges(time_s, signal, vdd / 2)
    falls = phase.rising_edges(time_s, -signal, -vdd / 2, rearm=-0.6 * vdd)
    return rises, falls


def pfd_cycles(time_s, ref, up, dn, vdd):
    """REF pin to UP rising, and the UP and DN widths, in every cycle after the clearing edge.

    A cycle with other than one UP and one DN pulse near its REF edge fails: the reset loop then
    oscillates or a latch sticks, and the cycle's charge is no point of a charge curve."""
    t_ref = phase.rising_edges(time_s, ref, vdd / 2)[1:]
    up_rises, up_falls = _pulses(time_s, up, vdd)
    dn_rises, dn_falls = _pulses(time_s, dn, vdd)
    rows = []
    for cycle, edge in enumerate(t_ref):
        near = {}
        for name, rises, falls in (("up", up_rises, up_falls), ("dn", dn_rises, dn_falls)):
            inside = rises[(rises > edge - TREF / 8) & (rises < edge + TREF / 2)]
            if len(inside) != 1:
                raise spicerun.SimulationError(f"{len(inside)} {name.upper()} pulses in cycle {cycle}")
            later = falls[falls > inside[0]]
            if len(later) == 0 or later[0] - inside[0] > TREF / 4:
                raise spicerun.SimulationError(f"{name.upper()} stays asserted in cycle {cycle}")
            near[name] = (inside[0], later[0] - inside[0])
        rows.append((near["up"][0] - edge, near["up"][1], near["dn"][1]))
    return np.array(rows)


def _pfd_timing(rows, skews):
    """PFD delay and reset from the cycle with FB latest behind REF among the smallest positive skews:
    UP starts with REF there, and DN lasts exactly the reset."""
    later = [k for k, skew in enumerate(skews) if skew > 0]
    if not later:
        raise ValueError("the PFD timing needs a cycle with FB after REF")
    k = min(later, key=lambda index: skews[index])
    delay, _, reset = rows[k]
    if not (0 < delay < 200e-12 and 0 < reset < 200e-12):
        raise spicerun.SimulationError(f"PFD delay {delay:.3e} s or reset {reset:.3e} s is implausible")
    return float(delay), float(reset)


def pump_sweep(corner, vctrl, code, folder, skews=CURVE_SKEWS):
    """The charge curve, and the PFD delay and reset at the smallest positive skew, from one run.

    The skews are swept upwards, one cycle each, because a cycle carries a little of the previous
    one's charge on the pump's switch nodes, and in the loop the skew also changes little from one
    cycle to the next."""
    skews = sorted(skews)
    schedule = [skews[0]] * PUMP_WARMUP + skews
    time_s, (ref, fb, current, up, dn, _), _ = _pump_run(corner, vctrl, code, schedule, folder,
                                                          f"charge_{vctrl:.4f}_{code}")
    vdd = spicerun.corner_value(corner, "vdd")
    measured, charges = cycle_charges(time_s, ref, fb, current, vdd, len(schedule))
    rows = pfd_cycles(time_s, ref, up, dn, vdd)[PUMP_WARMUP:]
    delay, reset = _pfd_timing(rows, skews)
    try:
        curve = ChargeCurve(measured[PUMP_WARMUP:], charges[PUMP_WARMUP:])
    except ValueError as problem:
        raise spicerun.SimulationError(f"charge curve at {corner}: {problem}") from None
    return {"curve": curve, "pfd_delay": delay, "pfd_reset": reset}


def charge_curve(corner, vctrl, code, folder, skews=CURVE_SKEWS):
    """Charge a cycle against skew at the PFD pins, on the transistor PFD and pump at the corner."""
    return pump_sweep(corner, vctrl, code, folder, skews)["curve"]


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


def choose_band(corner, target, folder, vmid):
    """The controller's band search at the vmid tap: binary search, then the nearer neighbour."""
    measured = {}

    def at(band):
        if band not in measured:
            measured[band] = oscillator(corner, band, vmid, folder, target)
        return measured[band][0]

    best = controller_band(at, target)
    return best, measured[best]


def start_vctrl(corner, band, target, folder, first, vmid, tolerance=START_TOLERANCE, tries=8):
    """Newton steps on the settled transistor oscillator for N·fref within a tolerance.

    first is the band search's (frequency, pass gate) at the vmid tap. The slope comes from the first two
    points, KVCO_STEP apart, because near the target the points lie closer than the settling
    residual allows a slope to be taken. After the last try the nearest point is returned if it
    lies within SEARCH_GIVE_UP, since the loop bench trims the start again on the whole deck.
    Returns VCTRL, the frequency there, the slope in Hz/V and the pass gate."""
    gate = first[1]
    v_old = vmid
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


# RING TABLE
# The model bench measures the bands that the band search visits at vmid in short runs, and the gain
# in the N = 16 band from two more. Each N's lock point then comes from the fit
# f(v) = f(vmid)*exp(g*dv + c*dv^2/2), the form the real-number ring model takes. The loop bench
# keeps the settled search above, since its start frequency must be within START_TOLERANCE.

RING_FIT_STEP = 0.04  # V either side of vmid

# Started from a neighbour's pass gate the ring is within 0.2% of its 1.5 ns figure after 0.8 ns
# (vco bench, ss band 14 at vmid), and one period is exact once settled.
SHORT_SETTLE = 0.8e-9
SHORT_PERIODS = 1


def _short_run(corner, band, vctrl, guess_hz, folder, gate, caps=None):
    if gate is None:
        return vco.measure(corner, band, vctrl, guess_hz / 1e9, folder, folder / "inverter.sp", caps=caps)
    return vco.measure(corner, band, vctrl, guess_hz / 1e9, folder, folder / "inverter.sp", gate=gate,
                       settle=SHORT_SETTLE, periods=SHORT_PERIODS, caps=caps)


class BandTable:
    """Frequency, mean VREG and pass gate of each band at vmid, from short runs made when first asked for."""

    def __init__(self, corner, folder, vmid):
        self.corner, self.folder, self.vmid, self.points = corner, Path(folder), vmid, {}
        self.off_mid = {}
        # a step cap halved by one collapse holds for the rest of the table
        self.caps = {}

    def __getitem__(self, band):
        if not 0 <= band < 16:
            raise IndexError(band)
        if band not in self.points:
            near = min(self.points, key=lambda known: abs(known - band), default=None)
            # a guess must stay below the frequency, since one above it leaves too few periods
            guess = self.points[near]["frequency"] * 0.88 ** max(near - band, 0) if near is not None else 0.6 * N_LOOP * FREF
            gate = self.points[near]["gate"] if near is not None else None
            ghz, vreg, gate = _short_run(self.corner, band, self.vmid, guess, self.folder, gate, self.caps)
            self.points[band] = {"frequency": ghz * 1e9, "vreg": vreg, "gate": gate}
        return self.points[band]

    def frequency(self, band, vctrl=None):
        """Hz at vctrl (default the vmid tap), a run away from vmid starting from the band's own vmid point."""
        if vctrl is None or vctrl == self.vmid:
            return self[band]["frequency"]
        if (band, vctrl) not in self.off_mid:
            middle = self[band]
            # a guess must stay below the frequency
            guess = middle["frequency"] * (0.8 if vctrl < self.vmid else 1.0)
            ghz = _short_run(self.corner, band, vctrl, guess, self.folder, middle["gate"], self.caps)[0]
            self.off_mid[(band, vctrl)] = ghz * 1e9
        return self.off_mid[(band, vctrl)]

    def complete(self):
        for band in range(16):
            self[band]

    def __len__(self):
        return 16


def ring_fit(corner, band, table, folder, step=RING_FIT_STEP):
    """d(ln f)/dV and d2(ln f)/dV2 at vmid in one band, from its vmid point and two short runs."""
    vmid = table.vmid
    return fit_gain(table.frequency(band, vmid - step), table.frequency(band), table.frequency(band, vmid + step), step)


def fit_gain(low, middle, high, step):
    if not 0 < low < middle < high:
        raise spicerun.SimulationError(f"the band does not rise with VCTRL: {low:.4g}, {middle:.4g}, {high:.4g} Hz")
    gain = math.log(high / low) / (2 * step)
    curve = math.log(high * low / middle ** 2) / step ** 2
    return gain, curve


def controller_band(frequency, target, bands=16):
    """The controller's band search, frequency(band) giving the vmid frequency: binary search for the
    first band at or above the target, then the nearer of it and the band below.

    The band above the result runs faster still, so it can't be nearer, and it is not measured. The
    controller likewise counts only the lower neighbour of its own result."""
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if 0 <= band < bands]
    return min(candidates, key=lambda band: abs(frequency(band) - target))


def fitted_lock(f_vmid, gain, curve, target, vmid):
    """VCTRL and Kvco (Hz/V) where the fitted band reaches the target."""
    needed = math.log(target / f_vmid)
    if abs(curve) < 1e-9:
        offset = needed / gain
    else:
        discriminant = gain ** 2 + 2 * curve * needed
        if discriminant < 0:
            raise spicerun.SimulationError(f"the fitted band never reaches {target:.4g} Hz")
        offset = (-gain + math.sqrt(discriminant)) / curve
    slope = gain + curve * offset
    if slope <= 0:
        raise spicerun.SimulationError(f"the fitted band falls with VCTRL at {vmid + offset:.3f} V")
    return vmid + offset, target * slope


def fitted_lock_points(table, gain, curve):
    points = {}
    for n in N_ALL:
        band = controller_band(table.frequency, n * FREF)
        vctrl, kvco = fitted_lock(table.frequency(band), gain, curve, n * FREF, table.vmid)
        points[n] = {"band": band, "vctrl": vctrl, "frequency": n * FREF, "kvco": kvco}
    return points


RING_STOP_RUN = 8e-9
RING_STOP_BAND = 0
RING_STOP_BRACKET = (0.2, 0.35)  # V of VCTRL, stopped and running (vco bench, band 0 at vlow)
# The ring runs slowly near its stop, and a 5 ps cap read the same edges and the end VREG within 2 uV
# of 2.5 ps at tt, ss and ff for 40% less CPU. A 10 ps cap collapsed at 0.2 ns.
RING_STOP_CAPS = (5e-12, 2.5e-12, 1.25e-12)


def ring_runs(corner, band, vctrl, folder):
    """Whether the ring gives two rising edges in a RING_STOP_RUN from its snapshot, and its VREG at the end."""
    name = f"stop_{round(vctrl * 1000)}"
    for cap in RING_STOP_CAPS:
        try:
            spicerun.run(vco.deck(corner, band, vctrl, cap, RING_STOP_RUN, folder / "inverter.sp"), folder, name)
            break
        except spicerun.SimulationError as problem:
            if "timestep too small" not in str(problem).lower() or cap == RING_STOP_CAPS[-1]:
                raise
    rows = np.array(spicerun.read_vectors(folder / "wave.txt"))
    (folder / "wave.txt").rename(folder / f"{name}.txt")
    ring, vreg = rows[:, 1], rows[:, 2]
    crossings = np.count_nonzero((ring[:-1] < 0) & (ring[1:] >= 0))
    return crossings >= 2, float(vreg[-1])


def ring_stop(corner, folder, steps=2):
    """VREG below which band 0 gives fewer than two edges in RING_STOP_RUN, about 250 MHz, bisected on
    VCTRL. A slower ring counts as stopped, since a run cannot tell it from one."""
    low, high = RING_STOP_BRACKET
    offsets = []
    for _ in range(steps):
        middle = (low + high) / 2
        running, vreg = ring_runs(corner, RING_STOP_BAND, middle, folder)
        offsets.append(vreg - middle)
        if running:
            high = middle
        else:
            low = middle
    if high == RING_STOP_BRACKET[1] and not ring_runs(corner, RING_STOP_BAND, high, folder)[0]:
        raise spicerun.SimulationError(f"band {RING_STOP_BAND} gives no edges at {high} V")
    return (low + high) / 2 + float(np.mean(offsets))


# REGULATOR POLE

REG_SETTLE = 3e-9
# A run cut 4 ns after the step read the pole within 0.05% and the offset within 3 uV of one cut at
# 5 ns, at tt, ss and ff (276 MHz at ss is the slowest pole).
REG_OBSERVE = 4e-9
REG_STEP = 0.01
REG_EDGE = 20e-12


def reg_pole(corner, band, vctrl, gate, folder):
    """Closed-loop pole of the regulator with the running ring of this band as its load.

    VCTRL steps by REG_STEP through the filter resistor; VREG is averaged over one ring period to
    remove the ripple, and the pole is read from its 63% time."""
    r, _, _ = filter_values(corner)

    # The pass gate's start value can stall the first time point (ss, band 14), and a collapse on a
    # ring edge needs a finer step, so both are tried before giving up.
    attempts = [(vco.MAX_STEP_S, gate), (vco.MAX_STEP_S / 2, gate), (vco.MAX_STEP_S, None)]
    for number, (cap, start) in enumerate(attempts):
        try:
            return _reg_step(corner, band, vctrl, start, r, cap, folder)
        except spicerun.SimulationError as problem:
            if "timestep too small" not in str(problem).lower() or number == len(attempts) - 1:
                raise


def _reg_step(corner, band, vctrl, gate, r, cap, folder):
    deck = vco.deck(corner, band, vctrl, cap, REG_SETTLE + REG_OBSERVE, folder / "inverter.sp", gate)
    stepped = (f"Vctrl vctrl_src 0 PWL(0 {vctrl} {REG_SETTLE:.4e} {vctrl} {REG_SETTLE + REG_EDGE:.4e} {vctrl + REG_STEP})\n"
               f"Rctrl vctrl_src vctrl {r:.6g}")
    deck, count = re.subn(r"(?m)^Vctrl vctrl_src 0 \S+\nRctrl vctrl_src vctrl \S+$", stepped, deck)
    if count != 1:
        raise spicerun.SimulationError("the vco deck has no VCTRL source to step")
    deck = deck.replace("wrdata wave.txt", "wrdata regstep.txt")
    spicerun.run(deck, folder, "regstep")
    rows = np.array(spicerun.read_vectors(folder / "regstep.txt"))
    keep = np.append(np.diff(rows[:, 0]) > 0, True)
    time_s, ring, vreg = rows[keep, 0], rows[keep, 1], rows[keep, 2]
    period = 1 / vco.frequency(time_s[time_s > REG_SETTLE / 2], ring[time_s > REG_SETTLE / 2], 3)
    stop = time_s[-1]
    before = regulator.window_mean(time_s, vreg, REG_SETTLE - 1.5e-9, REG_SETTLE)
    after = regulator.window_mean(time_s, vreg, stop - 1.5e-9, stop)
    if not 0.5 < (after - before) / REG_STEP < 1.5:
        raise spicerun.SimulationError(f"VREG moved {(after - before) * 1e3:.2f} mV for a {REG_STEP * 1e3:g} mV step")
    grid, smooth = regulator.moving_mean(time_s, vreg, period, start=REG_SETTLE - 1e-9, stop=stop - period)
    return regulator.step_pole_hz(grid, smooth, REG_SETTLE + REG_EDGE / 2, before, after), after - vctrl - REG_STEP


# PUMP AND BIAS AT DC

def _operating_point(corner, deck_body, folder, name, names):
    deck = (f"{name} {corner}\n{deck_body}.control\nop\n"
            + "".join(f"let {out} = {probe}\n" for out, probe in names.items())
            + f"print {' '.join(names)}\n.endc\n.end\n")
    result = spicerun.run(deck, folder, name)
    missing = [out for out in names if out not in result]
    if missing:
        raise spicerun.SimulationError(f"{name}: {', '.join(missing)} not printed")
    return result


def pump_dc(corner, vctrl, code, folder):
    """UP and DN currents into a held VCTRL, each with its switch held on, at an operating point."""
    up = _operating_point(corner, pumpdeck.fixture(corner, code, up=(1, [])) + pumpdeck.held(vctrl),
                          folder, f"iup_{code}", {"iup": "i(vam)"})["iup"]
    down = _operating_point(corner, pumpdeck.fixture(corner, code, dn=(1, [])) + pumpdeck.held(vctrl),
                            folder, f"idn_{code}", {"idn": "-i(vam)"})["idn"]
    if not (up > 0 and down > 0):
        raise spicerun.SimulationError(f"pump currents {up:.3e} A up and {down:.3e} A down")
    return up, down


def preset_resistance(corner, vtap, folder, offset=0.01):
    """Source resistance of the preset driver, from the current it gives into VCTRL held either side of vtap."""
    currents = []
    for sign in (-1, 1):
        body = pumpdeck.fixture(corner, 16, pump_en=0, preset=(1, []), vtap=vtap) + pumpdeck.held(vtap + sign * offset)
        currents.append(_operating_point(corner, body, folder, f"preset_{sign:+d}", {"ipre": "i(vam)"})["ipre"])
    change = currents[0] - currents[1]
    if not change > 0:
        raise spicerun.SimulationError(f"the preset driver gives {currents} A either side of vtap")
    return 2 * offset / change


def preset_taps(corner, folder):
    """vtap for tsel (0, 0), (1, 0) and (0, 1): vmid, vlow and vhigh."""
    vdd = spicerun.corner_value(corner, "vdd")
    lines = [spicerun.header(corner), spicerun.netlist(["bias"]), f"Vdd vdd 0 {vdd}\n"]
    for name, (first, second) in {"mid": (0, 0), "low": (1, 0), "high": (0, 1)}.items():
        select = " ".join("vdd" if bit else "0" for bit in (first, second))
        lines.append(f"Xbias_{name} vdd 0 vdd {select} icp_{name} ireg_{name} vtap_{name} bias\n"
                     f"Nicp_{name} icp_{name} icp_{name} vdd vdd pmos_lvt l=42n nfin=4\n"
                     f"Cicp_{name} icp_{name} 0 {{4*cjfin}}\n"
                     f"Nireg_{name} ireg_{name} ireg_{name} 0 0 nmos_lvt l=42n nfin=4\n"
                     f"Cireg_{name} ireg_{name} 0 {{4*cjfin}}\n")
    result = _operating_point(corner, "".join(lines), folder, "taps",
                              {f"vtap_{name}": f"v(vtap_{name})" for name in ("low", "mid", "high")})
    taps = [result[f"vtap_{name}"] for name in ("low", "mid", "high")]
    if not 0 < taps[0] < taps[1] < taps[2] < vdd:
        raise spicerun.SimulationError(f"preset taps out of order: {taps}")
    return dict(zip(("low", "mid", "high"), taps))


def vmid_tap(corner, folder):
    """The vmid tap of the bias block at the corner, where the controller presets VCTRL for its band search."""
    return preset_taps(corner, Path(folder))["mid"]


def check_band(corner, band, folder, n=N_LOOP, params=None):
    """Fails unless the real-number cold start at the corner picks this band at N. The parameter file is
    tb/params/CORNER.txt unless given, so a band plan that moved since the file was made fails here."""
    params = Path(params) if params else ROOT / "tb" / "params" / f"{corner}.txt"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        picked = rtl.cold_start_result(folder, params, n)["band"]
    except rtl.BenchError as problem:
        raise spicerun.SimulationError(f"band check at {corner}: {problem}") from None
    return require_band(corner, band, picked, n)


def require_band(corner, band, picked, n=N_LOOP):
    """picked, the band of a cold start at N, unless it differs from the band that the bench runs."""
    if picked != band:
        raise spicerun.SimulationError(f"the bench runs band {band} at {corner} for N = {n}, "
                                       f"where the controller's cold start picks band {picked}")
    return picked


# The divider check runs 13. From its slowest start state the count joins its cycle after six clocks,
# and the delay reads the same from the first FB edge after that, so three give two whole counts.
DIVIDER_FB_CYCLES = 3


def divider_delay(corner, folder):
    """Divider clock to FB at N = 16 and its own frequency, on the divider check's deck run for fewer cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inv.sp").write_text(kitcell.cell_text(INVERTER))
    frequency = N_LOOP * FREF
    stop = (DIVIDER_FB_CYCLES * N_LOOP + 2) / frequency
    deck, count = re.subn(r"(?m)^(\.tran \S+) \S+ (0 \S+ uic)$", rf"\g<1> {stop:.4e} \g<2>",
                          divdeck.deck(corner, N_LOOP, frequency))
    if count != 1:
        raise spicerun.SimulationError("the divider check deck has no .tran line to shorten")
    spicerun.run(deck, folder, f"div_n{N_LOOP}")
    table = divdeck.load(folder / f"div_n{N_LOOP}.dat")
    vdd = spicerun.corner_value(corner, "vdd")
    ck_edges = phase.rising_crossings(table[:, 0], table[:, 1], vdd / 2)
    fb_edges = phase.rising_crossings(table[:, 0], table[:, 2], vdd / 2)
    if len(fb_edges) < DIVIDER_FB_CYCLES - 1:
        raise spicerun.SimulationError(f"the divider gave {len(fb_edges)} FB edges")
    counts = np.diff(np.searchsorted(ck_edges, fb_edges[-3:]))
    if not np.all(counts == N_LOOP):
        raise spicerun.SimulationError(f"the divider counted {counts} clock edges between FB edges, not {N_LOOP}")
    return divdeck.launch_delay(ck_edges, fb_edges, fb_edges[-2])[0]


# MODEL BENCH

def lock_point(corner, n, folder, tolerance=START_TOLERANCE):
    """Band, VCTRL and Kvco where the loop locks at N, found on the transistor oscillator."""
    target = n * FREF
    vmid = vmid_tap(corner, Path(folder) / "bias")
    band, first = choose_band(corner, target, folder, vmid)
    vctrl, frequency, _, gate = start_vctrl(corner, band, target, folder, first, vmid, tolerance)
    kvco = kvco_at(corner, band, vctrl, folder, target, gate)
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "kvco": kvco}


def loop_parameters(corner, icp, kvco, n, f_reg_pole=150e6, t_delay=TREF / 2):
    """Loop parameters with the filter of ip/lf.sp. The defaults are those of the continuous model:
    the plan's regulator pole and the half-cycle sampling delay."""
    r, c1, c2 = filter_values(corner)
    return model.LoopParameters(icp=icp, r=r, c1=c1, c2=c2, kvco_hz_per_v=kvco, n=n, fref=FREF,
                                f_reg_pole=f_reg_pole, t_delay=t_delay)


cpu_seconds = spicerun.cpu_seconds
