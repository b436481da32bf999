import math
import sys
from pathlib import Path

import numpy as np
import pytest

# the model package, not benches/model.py, which conftest puts ahead of it
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, sampled  # noqa: E402
import phase  # noqa: E402

TREF = 4e-9
ICP = 25e-6


def linear_curve(gain=ICP, offset=0.0):
    skews = np.linspace(-60e-12, 60e-12, 13)
    return sampled.ChargeCurve(skews, gain * (skews - offset))


def parameters(**changes):
    values = dict(icp=ICP, r=1.3e3, c1=170e-12, c2=2.8e-12, kvco_hz_per_v=21e9, n=16,
                  f_reg_pole=150e6, t_delay=0.1e-9)
    return loop.LoopParameters(**(values | changes))


# CHARGE CURVE

def test_curve_interpolates_and_extends_its_end_segments():
    curve = sampled.ChargeCurve(np.array([-10e-12, 0.0, 10e-12]), np.array([-2e-16, 0.0, 3e-16]))
    assert curve(5e-12) == pytest.approx(1.5e-16)
    assert curve(20e-12) == pytest.approx(6e-16)
    assert curve(-30e-12) == pytest.approx(-6e-16)


@pytest.mark.parametrize("skews, charges", [
    ([-1e-12, 0.0, 1e-12], [1e-16, 0.0, 2e-16]),            # falls then rises
    ([-1e-12, 0.0, 1e-12], [-1e-16, -1e-16, 2e-16]),        # flat
    ([1e-12, 0.0, -1e-12], [-1e-16, 0.0, 1e-16]),           # skews out of order
    ([-1e-12, 0.0, 1e-12], [-1e-16, float("nan"), 1e-16]),
    ([-1e-12, 0.0], [-1e-16, 1e-16]),                       # too few points
    ([-1e-12, 0.0, 1e-12], [-1e-16, 1e-16]),                # unequal lengths
    ([1e-12, 2e-12, 3e-12], [-1e-16, 0.0, 1e-16]),          # does not span zero skew
])
def test_garbled_curves_are_rejected(skews, charges):
    with pytest.raises(ValueError):
        sampled.ChargeCurve(np.array(skews), np.array(charges))


def test_balance_is_the_zero_of_the_charge():
    assert linear_curve(offset=2e-12).balance() == pytest.approx(2e-12)
    assert linear_curve(offset=-3e-12).balance() == pytest.approx(-3e-12)


# SMALL-SIGNAL GAIN

def test_gain_of_a_linear_curve_is_its_current():
    assert sampled.small_signal_gain(linear_curve()) == pytest.approx(ICP)
    assert sampled.small_signal_gain(linear_curve(offset=4e-12)) == pytest.approx(ICP)


def test_gain_is_the_steeper_slope_near_balance():
    skews = np.array([-60, -40, -10, -5, 0, 5, 10, 40, 60]) * 1e-12
    charges = np.where(np.abs(skews) <= 10e-12, 1.4 * ICP * skews, ICP * skews + 0.4 * ICP * 10e-12 * np.sign(skews))
    gain = sampled.small_signal_gain(sampled.ChargeCurve(skews, charges))
    assert gain == pytest.approx(1.4 * ICP)


# TIME DOMAIN

def test_one_charge_gives_the_filter_response():
    """A single 20 ps error, with the ring gain made negligible, leaves VCTRL at the R-C1-C2 answer."""
    p = parameters(kvco_hz_per_v=1e-3)
    response = sampled.step_response(p, linear_curve(), 2, phase_step_s=20e-12)
    charge = ICP * 20e-12
    total = p.c1 + p.c2
    tau = p.r * p.c1 * p.c2 / total
    elapsed = p.tref - p.t_delay
    expected = charge / total + charge / p.c2 * p.c1 / total * math.exp(-elapsed / tau)
    assert response.vctrl[0] == 0
    assert response.vctrl[1] == pytest.approx(expected, rel=1e-6)


def test_correction_has_the_right_sign():
    late = sampled.step_response(parameters(), linear_curve(), 3, phase_step_s=40e-12)
    assert late.vctrl[1] > 0
    assert 0 < late.error[2] < late.error[1] < late.error[0]
    early = sampled.step_response(parameters(), linear_curve(), 3, phase_step_s=-40e-12)
    assert early.vctrl[1] < 0
    assert early.error[0] < early.error[1] < early.error[2] < 0


def test_fast_ring_pulls_fb_early_then_settles_at_the_balance():
    p = parameters()
    response = sampled.step_response(p, linear_curve(offset=2e-12), 400, offset_hz=1e-3 * 16 * 250e6)
    assert response.error[1] < 0
    assert response.error[-1] == pytest.approx(2e-12, abs=0.05e-12)


def test_pure_capacitor_loop_rings_with_the_closed_form_answer():
    """With R and the regulator lag negligible the loop is e(k+1) = e(k) - b*T*(v(k) + K*e(k)/C),
    whose answer is e(k) = s*cos((k + 1/2)*theta)/cos(theta/2) with cos(theta) = 1 - b*T*K/(2*C)."""
    p = parameters(r=1e-3, f_reg_pole=1e14, t_delay=0.0)
    step = 40e-12
    response = sampled.step_response(p, linear_curve(), 60, phase_step_s=step)
    product = p.kvco_hz_per_v / (p.n * p.fref) * p.tref * ICP / (p.c1 + p.c2)
    theta = math.acos(1 - product / 2)
    k = np.arange(61)
    expected = step * np.cos((k + 0.5) * theta) / math.cos(theta / 2)
    assert np.max(np.abs(response.error - expected)) < 1e-3 * step


def first_order(loop_gain):
    """A loop whose kick decays within the cycle and whose integral path is negligible, so that
    e(k+1) = (1 - loop_gain)*e(k)."""
    c2 = 1e-12
    r = TREF / 20 / c2
    c1 = 1e4 * c2
    share = (c1 / (c1 + c2)) ** 2
    kvco = loop_gain / share / (ICP * r) * 16 * 250e6
    return parameters(r=r, c1=c1, c2=c2, kvco_hz_per_v=kvco, f_reg_pole=1e13, t_delay=0.0)


def test_first_order_loop_with_unit_gain_settles_in_one_cycle():
    response = sampled.step_response(first_order(1.0), linear_curve(), 3, phase_step_s=40e-12)
    assert abs(response.error[1]) < 0.01 * 40e-12


@pytest.mark.parametrize("loop_gain, stable", [(1.9, True), (2.1, False)])
def test_first_order_stability_limit_is_a_gain_of_two(loop_gain, stable):
    p = first_order(loop_gain)
    assert sampled.stable(p, ICP) is stable
    response = sampled.step_response(p, linear_curve(), 100, phase_step_s=40e-12)
    assert bool(abs(response.error[-1]) < abs(response.error[0])) is stable
    assert response.error[1] == pytest.approx((1 - loop_gain) * 40e-12, rel=0.02)


def test_low_bandwidth_matches_the_continuous_loop():
    """At a tenth of the pump current the loop is slow against the reference, so the sampled loop and
    the continuous one with only the charge delay must agree."""
    p = parameters(icp=ICP / 10)
    curve = linear_curve(ICP / 10)
    steps = sampled.step_response(p, curve, 300, phase_step_s=40e-12).error
    continuous = loop.phase_step_response(p, 40e-12, 300).error
    assert np.max(np.abs(steps - continuous)) < 0.02 * 40e-12
    assert sampled.bandwidth_hz(p, ICP / 10) == pytest.approx(loop.bandwidth_hz(p), rel=0.02)


def test_sampled_loop_settles_faster_than_the_delayed_continuous_one():
    """DR-14: the delayed continuous model reads a slower loop than the sampled one."""
    p = parameters()
    steps = sampled.step_response(p, linear_curve(), 100, phase_step_s=40e-12).error
    delayed = loop.phase_step_response(loop.LoopParameters(**(vars(p) | {"t_delay": TREF / 2})), 40e-12, 100).error
    assert phase.half_time(steps) < 0.9 * phase.half_time(delayed)


def test_charge_outside_the_cycle_is_refused():
    with pytest.raises(ValueError):
        sampled.step_response(parameters(t_delay=TREF), linear_curve(), 3, phase_step_s=40e-12)


# FREQUENCY DOMAIN

def test_peaking_rises_with_gain_and_bandwidth_with_it():
    p = parameters()
    assert sampled.bandwidth_hz(p, 2 * ICP) > sampled.bandwidth_hz(p, ICP)
    assert sampled.peaking_db(p, 4 * ICP) > sampled.peaking_db(p, ICP) > 0


def test_sweep_picks_the_extremes_in_either_order():
    curve = linear_curve()
    by_n = {10: parameters(n=10, kvco_hz_per_v=21e9 * 10 / 16), 16: parameters(), 12: parameters(n=12, kvco_hz_per_v=30e9)}
    summary = sampled.sweep(by_n, curve)
    assert summary["n_bw_max"] == 12
    assert summary["bw_min"] == min(summary["bandwidths"].values())
    reordered = sampled.sweep(dict(reversed(list(by_n.items()))), curve)
    assert reordered["n_bw_max"] == 12 and reordered["bw_min"] == summary["bw_min"]
    with pytest.raises(ValueError):
        sampled.sweep({}, curve)


def test_equivalent_loop_takes_the_small_signal_gain():
    skews = np.array([-20, -5, 0, 5, 20]) * 1e-12
    curve = sampled.ChargeCurve(skews, np.array([-0.5, -0.2, 0.0, 0.2, 0.5]) * 1e-15)
    assert sampled.equivalent(parameters(), curve).icp == pytest.approx(40e-6)


# MISMATCH SEEDS

def test_a_seed_gain_scales_the_curve_gain_by_its_current():
    assert sampled.seed_gain(40e-6, 26e-6, 13e-6) == pytest.approx(20e-6)
    assert sampled.seed_gain(40e-6, 26e-6, 39e-6) == pytest.approx(60e-6)


@pytest.mark.parametrize("gain, nominal, seed", [(40e-6, 26e-6, float("nan")), (40e-6, 0.0, 13e-6),
                                                 (float("inf"), 26e-6, 13e-6), (40e-6, 26e-6, -13e-6)])
def test_a_seed_gain_without_finite_positive_currents_fails(gain, nominal, seed):
    with pytest.raises(ValueError):
        sampled.seed_gain(gain, nominal, seed)


def test_the_worst_seed_is_found_in_either_order():
    values = {1: 3.0, 2: 5.0, 3: 4.0}
    backwards = dict(reversed(list(values.items())))
    for table in (values, backwards):
        assert sampled.worst_seed(table, (1, 2, 3)) == (2, 5.0)
        assert sampled.worst_seed(table, (3, 2, 1), min) == (1, 3.0)


def test_a_missing_seed_or_a_value_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        sampled.worst_seed({1: 3.0, 3: 4.0}, (1, 2, 3))
    with pytest.raises(ValueError):
        sampled.worst_seed({1: 3.0, 2: float("nan"), 3: 4.0}, (1, 2, 3))
    with pytest.raises(ValueError):
        sampled.worst_seed({}, ())


# peaking grows at either end of the gain, so the seed that sets it need not set a bandwidth
@pytest.mark.parametrize("strong, peak_seed", [(4, 2), (2, 3)])
def test_the_seed_sweep_takes_each_figure_from_its_own_worst_seed(strong, peak_seed):
    by_n = {10: parameters(n=10, kvco_hz_per_v=21e9 * 10 / 16), 16: parameters()}
    gains = {1: ICP, 2: strong * ICP, 3: 0.5 * ICP}
    for table in (gains, dict(reversed(list(gains.items())))):
        found = sampled.seed_sweep(by_n, table, (1, 2, 3))
        assert (found["bw_min_seed"], found["bw_max_seed"], found["peaking_seed"]) == (3, 2, peak_seed)
        assert found["bw_min"] == pytest.approx(sampled.sweep_at(by_n, 0.5 * ICP)["bw_min"])
        assert found["bw_max"] == pytest.approx(sampled.sweep_at(by_n, strong * ICP)["bw_max"])
        assert found["peaking_max"] == pytest.approx(sampled.sweep_at(by_n, gains[peak_seed])["peaking_max"])
    assert sampled.sweep_at(by_n, ICP)["bw_min"] == pytest.approx(sampled.sweep(by_n, linear_curve())["bw_min"])


@pytest.mark.parametrize("gains", [{1: ICP, 2: 2 * ICP}, {1: ICP, 2: 2 * ICP, 3: float("nan")},
                                   {1: ICP, 2: 2 * ICP, 3: 0.0}])
def test_the_seed_sweep_fails_on_a_missing_or_garbled_gain(gains):
    with pytest.raises(ValueError):
        sampled.seed_sweep({16: parameters()}, gains, (1, 2, 3))
