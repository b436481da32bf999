import math
from collections import deque
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

GRID_START_HZ = 1e3
GRID_STOP_HZ = 10e9
GRID_POINTS = 4000
STEPS_PER_CYCLE = 100
HALF_POWER_DB = 10 * math.log10(0.5)


@dataclass(frozen=True)
class LoopParameters:
    icp: float  # A
    r: float  # Ohm
    c1: float  # F
    c2: float  # F
    kvco_hz_per_v: float  # at the VCO output
    n: int
    f_reg_pole: float  # Hz, regulator closed-loop pole
    t_delay: float  # s, sampling delay, about half a reference cycle
    fref: float = 250e6

    def __post_init__(self):
        values = (self.icp, self.r, self.c1, self.c2, self.kvco_hz_per_v, self.n, self.fref, self.f_reg_pole)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"loop parameters must be positive and finite: {self}")
        if not (math.isfinite(self.t_delay) and self.t_delay >= 0):
            raise ValueError(f"sampling delay must be finite and not negative: {self.t_delay}")

    @property
    def tref(self):
        return 1.0 / self.fref


@dataclass(frozen=True)
class StepResponse:
    time: np.ndarray  # s, one sample at each REF edge
    error: np.ndarray  # s, FB edge minus REF edge
    vctrl: np.ndarray  # V, from the starting point


# TRANSFER FUNCTIONS

def filter_impedance(s, p):
    series = 1 + s * p.r * p.c1
    pole = 1 + s * p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    return series / (s * (p.c1 + p.c2) * pole)


def regulator(s, p):
    return 1 / (1 + s / (2 * math.pi * p.f_reg_pole))


def open_loop(s, p):
    s = np.asarray(s, dtype=complex)
    pump = p.icp / (2 * math.pi)
    vco = 2 * math.pi * p.kvco_hz_per_v / s
    return pump * filter_impedance(s, p) * regulator(s, p) * vco * np.exp(-s * p.t_delay) / p.n


def closed_loop(f, p):
    """H = G/(1+G) from REF phase to FB phase at frequency f (Hz); multiply by N for the output."""
    gain = open_loop(2j * math.pi * np.asarray(f, dtype=float), p)
    return gain / (1 + gain)


def open_loop_phase_deg(f, p):
    """Phase of G summed factor by factor, so the delay never wraps it."""
    omega = 2 * math.pi * np.asarray(f, dtype=float)
    tau_pole = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    radians = (-math.pi
               + np.arctan(omega * p.r * p.c1)
               - np.arctan(omega * tau_pole)
               - np.arctan(omega / (2 * math.pi * p.f_reg_pole))
               - omega * p.t_delay)
    return np.degrees(radians)


# LOOP FIGURES

def _grid():
    return np.geomspace(GRID_START_HZ, GRID_STOP_HZ, GRID_POINTS)


def _closed_loop_db(f, p):
    return 20 * np.log10(np.abs(closed_loop(f, p)))


def unity_gain_hz(p):
    grid = _grid()
    excess_db = 20 * np.log10(np.abs(open_loop(2j * math.pi * grid, p)))
    below = np.nonzero(excess_db < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("open-loop gain does not cross unity on the grid")
    k = below[0]

    def excess(f):
        return 20 * np.log10(abs(open_loop(2j * math.pi * f, p)))

    return brentq(excess, grid[k - 1], grid[k], xtol=1e-6 * grid[k])


def phase_margin_deg(p):
    return 180 + float(open_loop_phase_deg(unity_gain_hz(p), p))


def bandwidth_hz(p):
    """First frequency, going up, where |H| falls to half power below its low-frequency value."""
    grid = _grid()
    reference_db = _closed_loop_db(grid[0], p)
    level = _closed_loop_db(grid, p) - reference_db - HALF_POWER_DB
    below = np.nonzero(level < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("closed loop does not fall 3 dB on the grid")
    k = below[0]
    return brentq(lambda f: _closed_loop_db(f, p) - reference_db - HALF_POWER_DB,
                  grid[k - 1], grid[k], xtol=1e-6 * grid[k])


def peaking_db(p):
    grid = _grid()
    response_db = _closed_loop_db(grid, p) - _closed_loop_db(grid[0], p)
    k = int(np.argmax(response_db))
    if response_db[k] <= 0:
        return 0.0
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    best = minimize_scalar(lambda x: -float(_closed_loop_db(math.exp(x), p)),
                           bounds=(math.log(low), math.log(high)), method="bounded",
                           options={"xatol": 1e-9})
    return max(float(response_db[k]), -best.fun - float(_closed_loop_db(grid[0], p)))


def sweep(params_by_n):
    """Least and greatest bandwidth and the worst peaking over the division ratios given."""
    if not params_by_n:
        raise ValueError("no division ratio to sweep")
    bandwidths = {n: bandwidth_hz(p) for n, p in params_by_n.items()}
    peaking = {n: peaking_db(p) for n, p in params_by_n.items()}
    n_min = min(bandwidths, key=bandwidths.get)
    n_max = max(bandwidths, key=bandwidths.get)
    n_peak = max(peaking, key=peaking.get)
    return {
        "bw_min": float(bandwidths[n_min]), "n_bw_min": n_min,
        "bw_max": float(bandwidths[n_max]), "n_bw_max": n_max,
        "peaking_max": float(peaking[n_peak]), "n_peaking_max": n_peak,
    }


# TIME DOMAIN

def _state_space(p):
    """States v1 (C1), vctrl, vreg and the FB edge offset; inputs pump current and VCO offset (Hz)."""
    omega_reg = 2 * math.pi * p.f_reg_pole
    fb_rate = -1 / (p.n * p.fref)
    a = np.array([
        [-1 / (p.r * p.c1), 1 / (p.r * p.c1), 0, 0],
        [1 / (p.r * p.c2), -1 / (p.r * p.c2), 0, 0],
        [0, omega_reg, -omega_reg, 0],
        [0, 0, fb_rate * p.kvco_hz_per_v, 0],
    ])
    b = np.array([
        [0, 0],
        [1 / p.c2, 0],
        [0, 0],
        [0, fb_rate],
    ])
    return a, b


def _simulate(p, cycles, ref_step, vco_offset_hz, steps_per_cycle=STEPS_PER_CYCLE):
    """Fixed-step run of the linear loop with the pump current held over each step.

    The pump sees the phase error t_delay late, as the sampling delay in G(s).
    """
    if cycles < 1:
        raise ValueError("need at least one cycle")
    dt = p.tref / steps_per_cycle
    a, b = _state_space(p)

    # exact hold-equivalent of the continuous system over one step
    block = np.zeros((6, 6))
    block[:4, :4] = a * dt
    block[:4, 4:] = b * dt
    step = expm(block)
    a_step, b_step = step[:4, :4], step[:4, 4:]

    delay_steps = int(round(p.t_delay / dt))
    pipeline = deque([0.0] * delay_steps)
    state = np.zeros(4)
    error = np.empty(cycles + 1)
    vctrl = np.empty(cycles + 1)
    for cycle in range(cycles + 1):
        error[cycle] = state[3] + ref_step
        vctrl[cycle] = state[1]
        if cycle == cycles:
            break
        for _ in range(steps_per_cycle):
            pipeline.append(state[3] + ref_step)
            current = p.icp * pipeline.popleft() / p.tref
            state = a_step @ state + b_step @ np.array([current, vco_offset_hz])
    time = np.arange(cycles + 1) * p.tref
    return StepResponse(time=time, error=error, vctrl=vctrl)


def phase_step_response(p, step=40e-12, cycles=200):
    """Phase error at each REF edge after the REF edges move step seconds earlier at t = 0."""
    return _simulate(p, cycles, ref_step=step, vco_offset_hz=0.0)


def frequency_step_response(p, offset_hz, cycles=200):
    """Phase error at each REF edge after the VCO output frequency jumps by offset_hz at t = 0."""
    return _simulate(p, cycles, ref_step=0.0, vco_offset_hz=offset_hz)


def with_n(p, n):
    """The same loop at another division ratio; the ring gain scales with its frequency."""
    return replace(p, n=n, kvco_hz_per_v=p.kvco_hz_per_v * n / p.n)
