"""Sampled model of the deskew DLL: one correction a cycle through the regulator into the line."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.sampled import ChargeCurve, small_signal_gain  # noqa: F401

SHARE_CYCLES = 64  # shares after this many cycles are taken as whole


@dataclass(frozen=True)
class LineLoop:
    """The measured parts of the loop at one corner and input rate.

    kd is |dD/dVCTRL| at the lock point in s/V (D falls as VCTRL rises), c the capacitor on VCTRL,
    f_pole the regulator's closed-loop pole and t_delay the time from the REF edge to the middle of
    the correction, which the edge launched at that REF edge has already spent in the line."""
    fin: float
    kd: float
    c: float
    f_pole: float = math.inf
    t_delay: float = 0.0

    def __post_init__(self):
        for name in ("fin", "kd", "c", "f_pole"):
            value = getattr(self, name)
            if not value > 0 or math.isnan(value):
                raise ValueError(f"{name} must be positive, it is {value!r}")
        if not 0 <= self.t_delay < 1 / self.fin:
            raise ValueError(f"t_delay {self.t_delay!r} must lie within one input cycle")

    @property
    def period(self):
        return 1 / self.fin


def _ramp(t, tau):
    """Integral from 0 to t of the regulator's unit step response."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    if tau == 0:
        return t
    return t - tau * (1 - np.exp(-t / tau))


def shares(loop, cycles=SHARE_CYCLES):
    """Share of a correction made at one REF edge that the line edges launched at that edge and at
    each later one carry when they reach t8.

    Each edge spends one period in the line and carries the mean of VREGD over its flight. The
    correction lands t_delay after its own launch edge and reaches VREGD through the regulator's
    pole, so the first share is below one and the later ones approach one."""
    tau = 0.0 if math.isinf(loop.f_pole) else 1 / (2 * math.pi * loop.f_pole)
    period = loop.period
    starts = np.arange(cycles) * period - loop.t_delay
    return (_ramp(starts + period, tau) - _ramp(starts, tau)) / period


def linear_line(kd, t_lock, v_lock):
    """D(VCTRL) as a straight line through the lock point, falling kd s/V."""
    return lambda v: t_lock - kd * (np.asarray(v, dtype=float) - v_lock)


def step_response(loop, curve, cycles, start_skew, delay=None, v_start=0.0, first_skew=None):
    """Skews (FB minus REF, positive when FB lags) at cycles + 1 REF edges from start_skew.

    curve gives the charge a cycle at each skew. delay(v) is D against VCTRL; by default a line
    through the lock point with the loop's kd, with VCTRL counted from the start. first_skew, when
    given, is the span of the first cycle's pulse in place of the skew, for a start gate that
    holds REF one cycle longer than FB."""
    if not cycles >= 1:
        raise ValueError("the response needs at least one cycle")
    if not math.isfinite(start_skew):
        raise ValueError("the start skew must be finite")
    period = loop.period
    if delay is None:
        delay = linear_line(loop.kd, period, v_start + start_skew / loop.kd)
    weight = shares(loop, max(cycles, 2))
    moved = []
    skews = [float(start_skew)]
    # the start skew belongs to an edge already in flight, so its base delay is read at the start
    base = float(delay(v_start)) - period - start_skew
    for k in range(cycles):
        span = skews[k] if (k or first_skew is None) else first_skew
        moved.append(float(curve(span)) / loop.c)
        level = v_start + sum(moved[m] * weight[k - m] for m in range(k + 1))
        skews.append(float(delay(level)) - period - base)
    return np.array(skews)


def beta(loop, gain):
    """Share of the skew corrected a cycle, gain*kd/C, for gain the charge curve's slope in A."""
    return gain * loop.kd / loop.c


def closed_loop(f, loop, gain):
    """Magnitude of the skew-to-skew closed-loop response at offsets f (Hz) from the input rate."""
    f = np.asarray(f, dtype=float)
    z = np.exp(2j * math.pi * f / loop.fin)
    weight = shares(loop)
    steps = np.diff(np.concatenate([[0.0], weight]))
    powers = z[..., None] ** -np.arange(len(steps))
    feedback = beta(loop, gain) * (powers @ steps)
    return np.abs(feedback / (z - 1 + feedback))


def bandwidth_hz(loop, gain):
    """The -3 dB frequency of the closed loop, below half the input rate."""
    target = 1 / math.sqrt(2)
    top = loop.fin / 2 * 0.999

    def excess(f):
        return float(closed_loop(f, loop, gain)) - target

    low = loop.fin * 1e-6
    if excess(low) < 0:
        raise ValueError("the loop has no gain at low frequency")
    if excess(top) > 0:
        raise ValueError("the loop bandwidth reaches half the input rate")
    grid = np.geomspace(low, top, 400)
    values = closed_loop(grid, loop, gain) - target
    first = int(np.nonzero(values < 0)[0][0])
    return float(brentq(excess, grid[first - 1], grid[first]))


def cycles_to(skews, level, settled=0.0):
    """The first cycle from which every skew stays within level of settled; None if none does."""
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or len(skews) == 0 or not np.all(np.isfinite(skews)):
        raise ValueError("skews must be a finite list")
    outside = np.nonzero(np.abs(skews - settled) > level)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(skews) - 1:
        return None
    return int(outside[-1] + 1)
