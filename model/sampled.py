import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

from model import loop

SMALL_SIGNAL_SPAN = 5e-12  # s either side of the balance


@dataclass(frozen=True, eq=False)
class ChargeCurve:
    """Charge that PFD and pump put into VCTRL in one reference cycle, against the skew at the PFD pins.

    skew_s is the FB edge minus the REF edge (positive when FB is late), charge_c is positive for
    UP. Outside the measured span the curve is extended along its end segments."""
    skew_s: np.ndarray
    charge_c: np.ndarray

    def __post_init__(self):
        skew = np.array(self.skew_s, dtype=float)
        charge = np.array(self.charge_c, dtype=float)
        if skew.ndim != 1 or skew.shape != charge.shape:
            raise ValueError("skew and charge must be one-dimensional and of equal length")
        if len(skew) < 3:
            raise ValueError(f"a charge curve needs at least three points, it has {len(skew)}")
        if not (np.all(np.isfinite(skew)) and np.all(np.isfinite(charge))):
            raise ValueError("charge curve holds NaN or infinity")
        if np.any(np.diff(skew) <= 0):
            raise ValueError("skews must increase")
        if np.any(np.diff(charge) <= 0):
            raise ValueError("the charge does not rise with the skew")
        if not skew[0] < 0 < skew[-1]:
            raise ValueError("the skews must span zero")
        skew.setflags(write=False)
        charge.setflags(write=False)
        object.__setattr__(self, "skew_s", skew)
        object.__setattr__(self, "charge_c", charge)

    def __call__(self, skew):
        """Charge in C at the skews given, in s."""
        skew = np.asarray(skew, dtype=float)
        inside = np.interp(skew, self.skew_s, self.charge_c)
        low_slope = (self.charge_c[1] - self.charge_c[0]) / (self.skew_s[1] - self.skew_s[0])
        high_slope = (self.charge_c[-1] - self.charge_c[-2]) / (self.skew_s[-1] - self.skew_s[-2])
        below = self.charge_c[0] + low_slope * (skew - self.skew_s[0])
        above = self.charge_c[-1] + high_slope * (skew - self.skew_s[-1])
        return np.where(skew < self.skew_s[0], below, np.where(skew > self.skew_s[-1], above, inside))

    def balance(self):
        """The skew at which the net charge is zero, the static phase error of PFD and pump alone."""
        if not self.charge_c[0] <= 0 <= self.charge_c[-1]:
            raise ValueError("the curve does not cross zero charge")
        return float(np.interp(0.0, self.charge_c, self.skew_s))


# SMALL-SIGNAL GAIN

def small_signal_gain(curve, span=SMALL_SIGNAL_SPAN):
    """Slope of the charge a cycle against skew at the balance point, in C/s, which is A.

    This is the equivalent Icp: a PFD and pump with this DC current would give the same charge a
    cycle for a small skew (the linear model's gain in A/rad is it divided by 2*pi). The slope is
    the secant over span either side of the balance."""
    if not span > 0:
        raise ValueError("span must be positive")
    centre = curve.balance()
    gain = float((curve(centre + span) - curve(centre - span)) / (2 * span))
    if not gain > 0:
        raise ValueError("the charge curve has no positive slope at its balance")
    return gain


# DISCRETE LOOP

# Bandwidth and peaking ask for the same loop's transitions hundreds of times.
@lru_cache(maxsize=64)
def _transitions(p):
    """One reference cycle of the filter, regulator and ring, split at the charge.

    The charge lands p.t_delay after the REF edge that sampled the error, which is the PFD delay
    plus the divider delay seen from the ring. The states are those of loop._state_space with a
    fifth, constant one that carries the VCO offset. Returns the transition to the charge, the one
    from the charge to the next edge, and the state jump per coulomb."""
    if not p.t_delay < p.tref:
        raise ValueError(f"the charge delay {p.t_delay:.3e} s is not inside the reference cycle")
    a, b = loop._state_space(p)
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a
    augmented[:4, 4] = b[:, 1]
    before = expm(augmented * p.t_delay)
    after = expm(augmented * (p.tref - p.t_delay))
    kick = np.array([0.0, 1 / p.c2, 0.0, 0.0, 0.0])
    for shared in (before, after, kick):
        shared.setflags(write=False)
    return before, after, kick


def step_response(p, curve, cycles, phase_step_s=0.0, offset_hz=0.0):
    """Phase error at each REF edge of the sampled loop.

    The loop starts with FB on the REF edges and every state at rest. At t = 0 the REF edges move
    phase_step_s earlier and the ring runs offset_hz fast. At each REF edge the error (FB minus REF,
    positive when FB lags) gives the charge of the curve, which lands on C2 as an impulse p.t_delay
    later, and the filter, regulator and ring are integrated exactly up to the next edge. p.icp
    is not used, since the curve carries the gain."""
    if cycles < 1:
        raise ValueError("need at least one cycle")
    if not (math.isfinite(phase_step_s) and math.isfinite(offset_hz)):
        raise ValueError("step and offset must be finite")
    before, after, kick = _transitions(p)
    state = np.zeros(5)
    state[4] = offset_hz
    error = np.empty(cycles + 1)
    vctrl = np.empty(cycles + 1)
    for cycle in range(cycles + 1):
        error[cycle] = state[3] + phase_step_s
        vctrl[cycle] = state[1]
        if cycle == cycles:
            break
        state = before @ state
        state = state + kick * float(curve(error[cycle]))
        state = after @ state
    if not np.all(np.isfinite(error)):
        raise ValueError("the sampled loop ran away")
    return loop.StepResponse(time=np.arange(cycles + 1) * p.tref, error=error, vctrl=vctrl)


# SAMPLED TRANSFER FUNCTIONS
# Bandwidth and peaking come from the z-domain loop at the small-signal gain, on the unit circle up
# to half the reference frequency. The noise transfer can use loop.closed_loop with the parameters
# of equivalent(), whose t_delay is the charge delay alone, because an impulse sampler adds no
# hold delay.

def open_loop(f, p, gain):
    """L(z) at z = exp(j*2*pi*f*TREF), from the REF phase error to the FB phase, positive when
    the loop corrects; gain is the small-signal gain in A."""
    before, after, kick = _transitions(p)
    transition = (after @ before)[:4, :4]
    drive = (after @ kick)[:4]
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = np.exp(2j * math.pi * f * p.tref)
    systems = z[:, None, None] * np.eye(4) - transition
    return -gain * np.linalg.solve(systems, np.broadcast_to(drive, (len(f), 4))[..., None])[:, 3, 0]


def closed_loop(f, p, gain):
    """H from the REF phase to the FB phase, sampled at the REF edges."""
    value = open_loop(f, p, gain)
    return value / (1 + value)


def _grid(p):
    return np.geomspace(loop.GRID_START_HZ, p.fref / 2, loop.GRID_POINTS // 4)


def _closed_loop_db(f, p, gain):
    return 20 * np.log10(np.abs(closed_loop(f, p, gain)))


def bandwidth_hz(p, gain):
    """First frequency where |H| falls to half power, below half the reference frequency."""
    grid = _grid(p)
    reference = _closed_loop_db(grid[0], p, gain)[0]
    level = _closed_loop_db(grid, p, gain) - reference - loop.HALF_POWER_DB
    below = np.nonzero(level < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the sampled loop does not fall 3 dB below half the reference frequency")
    k = below[0]
    return float(brentq(lambda f: _closed_loop_db(f, p, gain)[0] - reference - loop.HALF_POWER_DB,
                        grid[k - 1], grid[k], xtol=1e-6 * grid[k]))


def peaking_db(p, gain):
    grid = _grid(p)
    response = _closed_loop_db(grid, p, gain) - _closed_loop_db(grid[0], p, gain)[0]
    k = int(np.argmax(response))
    if response[k] <= 0:
        return 0.0
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    best = minimize_scalar(lambda x: -float(_closed_loop_db(math.exp(x), p, gain)[0]),
                           bounds=(math.log(low), math.log(high)), method="bounded", options={"xatol": 1e-9})
    return max(float(response[k]), -best.fun - float(_closed_loop_db(grid[0], p, gain)[0]))


def stable(p, gain):
    """True when every pole of the closed sampled loop lies inside the unit circle."""
    before, after, kick = _transitions(p)
    transition = (after @ before)[:4, :4]
    drive = (after @ kick)[:4]
    closed = transition + np.outer(drive, gain * np.eye(4)[3])
    return bool(np.max(np.abs(np.linalg.eigvals(closed))) < 1)


def equivalent(p, curve):
    """The continuous loop with the small-signal gain as Icp, for loop.py's frequency functions."""
    return replace(p, icp=small_signal_gain(curve))


def sweep(params_by_n, curve):
    """Least and greatest sampled bandwidth and the worst peaking over the division ratios given."""
    return sweep_at(params_by_n, small_signal_gain(curve))


def sweep_at(params_by_n, gain):
    """sweep() at a given small-signal gain in A."""
    if not params_by_n:
        raise ValueError("no division ratio to sweep")
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"the small-signal gain {gain} A is not a positive number")
    bandwidths = {n: bandwidth_hz(p, gain) for n, p in params_by_n.items()}
    peaking = {n: peaking_db(p, gain) for n, p in params_by_n.items()}
    n_min = min(bandwidths, key=bandwidths.get)
    n_max = max(bandwidths, key=bandwidths.get)
    n_peak = max(peaking, key=peaking.get)
    return {
        "bw_min": bandwidths[n_min], "n_bw_min": n_min,
        "bw_max": bandwidths[n_max], "n_bw_max": n_max,
        "peaking_max": peaking[n_peak], "n_peaking_max": n_peak,
        "bandwidths": bandwidths, "peaking": peaking, "gain": gain,
    }


# MISMATCH SEEDS

def seed_gain(nominal_gain, nominal_icp, seed_icp):
    """A seed's small-signal gain: the nominal charge curve's, scaled by the seed's DC pump current
    over the nominal one."""
    for name, value in (("nominal gain", nominal_gain), ("nominal Icp", nominal_icp), ("seed Icp", seed_icp)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} {value} A is not a positive number")
    return nominal_gain * seed_icp / nominal_icp


def seed_values(values, seeds):
    """values for exactly the seeds given, each a finite number; a missing seed fails."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no mismatch seed")
    missing = [seed for seed in seeds if seed not in values]
    if missing:
        raise ValueError(f"no value for seed {', '.join(map(str, missing))}")
    garbled = [seed for seed in seeds if not math.isfinite(values[seed])]
    if garbled:
        raise ValueError(f"seed {', '.join(map(str, garbled))} has no finite value")
    return {seed: float(values[seed]) for seed in seeds}


def worst_seed(values, seeds, worst=max):
    """The seed whose value is worst (max or min) over every seed, and that value."""
    checked = seed_values(values, seeds)
    seed = worst(checked, key=checked.get)
    return seed, checked[seed]


def seed_sweep(params_by_n, gains, seeds):
    """sweep_at() at each seed's gain, and over every seed and ratio the least and greatest
    bandwidth and the worst peaking, each with the seed that set it."""
    gains = seed_values(gains, seeds)
    if not all(gain > 0 for gain in gains.values()):
        raise ValueError(f"a seed's gain is not positive: {gains}")
    by_seed = {seed: sweep_at(params_by_n, gain) for seed, gain in gains.items()}
    bw_min_seed, bw_min = worst_seed({seed: found["bw_min"] for seed, found in by_seed.items()}, gains, min)
    bw_max_seed, bw_max = worst_seed({seed: found["bw_max"] for seed, found in by_seed.items()}, gains, max)
    peak_seed, peaking = worst_seed({seed: found["peaking_max"] for seed, found in by_seed.items()}, gains, max)
    return {"bw_min": bw_min, "bw_min_seed": bw_min_seed, "n_bw_min": by_seed[bw_min_seed]["n_bw_min"],
            "bw_max": bw_max, "bw_max_seed": bw_max_seed, "n_bw_max": by_seed[bw_max_seed]["n_bw_max"],
            "peaking_max": peaking, "peaking_seed": peak_seed, "n_peaking_max": by_seed[peak_seed]["n_peaking_max"],
            "by_seed": by_seed}
