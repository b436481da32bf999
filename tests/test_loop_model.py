import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop  # noqa: E402

PLAN = loop.LoopParameters(icp=25e-6, r=2.6e3, c1=85e-12, c2=1.4e-12, kvco_hz_per_v=10e9, n=16,
                           f_reg_pole=150e6, t_delay=2e-9)


def second_order(icp=25e-6, r=2.6e3, c1=85e-12, kvco=10e9, n=16):
    """The plan's loop with C2, the regulator pole and the delay pushed out of reach."""
    return loop.LoopParameters(icp=icp, r=r, c1=c1, c2=c1 * 1e-6, kvco_hz_per_v=kvco, n=n,
                               f_reg_pole=1e13, t_delay=0.0)


def natural_frequency_and_damping(p):
    gain = p.icp * p.kvco_hz_per_v / p.n  # rad/s per rad on C1
    omega_n = math.sqrt(gain / p.c1)
    zeta = gain * p.r / (2 * omega_n)
    return omega_n, zeta


# PLAN FIGURES

def test_plan_loop_figures():
    assert loop.unity_gain_hz(PLAN) == pytest.approx(6.3e6, rel=0.02)
    assert loop.bandwidth_hz(PLAN) == pytest.approx(10e6, rel=0.05)
    assert loop.peaking_db(PLAN) == pytest.approx(0.8, abs=0.05)
    assert loop.phase_margin_deg(PLAN) == pytest.approx(68.4, abs=0.5)


def test_delay_and_regulator_pole_cost_phase_margin():
    ideal = replace(PLAN, f_reg_pole=1e13, t_delay=0.0)
    assert loop.phase_margin_deg(ideal) - loop.phase_margin_deg(PLAN) == pytest.approx(
        math.degrees(2 * math.pi * loop.unity_gain_hz(PLAN) * 2e-9)
        + math.degrees(math.atan(loop.unity_gain_hz(PLAN) / 150e6)), abs=0.3)


def test_closed_loop_tracks_at_low_frequency_and_rolls_off():
    assert abs(loop.closed_loop(1e3, PLAN)) == pytest.approx(1.0, abs=1e-6)
    assert abs(loop.closed_loop(200e6, PLAN)) < 0.05


# SECOND-ORDER CLOSED FORMS

@pytest.mark.parametrize("r", [1.0e3, 2.6e3, 6.0e3])
def test_second_order_bandwidth_and_crossover(r):
    p = second_order(r=r)
    omega_n, zeta = natural_frequency_and_damping(p)
    a = 1 + 2 * zeta ** 2
    bandwidth = omega_n * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    crossover = omega_n * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)) / (2 * math.pi)
    assert loop.bandwidth_hz(p) == pytest.approx(bandwidth, rel=1e-3)
    assert loop.unity_gain_hz(p) == pytest.approx(crossover, rel=1e-3)
    assert loop.phase_margin_deg(p) == pytest.approx(
        math.degrees(math.atan(2 * math.pi * crossover * p.r * p.c1)), abs=0.05)


def test_second_order_phase_step():
    p = second_order(r=1.2e3)
    omega_n, zeta = natural_frequency_and_damping(p)
    assert zeta < 1
    response = loop.phase_step_response(p, step=40e-12, cycles=80)
    omega_d = omega_n * math.sqrt(1 - zeta ** 2)
    t = response.time
    expected = 40e-12 * np.exp(-zeta * omega_n * t) * (
        np.cos(omega_d * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(omega_d * t))
    assert np.max(np.abs(response.error - expected)) < 0.01 * 40e-12


def test_peaking_grows_as_damping_falls():
    light = loop.peaking_db(second_order(r=0.8e3))
    heavy = loop.peaking_db(second_order(r=6.0e3))
    assert light > 2 * heavy > 0


# TIME DOMAIN AGAINST THE TRANSFER FUNCTION

def error_transfer(p):
    """1/(1+G) as polynomials, the delay as a fourth-order Pade approximant."""
    tau_pole = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    gain = p.icp * p.kvco_hz_per_v / p.n
    numerator = gain * np.array([p.r * p.c1, 1.0])
    denominator = np.polymul(np.polymul([p.c1 + p.c2, 0, 0], [tau_pole, 1]),
                             [1 / (2 * math.pi * p.f_reg_pole), 1])
    if p.t_delay > 0:
        order = 4
        weights = [math.factorial(2 * order - k) * math.factorial(order)
                   / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
                   for k in range(order + 1)]
        delay_numerator = [w * (-p.t_delay) ** k for k, w in enumerate(weights)][::-1]
        delay_denominator = [w * p.t_delay ** k for k, w in enumerate(weights)][::-1]
        numerator = np.polymul(numerator, delay_numerator)
        denominator = np.polymul(denominator, delay_denominator)
    return signal.lti(denominator, np.polyadd(denominator, numerator))


@pytest.mark.parametrize("delay", [0.0, 2e-9, 6e-9])
def test_phase_step_matches_transfer_function(delay):
    p = replace(PLAN, t_delay=delay)
    response = loop.phase_step_response(p, step=40e-12, cycles=100)
    _, expected = signal.step(error_transfer(p), T=response.time)
    assert np.max(np.abs(response.error - 40e-12 * expected)) < 0.01 * 40e-12


def test_pump_waits_for_the_delay():
    response = loop.phase_step_response(replace(PLAN, t_delay=6e-9), cycles=5)
    assert response.vctrl[1] == 0 and response.vctrl[2] > 0


def test_phase_step_settles_with_the_right_sign():
    response = loop.phase_step_response(PLAN, step=40e-12, cycles=300)
    assert response.error[0] == pytest.approx(40e-12)
    assert response.error[1] > 30e-12  # the pump has seen the step for only half a cycle
    assert abs(response.error[-1]) < 0.5e-12
    assert response.vctrl[5] > 0  # FB lags, so UP raises vctrl
    assert np.min(response.error) == pytest.approx(-3.6e-12, abs=0.5e-12)
    lead = loop.phase_step_response(PLAN, step=-40e-12, cycles=50)
    assert lead.error == pytest.approx(-loop.phase_step_response(PLAN, step=40e-12, cycles=50).error)


def test_frequency_step_settles_on_the_offset_voltage():
    offset = 2e6  # 0.05% at 4 GHz
    response = loop.frequency_step_response(PLAN, offset, cycles=400)
    assert response.error[0] == 0
    assert response.error[3] < 0  # a fast ring pulls FB ahead of REF
    assert response.vctrl[-1] == pytest.approx(-offset / PLAN.kvco_hz_per_v, rel=0.01)
    assert abs(response.error[-1]) < 0.02 * np.max(np.abs(response.error))


def test_time_step_is_fine_enough():
    coarse = loop._simulate(PLAN, 60, 40e-12, 0.0, steps_per_cycle=50)
    fine = loop._simulate(PLAN, 60, 40e-12, 0.0, steps_per_cycle=200)
    assert np.max(np.abs(coarse.error - fine.error)) < 0.2e-12


# SWEEP OVER N

def sweep_case(order):
    # kvco held, so the bandwidth falls as N rises, and the filter is widened to reverse it
    cases = {n: replace(PLAN, n=n) for n in (10, 12, 14, 16)}
    if order == "reversed":
        cases = {n: replace(PLAN, n=n, icp=PLAN.icp * (n / 10) ** 2) for n in (10, 12, 14, 16)}
    return cases


@pytest.mark.parametrize("order, lowest, highest", [("forward", 16, 10), ("reversed", 10, 16)])
def test_sweep_picks_the_extreme_n(order, lowest, highest):
    cases = sweep_case(order)
    result = loop.sweep(cases)
    assert result["n_bw_min"] == lowest and result["n_bw_max"] == highest
    assert result["bw_min"] == pytest.approx(loop.bandwidth_hz(cases[lowest]))
    assert result["bw_max"] == pytest.approx(loop.bandwidth_hz(cases[highest]))
    worst = max(cases, key=lambda n: loop.peaking_db(cases[n]))
    assert result["n_peaking_max"] == worst
    assert result["peaking_max"] == pytest.approx(loop.peaking_db(cases[worst]))
    assert result["bw_max"] > 1.2 * result["bw_min"]


def test_with_n_keeps_the_loop_when_kvco_tracks_frequency():
    assert loop.bandwidth_hz(loop.with_n(PLAN, 10)) == pytest.approx(loop.bandwidth_hz(PLAN), rel=1e-6)


# BAD INPUT

@pytest.mark.parametrize("field, value", [("icp", 0.0), ("c1", -1e-12), ("kvco_hz_per_v", float("nan")),
                                          ("n", 0), ("t_delay", -1e-9)])
def test_bad_parameters_fail(field, value):
    with pytest.raises(ValueError):
        replace(PLAN, **{field: value})


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        loop.sweep({})


def test_loop_without_crossover_on_the_grid_fails():
    with pytest.raises(ValueError):
        loop.unity_gain_hz(replace(PLAN, icp=1e-18))
