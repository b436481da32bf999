"""Random jitter budget: ring impulse sensitivity and device noise, VCTRL line, pump, divider and REF path."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

from model import sampled  # noqa: E402
import blocks  # noqa: E402
import kitcell  # noqa: E402
import phase  # noqa: E402
import pumpdeck  # noqa: E402
import regulator  # noqa: E402
import spicerun  # noqa: E402
import trimsearch  # noqa: E402

ISF_DECK = BENCHES / "budget_isf.sp"
NOISE_DECK = BENCHES / "budget_noise.sp"
PUMP_DECK = BENCHES / "budget_pump.sp"
INVERTER = "INVx1_ASAP7_75t_L"
BOLTZMANN = 1.380649e-23

FREF = 250e6
N_LOOP = 16
CARRIER = N_LOOP * FREF
BAND_HZ = (1e6, 125e6)
GRID_POINTS = 200

# KICKS
# 2 fC moves an edge by at most about 0.6 ps, well inside the linear range, and three doubled kicks
# at the end check that. Each kick is followed by three periods, of which the fit skips the first
# half while the amplitude recovers. The kicks step through 1.3 cycles of the lock frequency, so a
# ring up to 0.3% off it still has every phase covered; the measured phases must leave no gap wider
# than MAX_PHASE_GAP.
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICK_COUNT = 20
KICK_SPAN = 1.3
MAX_PHASE_GAP = 0.1
KICK_GAP_PERIODS = 3
KICK_SETTLE = 3e-9
KICK_GUARD_PERIODS = 0.5
KICK_SIDE = 2
LINEARITY_KICKS = 3
SETTLED_PERIODS = 4  # averaged at the end of the settling run
STEPS_PER_PERIOD = 200

# DEVICE NOISE
# The bias points are read from one period of the same run before the first kick.
BIAS_POINTS = 16
NOISE_FREQUENCIES = (1e5, 10e9)  # .noise span; the white level is read at the top
WHITE_HZ = 5e9
RING_NODE = "p0"
RING_NODES = 8

# REFERENCE
# The reference source sits outside the IP. Its floor is the plan's assumption of -150 dBc/Hz at 250 MHz.
REFERENCE_FLOOR_DBC = -150.0

ESTIMATE_NOTE = ("random jitter is an estimate from device noise (.noise at the bias points) "
                 "and simulated sensitivities (charge kicks, block transfers), not from a noisy run")


class MeasurementError(ValueError):
    pass


# IMPULSE SENSITIVITY

def kick_schedule(period, start, count=KICK_COUNT, gap=KICK_GAP_PERIODS, charge=KICK_CHARGE,
                  doubled=LINEARITY_KICKS, span=KICK_SPAN):
    """Kick times and charges: count kicks a period more than gap apart that step through the cycle,
    then doubled kicks at phases between them for the linearity check."""
    offsets = [k * span / count for k in range(count)] + [span + (k + 0.5) / doubled for k in range(doubled)]
    times = [start + (k * gap + offset) * period for k, offset in enumerate(offsets)]
    charges = [charge] * count + [2 * charge] * doubled
    return np.array(times), np.array(charges)


def kick_source(times, charges, width=KICK_WIDTH):
    """A current source into p0 with one triangle of the given charge at each time."""
    points = ["0 0"]
    for moment, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [f"{moment:.6e} 0", f"{moment + width / 2:.6e} {peak:.6e}", f"{moment + width:.6e} 0"]
    lines = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return "Ikick 0 p0 PWL(" + "\n+ ".join(lines) + ")\n"


def kick_shifts(crossings, kicks, guard, side=KICK_SIDE):
    """Edge delay caused by each kick, in s, positive when the edges come later.

    The clean edges on either side of a kick are fitted with one common period and two offsets,
    and the shift is the difference of the offsets. Edges within guard after a kick are left out
    while the ring's amplitude recovers, and at most side edges are taken on each side. Fitting each
    kick on its own keeps the slow settling of the regulator out of the shift. Returns the shifts
    and the rms residual of the fits."""
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise MeasurementError("crossings and kicks must be 1-D and not empty")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("crossings and kicks must increase")
    edges = np.arange(crossings.size, dtype=float)
    skipped = np.zeros(crossings.size, dtype=bool)
    for kick in kicks:
        skipped |= (crossings > kick) & (crossings < kick + guard)
    segments = np.searchsorted(kicks, crossings)
    shifts, residuals = [], []
    for k in range(kicks.size):
        before = np.flatnonzero(~skipped & (segments == k))[-side:]
        after = np.flatnonzero(~skipped & (segments == k + 1))[:side]
        if before.size < 2 or after.size < 2:
            raise MeasurementError(f"fewer than two clean edges on a side of kick {k}")
        chosen = np.concatenate([before, after])
        flags = np.concatenate([np.ones(before.size), np.zeros(after.size)])
        design = np.column_stack([edges[chosen], flags, 1 - flags])
        solution, *_ = np.linalg.lstsq(design, crossings[chosen], rcond=None)
        residuals.append(crossings[chosen] - design @ solution)
        shifts.append(solution[2] - solution[1])
    return np.array(shifts), float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def kick_phases(crossings, kicks):
    """Where each kick falls in the ring's cycle, as a fraction from the rising crossing of p0 - p4."""
    crossings = np.asarray(crossings, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        after = np.searchsorted(crossings, kick)
        if after == 0 or after >= crossings.size:
            raise MeasurementError(f"kick at {kick:.4e} s has no edge on both sides")
        before, later = crossings[after - 1], crossings[after]
        phases.append((kick - before) / (later - before))
    return np.array(phases)


def linearity(phases, shifts, charges, grid, h):
    """Worst difference between a kick's shift and the single-kick sensitivity's prediction, as a
    share of the largest predicted shift of that charge; for the doubled kicks."""
    phases, shifts, charges = (np.asarray(value, dtype=float) for value in (phases, shifts, charges))
    doubled = np.flatnonzero(charges > charges.min())
    if doubled.size == 0:
        raise MeasurementError("no doubled kick to check the linearity with")
    predicted = charges[doubled] * np.interp(phases[doubled], grid, h, period=1.0)
    peak = charges[doubled].max() * np.max(np.abs(h))
    return float(np.max(np.abs(shifts[doubled] - predicted)) / peak)


def sensitivity(phases, shifts, charges, points=BIAS_POINTS):
    """Timing sensitivity h in s/C on an even grid of phases, from the single kicks."""
    phases, shifts, charges = (np.asarray(value, dtype=float) for value in (phases, shifts, charges))
    single = charges == charges.min()
    order = np.argsort(phases[single])
    x = phases[single][order]
    y = (shifts[single] / charges[single])[order]
    if x.size < 4 or np.any(np.diff(x) <= 0):
        raise MeasurementError("the kicks do not cover the cycle at distinct phases")
    widest = max(np.max(np.diff(x)), x[0] + 1 - x[-1])
    if widest > MAX_PHASE_GAP:
        raise MeasurementError(f"the kicks leave {widest:.3f} of the cycle unsampled")
    grid = (np.arange(points) + 0.5) / points
    return grid, np.interp(grid, x, y, period=1.0)


# DEVICE NOISE

def node_devices(netlist_text, subcircuit="ring", node=RING_NODE):
    """Transistor cards of one subcircuit whose drain or source is the node, as (name, nets, rest)."""
    inside, found = False, []
    for line in netlist_text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Nn" and len(words) >= 6 and node in (words[1], words[3]):
            found.append((words[0], words[1:5], " ".join(words[5:])))
    if not found:
        raise MeasurementError(f"no transistor of {subcircuit} has {node} as drain or source")
    return found


def bias_points(time, nets, start, period, points=BIAS_POINTS):
    """Net voltages at the centres of points equal slices of one period from start."""
    moments = start + (np.arange(points) + 0.5) / points * period
    if moments[-1] > time[-1] or start < time[0]:
        raise MeasurementError("the bias period lies outside the run")
    return {net: np.interp(moments, time, values) for net, values in nets.items()}


def fixture_text(devices, voltages, frequencies=NOISE_FREQUENCIES, per_decade=5):
    """The copies of each device at each bias point, and one .noise analysis per copy."""
    cards, analyses = [], ["set wr_singlescale"]
    points = len(next(iter(voltages.values())))
    analysis = 0
    for name, nets, rest in devices:
        fins = re.search(r"\bnfin=(\d+)", rest)
        if not fins:
            raise MeasurementError(f"{name} has no nfin")
        for point in range(points):
            tag = f"{name}_{point}"
            terminals = []
            for role, net in zip(("d", "g", "s", "b"), nets):
                if net not in voltages and net not in ("vss", "0"):
                    raise MeasurementError(f"no bias for net {net} of {name}")
                level = 0.0 if net in ("vss", "0") else voltages[net][point]
                cards.append(f"V{role}_{tag} {role}_{tag} 0 {level:.6f}")
                terminals.append(f"{role}_{tag}")
            cards.append(f"N{tag} {' '.join(terminals)} {rest}")
            cards.append(f"Cjd_{tag} d_{tag} 0 {{{fins.group(1)}*cjfin}}")
            cards.append(f"Cjs_{tag} s_{tag} 0 {{{fins.group(1)}*cjfin}}")
            cards.append(f"H_{tag} o_{tag} 0 Vd_{tag} 1")
            analysis += 1
            analyses.append(f"noise v(o_{tag}) vin dec {per_decade} {frequencies[0]:g} {frequencies[1]:g}")
            analyses.append(f"wrdata noise_{tag}.txt noise{2 * analysis - 1}.onoise_spectrum")
    return "\n".join(cards) + "\n", "\n".join(analyses) + "\n"


def read_spectrum(path):
    """Frequency and density columns of a wrdata noise file."""
    table = np.array(spicerun.read_vectors(path))
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 3:
        raise MeasurementError(f"{Path(path).name} does not hold frequency and density columns")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError(f"{Path(path).name} holds a garbled spectrum")
    return frequency, density


def on_grid(frequency, density, grid):
    """A density spectrum (per rtHz) as power on another grid, interpolated in log-log."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise MeasurementError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    power = np.maximum(density, 1e-300) ** 2
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))


def split_flicker(frequency, density, grid, white_hz=WHITE_HZ):
    """White level (A^2/Hz) at white_hz, and the excess over it (flicker) on the grid."""
    white = float(on_grid(frequency, density, np.array([white_hz]))[0])
    return white, np.maximum(on_grid(frequency, density, grid) - white, 0.0)


# SPECTRA
# Every spectrum is the single-sided density of the output's timing error, in s^2/Hz.

def ring_spectrum(grid, h, white, flicker, nodes=RING_NODES):
    """Open-loop timing noise of the ring from its devices' noise and the node's sensitivity.

    h is the timing sensitivity (s/C) at the bias points, white[device][point] the white noise
    current (A^2/Hz) and flicker[device][point] its excess on the grid. White noise adds through
    the mean of h^2 S over the cycle, and flicker, which is slow, through the mean of h sqrt(S)
    squared, as in the cyclostationary impulse-sensitivity model. The nodes are alike and
    independent, so one node's sum counts for all."""
    h = np.asarray(h, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.ndim != 2 or white.shape[1] != h.size or flicker.shape != white.shape + (len(grid),):
        raise MeasurementError("noise tables do not match the bias points and grid")
    omega = 2 * math.pi * np.asarray(grid, dtype=float)
    white_part = np.sum(np.mean(h ** 2 * white, axis=1))
    flicker_part = np.sum(np.mean(h[None, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return nodes * (white_part + flicker_part) / omega ** 2


def line_spectrum(grid, voltage_power, kvco, carrier, pole_hz):
    """Open-loop timing noise from a noise voltage at the regulator input: Kvco/f0 through the
    regulator pole, integrated to time."""
    grid = np.asarray(grid, dtype=float)
    regulator_power = 1 / (1 + (grid / pole_hz) ** 2)
    return (kvco / carrier) ** 2 * regulator_power * np.asarray(voltage_power) / (2 * math.pi * grid) ** 2


def resistor_to_vctrl(grid, r, c1, c2):
    """|VCTRL / v_R|^2 for a noise voltage in series with R, the pump open."""
    s = 2j * math.pi * np.asarray(grid, dtype=float)
    return np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2


def pump_input(pump_power, gain, duty, flicker_power, tref=1 / FREF):
    """Timing noise at the PFD input equal to the pump's current noise at its duty in lock.

    White noise flows only while a source is steered to VCTRL, so its average power scales with
    the duty, and slow flicker scales with the duty squared, since it moves each pulse's charge."""
    if not 0 < duty < 1 or gain <= 0:
        raise MeasurementError(f"pump duty {duty} or gain {gain} out of range")
    return (duty * np.asarray(pump_power) + duty ** 2 * np.asarray(flicker_power)) * (tref / gain) ** 2


def edge_spectrum(grid, sigma, fref=FREF):
    """White timing noise of an edge taken once a reference cycle, sigma rms a sample."""
    return np.full(len(grid), 2 * sigma ** 2 / fref)


def reference_spectrum(grid, floor_dbc=REFERENCE_FLOOR_DBC, fref=FREF):
    """A reference with a flat phase-noise floor, as timing noise."""
    phase_power = 2 * 10 ** (floor_dbc / 10)
    return np.full(len(grid), phase_power / (2 * math.pi * fref) ** 2)


def path_jitter(delay, temperature_c, vdd, stage_delay, stage_cap):
    """Rms edge jitter of a logic path from the thermal noise on its nodes: each stage adds
    kT/C of noise voltage over a slope of about VDD per stage delay."""
    if min(delay, stage_delay, stage_cap, vdd) <= 0:
        raise MeasurementError("path delay, stage delay, capacitance and supply must be positive")
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(delay / stage_delay * kt / stage_cap) * stage_delay / vdd


def rms_jitter(grid, power, band=BAND_HZ):
    """Rms of a timing noise density over the band, in s."""
    grid, power = np.asarray(grid, dtype=float), np.asarray(power, dtype=float)
    if grid.ndim != 1 or grid.shape != power.shape or grid.size < 2:
        raise MeasurementError("grid and density must be equal 1-D arrays")
    if np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise MeasurementError("the density is garbled")
    if grid[0] > band[0] * (1 + 1e-9) or grid[-1] < band[1] * (1 - 1e-9):
        raise MeasurementError(f"the grid does not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (grid >= band[0]) & (grid <= band[1])
    # trapezoids in log frequency, since the grid is logarithmic
    x, y = np.log(grid[inside]), power[inside] * grid[inside]
    return math.sqrt(float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)))


def phase_noise_dbc(power, carrier=CARRIER):
    """Single-sideband phase noise at the carrier from a timing noise density."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.asarray(power) / 2)


def fom_db(rj_s, power_mw):
    """Jitter-power figure of merit, 10 log10(rj^2 P / 1 mW), with rj in s."""
    if not (rj_s > 0 and power_mw > 0 and math.isfinite(rj_s) and math.isfinite(power_mw)):
        raise MeasurementError(f"figure of merit needs positive jitter and power, got {rj_s} s and {power_mw} mW")
    return 10 * math.log10(rj_s ** 2 * power_mw)


# RUNS

def isf_run(corner, folder, band, vctrl, gate=None, carrier=CARRIER):
    """The kicked ring at its lock point: crossings, kicks, bias nets over one period and the
    ring's supply current and VREG."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.inc").write_text(spicerun.header(corner))
    (folder / "netlist.inc").write_text(spicerun.netlist(["bias", "reg", "ring", "buf"]))
    (folder / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
    bits = "\n".join(f".param bit{bit}={(band >> bit) & 1}" for bit in range(4))
    snapshot = " ".join(f"v(p{k})={vctrl * (0.5 + 0.5 * math.sin(math.pi * (0.125 - k / 4))):.4f}" for k in range(8))
    gate_ic = "" if gate is None else f" v(xreg.gate)={gate:.4f}"
    (folder / "params.inc").write_text(
        f".param vctrl={vctrl:.6f} rfilter={spicerun.filter_values(corner)[0]:.6g}\n{bits}\n"
        f".ic {snapshot} v(vreg_ring)={vctrl:.6f}{gate_ic}\n")
    period = settled_period(folder, carrier)
    times, charges = kick_schedule(period, KICK_SETTLE)
    step = period / STEPS_PER_PERIOD
    stop = times[-1] + (KICK_GAP_PERIODS + 1) * period
    (folder / "kicks.inc").write_text(kick_source(times, charges))
    (folder / "tran.inc").write_text(f".tran {step:.4g} {stop:.4g} 0 {step:.4g}\n")
    spicerun.run(ISF_DECK.read_text(), folder, "isf")
    rows = np.array(spicerun.read_vectors(folder / "isf.txt"))
    if rows.ndim != 2 or rows.shape[1] < 8:
        raise MeasurementError("isf.txt lacks columns")
    rows = rows[np.append(np.diff(rows[:, 0]) > 0, True)]
    time = rows[:, 0]
    crossings = np.asarray(phase.rising_edges(time, rows[:, 1], 0.0))
    quiet = crossings[(crossings > KICK_SETTLE - 3 * period) & (crossings < times[0])]
    if quiet.size < 2:
        raise MeasurementError("no whole period before the first kick")
    start, measured = quiet[-2], quiet[-1] - quiet[-2]
    nets = {"p0": rows[:, 2], "p3": rows[:, 3], "p4": rows[:, 4], "vreg": rows[:, 5], "rst": rows[:, 7]}
    window = (time > start) & (time < start + measured)
    return {"crossings": crossings[crossings > KICK_SETTLE / 2], "kicks": times, "charges": charges,
            "bias": bias_points(time, nets, start, measured), "period": measured,
            "vreg": float(np.mean(rows[window, 5])), "current": float(np.mean(rows[window, 6]))}


def settled_period(folder, carrier, periods=SETTLED_PERIODS):
    """The ring's period at the end of the kick run's settling time, from the same deck without kicks.

    The fitted lock point can leave the ring more than 1% off the carrier, and kicks spaced by the
    carrier's period would then drift together in phase."""
    step = 1 / carrier / STEPS_PER_PERIOD
    (folder / "kicks.inc").write_text("Ikick 0 p0 0\n")
    (folder / "tran.inc").write_text(f".tran {step:.4g} {KICK_SETTLE:.4g} 0 {step:.4g}\n")
    deck = ISF_DECK.read_text()
    if "wrdata isf.txt" not in deck:
        raise MeasurementError(f"{ISF_DECK.name} writes no isf.txt")
    spicerun.run(deck.replace("wrdata isf.txt", "wrdata settle.txt"), folder, "settle")
    rows = np.array(spicerun.read_vectors(folder / "settle.txt"))
    if rows.ndim != 2 or rows.shape[1] < 2:
        raise MeasurementError("settle.txt lacks columns")
    rows = rows[np.append(np.diff(rows[:, 0]) > 0, True)]
    crossings = np.asarray(phase.rising_edges(rows[:, 0], rows[:, 1], 0.0))
    crossings = crossings[crossings > KICK_SETTLE / 2]
    if crossings.size < periods + 1:
        raise MeasurementError(f"the ring gave {crossings.size} edges in the second half of its settling run")
    return float(crossings[-1] - crossings[-1 - periods]) / periods


def ring_noise(corner, folder, voltages, grid):
    """Drain noise of every device on the node at each bias point: white levels and flicker excess."""
    folder.mkdir(parents=True, exist_ok=True)
    devices = node_devices(spicerun.netlist(["ring"]))
    cards, analyses = fixture_text(devices, voltages)
    (folder / "header.inc").write_text(spicerun.header(corner))
    (folder / "fixtures.inc").write_text(cards)
    (folder / "analyses.inc").write_text(analyses)
    spicerun.run(NOISE_DECK.read_text(), folder, "noise")
    points = len(next(iter(voltages.values())))
    white = np.zeros((len(devices), points))
    flicker = np.zeros((len(devices), points, len(grid)))
    for row, (name, _, _) in enumerate(devices):
        for point in range(points):
            frequency, density = read_spectrum(folder / f"noise_{name}_{point}.txt")
            white[row, point], flicker[row, point] = split_flicker(frequency, density, grid)
    return [name for name, _, _ in devices], white, flicker


def pump_noise(corner, folder, vctrl, code, grid):
    """White level and flicker excess of the UP and DN currents into VCTRL, each switch held on."""
    folder.mkdir(parents=True, exist_ok=True)
    white, flicker = 0.0, np.zeros(len(grid))
    for name, switches in (("up", {"up": (1, [])}), ("dn", {"dn": (1, [])})):
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "fixture.inc").write_text(pumpdeck.fixture(corner, code, **switches))
        deck = PUMP_DECK.read_text().format(vctrl=f"{vctrl:.6f}", per_decade=5, low=f"{NOISE_FREQUENCIES[0]:g}",
                                            high=f"{NOISE_FREQUENCIES[1]:g}")
        spicerun.run(deck, place, "pump_noise")
        frequency, density = read_spectrum(place / "pump_noise.txt")
        level, excess = split_flicker(frequency, density, grid)
        white += level
        flicker = flicker + excess
    return white, flicker


# BUDGET

# Logic paths: a kit gate's node (0.11 fF of drain, 0.08 fF of next input, 0.15 fF of wire on the
# extracted INVx1) and a stage delay of 10 ps. Smaller nodes give more jitter, so this errs high.
STAGE_CAP = 0.3e-15
STAGE_DELAY = 10e-12
LINEARITY_TOLERANCE = 0.15


def device_spectra(corner, folder, lock, grid):
    """Every source's timing noise before the loop acts on it, from the runs at the lock point.

    Returns the run figures and the open-loop densities on the grid. The pump enters as its current
    noise (white level and flicker excess, A^2/Hz) with its duty, since its timing noise depends on
    the gain."""
    folder = Path(folder)
    temperature = spicerun.corner_value(corner, "temp")
    vdd = spicerun.corner_value(corner, "vdd")
    kt = BOLTZMANN * (temperature + 273.15)
    found, sources = {}, {}

    # RING
    run = isf_run(corner, folder / "isf", lock["band"], lock["vctrl"], lock.get("gate"))
    shifts, residual = kick_shifts(run["crossings"], run["kicks"], KICK_GUARD_PERIODS * run["period"])
    phases = kick_phases(run["crossings"], run["kicks"])
    points, h = sensitivity(phases, shifts, run["charges"])
    fine_points, fine_h = sensitivity(phases, shifts, run["charges"], 400)
    deviation = linearity(phases, shifts, run["charges"], fine_points, fine_h)
    found |= {"isf_peak_ps_per_fc": float(np.max(np.abs(h))) * 1e12 * 1e-15,
              "isf_residual_fs": residual * 1e15, "kick_linearity_pct": deviation * 100,
              "ring_ma": run["current"] * 1e3, "isf_ring_ghz": 1e-9 / run["period"]}
    if deviation > LINEARITY_TOLERANCE:
        raise MeasurementError(f"doubled kicks miss the single-kick prediction by {deviation * 100:.0f}% of "
                               f"their peak, so the kicks are not small")
    _, white, flicker = ring_noise(corner, folder / "ring_noise", run["bias"], grid)
    sources["ring"] = ring_spectrum(grid, h, white, flicker)

    # VCTRL LINE
    r, c1, c2 = spicerun.filter_values(corner)
    kvco, pole = lock["kvco"], lock["reg_pole"]
    resistor = 4 * kt * r * resistor_to_vctrl(grid, r, c1, c2)
    load = run["vreg"] / run["current"]
    ota_average = regulator.ota_noise(corner, lock["vctrl"], load, folder / "ota")
    ota = on_grid(*read_spectrum(folder / "ota" / "noise.txt"), grid)
    sources["vctrl_r"] = line_spectrum(grid, resistor, kvco, CARRIER, pole)
    sources["vctrl_ota"] = line_spectrum(grid, ota, kvco, CARRIER, pole)
    found["ota_noise_nv"] = ota_average * 1e9

    # PUMP
    sources["pump_white"], sources["pump_flicker"] = pump_noise(corner, folder / "pump", lock["vctrl"],
                                                                lock["code"], grid)
    sources["pump_duty"] = lock["pfd_reset"] / (1 / FREF)
    found["pump_duty_pct"] = sources["pump_duty"] * 100

    # DIVIDER, REF PATH AND REFERENCE
    sigma_div = path_jitter(lock["div_delay"], temperature, vdd, STAGE_DELAY, STAGE_CAP)
    sigma_ref = path_jitter(lock["pfd_delay"], temperature, vdd, STAGE_DELAY, STAGE_CAP)
    sources["div"] = edge_spectrum(grid, sigma_div)
    sources["ref_path"] = edge_spectrum(grid, sigma_ref)
    sources["ref_source"] = reference_spectrum(grid)
    return found, sources


def loop_spectra(grid, sources, params, gain, nominal_gain=None):
    """Each source's timing noise at the output through the sampled loop at a small-signal gain.

    For a mismatch seed, nominal_gain is the gain that the pump's noise was measured at. A weaker
    seed keeps the nominal current noise, and a stronger one is taken with its noise current grown
    as fast as its gain, so the pump's share is never read low."""
    closed = sampled.closed_loop(grid, params, gain)
    low_pass = np.abs(closed) ** 2
    high_pass = np.abs(1 - closed) ** 2
    pump_gain = gain if nominal_gain is None else min(gain, nominal_gain)
    spectra = {name: sources[name] * high_pass for name in ("ring", "vctrl_r", "vctrl_ota")}
    spectra["pump"] = pump_input(sources["pump_white"], pump_gain, sources["pump_duty"],
                                 sources["pump_flicker"]) * low_pass
    for name in ("div", "ref_path", "ref_source"):
        spectra[name] = sources[name] * low_pass
    spectra["vctrl"] = spectra["vctrl_r"] + spectra["vctrl_ota"]
    spectra["total"] = sum(spectra[name] for name in SOURCES)
    return spectra


def jitter_figures(grid, spectra):
    """Rms over the band of every source and of the total, in ps."""
    found = {f"rj_{name}_ps": rms_jitter(grid, spectra[name]) * 1e12 for name in SOURCES + ("vctrl_r", "vctrl_ota")}
    found["rj_ps"] = rms_jitter(grid, spectra["total"]) * 1e12
    return found


def estimate(corner, folder, lock):
    """Every source's timing noise at the output and its rms over the band.

    lock holds the loop at the corner's N = 16 lock point: band, vctrl, gate (or None), kvco (Hz/V),
    params (the sampled loop's LoopParameters), gain (its small-signal gain, A), code, pfd_reset,
    pfd_delay and div_delay (s), reg_pole (Hz)."""
    folder = Path(folder)
    grid = np.geomspace(BAND_HZ[0], BAND_HZ[1], GRID_POINTS)
    found, sources = device_spectra(corner, folder, lock, grid)
    spectra = loop_spectra(grid, sources, lock["params"], lock["gain"])
    found |= jitter_figures(grid, spectra)
    write_spectra(folder / "spectra.csv", grid, spectra)
    return found, grid, spectra


def write_spectra(path, grid, spectra):
    names = list(LABELS)
    columns = np.column_stack([grid] + [spectra[name] for name in names])
    np.savetxt(path, columns, delimiter=",", header=",".join(["frequency_hz"] + names), comments="", fmt="%.6e")


def read_spectra(path):
    """The grid and timing densities that write_spectra left, by name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split(",") if lines else []
    if names[:1] != ["frequency_hz"] or any(name not in names for name in LABELS):
        raise MeasurementError(f"{path.name} lacks the frequency or a source column")
    try:
        table = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path.name} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path.name} has rows of the wrong length")
    return table[:, 0], {name: table[:, k] for k, name in enumerate(names) if k}


SOURCES = ("ring", "vctrl", "pump", "div", "ref_path", "ref_source")


def report(found):
    """The budget's lines: each source's rms and share of the total power, then the total."""
    print(f"# {ESTIMATE_NOTE}")
    total = found["rj_ps"] ** 2
    for name in SOURCES:
        print(f"share_{name}_pct = {found[f'rj_{name}_ps'] ** 2 / total * 100:.1f}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


# MISMATCH SEEDS
# The device spectra are those of the nominal netlist at the lock point. A seed moves the pump's
# gain and with it the loop's transfers, which the jitter depends on far more than on the seed's
# own device noise.

SEEDS = range(1, 11)  # the pump bench's


def replica_current(corner, vctrl, code, folder):
    """Net replica current into vrep held at VCTRL with cal_rst low, at an operating point; positive
    while DN is too weak, as the comparator decides."""
    body = (pumpdeck.fixture(corner, code, cal_rst=(0, [])) + pumpdeck.held(vctrl)
            + f"Vrep xcp.vrep 0 {vctrl}\n")
    return blocks._operating_point(corner, body, folder, f"replica_{code}", {"irep": "i(vrep)"})["irep"]


def seed_pump(corner, vctrl, folder):
    """Trim code, UP and DN currents of the pump at VCTRL on the netlist that SIGNOFF_NETLIST names.

    The code is the controller's MSB-first search with each decision read from the replica's net
    current at an operating point in place of the clocked comparator. The comparator's own offset is
    therefore left out: on the weakest seed at ss the transistor search ended two codes lower, 1.7%
    less Icp."""
    code, pinned = trimsearch.binary_search(lambda trial: replica_current(corner, vctrl, trial, folder) > 0)
    if pinned:
        raise trimsearch.TrimPinned(code)
    up, down = blocks.pump_dc(corner, vctrl, code, folder)
    return {"code": code, "up": up, "down": down, "icp": (up + down) / 2}


def seed_gains(corner, folder, vctrl, nominal_icp, nominal_gain, cells, seeds=SEEDS):
    """Each seed's pump at VCTRL and its small-signal gain, the nominal gain scaled by the seed's Icp.

    cells is the nominal netlist text, which each seed mismatches with spicerun.mismatched."""
    folder = Path(folder)
    before = os.environ.get("SIGNOFF_NETLIST")
    found = {}
    try:
        for seed in seeds:
            place = folder / f"seed{seed:02d}"
            place.mkdir(parents=True, exist_ok=True)
            (place / "cells.inc").write_text(spicerun.mismatched(cells, seed))
            os.environ["SIGNOFF_NETLIST"] = str(place / "cells.inc")
            found[seed] = seed_pump(corner, vctrl, place)
            found[seed]["gain"] = sampled.seed_gain(nominal_gain, nominal_icp, found[seed]["icp"])
    finally:
        if before is None:
            os.environ.pop("SIGNOFF_NETLIST", None)
        else:
            os.environ["SIGNOFF_NETLIST"] = before
    return found


def seed_jitter(corner, folder, lock, gains, seeds=SEEDS):
    """Random jitter at a lock point with the nominal pump gain and with each seed's.

    lock is what estimate() takes, its gain the nominal small-signal gain; gains maps every seed to
    its small-signal gain in A. The device runs are made once. Returns the nominal figures
    (as estimate's), the worst seed's figures and that seed, and rj_ps by seed."""
    gains = sampled.seed_values(gains, seeds)
    if not all(gain > 0 for gain in gains.values()):
        raise MeasurementError(f"a seed's pump gain is not positive: {gains}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = np.geomspace(BAND_HZ[0], BAND_HZ[1], GRID_POINTS)
    found, sources = device_spectra(corner, folder, lock, grid)
    spectra = loop_spectra(grid, sources, lock["params"], lock["gain"])
    nominal = found | jitter_figures(grid, spectra)
    write_spectra(folder / "spectra.csv", grid, spectra)
    by_seed = {seed: jitter_figures(grid, loop_spectra(grid, sources, lock["params"], gain, lock["gain"]))
               for seed, gain in gains.items()}
    seed, _ = sampled.worst_seed({seed: figures["rj_ps"] for seed, figures in by_seed.items()}, seeds)
    write_spectra(folder / "spectra_worst_seed.csv", grid,
                  loop_spectra(grid, sources, lock["params"], gains[seed], lock["gain"]))
    return {"nominal": nominal, "worst": by_seed[seed], "worst_seed": seed,
            "by_seed": {seed: figures["rj_ps"] for seed, figures in by_seed.items()}}


def report_seeds(result):
    """The nominal budget by source, then the worst seed's, whose total is rj_ps."""
    nominal, worst = result["nominal"], result["worst"]
    print(f"# {ESTIMATE_NOTE}")
    for name in SOURCES:
        print(f"share_{name}_pct = {nominal[f'rj_{name}_ps'] ** 2 / nominal['rj_ps'] ** 2 * 100:.1f}")
    for name, value in nominal.items():
        if name != "rj_ps":
            print(f"{name} = {value:.4g}")
    for seed, value in result["by_seed"].items():
        print(f"rj_ps_s{seed} = {value:.4f}")
    for name in SOURCES + ("vctrl_r", "vctrl_ota"):
        print(f"rj_{name}_worst_ps = {worst[f'rj_{name}_ps']:.4g}")
    print(f"rj_nominal_ps = {nominal['rj_ps']:.4f}")
    # seed 0 is the nominal netlist, where it is worse than every seed
    if nominal["rj_ps"] > worst["rj_ps"]:
        print("rj_seed = 0")
        print(f"rj_ps = {nominal['rj_ps']:.4f}")
    else:
        print(f"rj_seed = {result['worst_seed']}")
        print(f"rj_ps = {worst['rj_ps']:.4f}")


def from_model(found, params, gain):
    """The lock description that estimate() takes, from the model bench's block measurements."""
    point = found["points"][N_LOOP]
    return {"band": point["band"], "vctrl": point["vctrl"], "gate": found["table"][point["band"]]["gate"],
            "kvco": point["kvco"], "params": params, "gain": gain, "code": found["code"],
            "pfd_reset": found["pfd_reset"], "pfd_delay": found["pfd_delay"], "div_delay": found["div_delay"],
            "reg_pole": found["reg_pole"]}


# PLOT

LABELS = {"ring": "ring devices", "vctrl_r": "filter R", "vctrl_ota": "regulator (OTA, pass device)",
          "pump": "pump", "div": "divider", "ref_path": "REF path", "ref_source": "reference at -150 dBc/Hz",
          "total": "total"}


def plot(grid, spectra, path, title):
    """Phase noise at the carrier by source, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, label in LABELS.items():
        style = {"color": "black", "linewidth": 2.0} if name == "total" else {"linewidth": 1.2}
        axes.semilogx(grid, phase_noise_dbc(np.maximum(spectra[name], 1e-60)), label=label, **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(-185, -80)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# BENCH

def main():
    import importlib.util

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    parser.add_argument("--spectra", help="plot from this spectra.csv of an earlier run, without simulating")
    parser.add_argument("--title", help="the plot's title, default naming the corner")
    options = parser.parse_args()
    corner = options.corner
    title = options.title or f"Phase noise at 4.0 GHz by source, {corner} (estimate, schematic)"
    if options.spectra:
        if not options.plot:
            raise MeasurementError("--spectra needs --plot")
        plot(*read_spectra(options.spectra), options.plot, title)
        return
    folder = Path(options.dir or ROOT / "build" / "budget" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the model bench's block measurements; its file shares a name with the model package
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for place in (folder, folder / "trim"):
        place.mkdir(parents=True, exist_ok=True)
        (place / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
        (place / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    found = bench.measure(corner, folder)
    by_n = bench.loop_by_n(corner, found)
    gain = sampled.small_signal_gain(found["charge"])
    before = blocks.cpu_seconds()
    figures, grid, spectra = estimate(corner, folder / "budget", from_model(found, by_n[N_LOOP], gain))
    report(figures)
    print(f"cpu_budget_s = {blocks.cpu_seconds() - before:.1f}")
    if options.plot:
        plot(grid, spectra, options.plot, title)
    print(f"cpu_s = {blocks.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasurementError, regulator.MeasurementError, trimsearch.TrimPinned,
            ValueError, OSError) as problem:
        print(f"budget: {problem}", file=sys.stderr)
        sys.exit(1)
