import math
import sys
from pathlib import Path

import numpy as np
import pytest

# the model package, not benches/model.py, which conftest puts ahead of it
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import dsampled  # noqa: E402
from model.sampled import ChargeCurve  # noqa: E402

FIN = 4e9
PERIOD = 1 / FIN
GAIN = 80e-6


def straight_curve(gain=GAIN, offset=0.0):
    skews = np.array([-100e-12, -10e-12, 0.0, 10e-12, 100e-12])
    return ChargeCurve(skews, gain * (skews - offset))


def test_shares_are_whole_without_pole_or_delay():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12)
    assert np.allclose(dsampled.shares(loop, 4), 1.0)


def test_first_share_loses_the_part_of_the_line_already_run():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12, t_delay=PERIOD / 2)
    assert dsampled.shares(loop, 3) == pytest.approx([0.5, 1.0, 1.0])


def test_regulator_pole_share_known_answer():
    pole = 300e6
    tau = 1 / (2 * math.pi * pole)
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12, f_pole=pole)
    first, second = dsampled.shares(loop, 2)
    assert first == pytest.approx(1 - tau / PERIOD * (1 - math.exp(-PERIOD / tau)))
    assert second == pytest.approx(1 - tau / PERIOD * math.exp(-PERIOD / tau) * (1 - math.exp(-PERIOD / tau)))
    assert 0 < first < second < 1


def test_step_response_is_geometric_for_a_straight_curve():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12)
    beta = GAIN * 1.2e-9 / 1.5e-12
    skews = dsampled.step_response(loop, straight_curve(), 8, 5e-12)
    assert skews == pytest.approx(5e-12 * (1 - beta) ** np.arange(9), rel=1e-9)


def test_step_response_sign_late_feedback_speeds_the_line():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12)
    late = dsampled.step_response(loop, straight_curve(), 3, 5e-12)
    early = dsampled.step_response(loop, straight_curve(), 3, -5e-12)
    assert np.all(np.diff(late) < 0) and np.all(np.diff(early) > 0)


def test_step_response_settles_on_the_curve_balance():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12)
    skews = dsampled.step_response(loop, straight_curve(offset=1.5e-12), 400, 20e-12)
    assert skews[-1] == pytest.approx(1.5e-12, abs=1e-15)


def test_doubling_the_capacitor_halves_the_first_correction():
    small = dsampled.step_response(dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12), straight_curve(), 1, 5e-12)
    large = dsampled.step_response(dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=3e-12), straight_curve(), 1, 5e-12)
    assert (5e-12 - large[1]) == pytest.approx((5e-12 - small[1]) / 2)


def test_first_skew_sets_the_first_pulse_alone():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12)
    plain = dsampled.step_response(loop, straight_curve(), 2, -50e-12)
    held = dsampled.step_response(loop, straight_curve(), 2, -50e-12, first_skew=-50e-12 - PERIOD)
    beta = GAIN * 1.2e-9 / 1.5e-12
    assert held[1] - plain[1] == pytest.approx(beta * PERIOD)


def test_a_fitted_line_gives_its_own_delay_change():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12)
    curve = straight_curve()

    def delay(v):
        return PERIOD * np.exp(-(np.asarray(v) - 0.4) / 0.2)

    skews = dsampled.step_response(loop, curve, 1, 10e-12, delay=delay, v_start=0.4)
    step = float(curve(10e-12)) / 1.5e-12
    assert skews[1] == pytest.approx(10e-12 + float(delay(0.4 + step) - delay(0.4)))


def test_bandwidth_of_a_small_gain_is_beta_fin_over_two_pi():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=6e-12)
    beta = dsampled.beta(loop, GAIN)
    assert dsampled.bandwidth_hz(loop, GAIN) == pytest.approx(beta * FIN / (2 * math.pi), rel=0.03)


def test_bandwidth_doubles_with_the_gain():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=6e-12)
    assert dsampled.bandwidth_hz(loop, 2 * GAIN) == pytest.approx(2 * dsampled.bandwidth_hz(loop, GAIN), rel=0.05)


def test_cycles_to_known_answer_and_late_miss():
    skews = [8e-12, 4e-12, 2e-12, 0.5e-12, 0.2e-12, 0.1e-12]
    assert dsampled.cycles_to(skews, 1e-12) == 3
    assert dsampled.cycles_to(list(reversed(skews)), 1e-12) is None


def test_cycles_to_rejects_a_garbled_record():
    with pytest.raises(ValueError):
        dsampled.cycles_to([1e-12, math.nan], 1e-12)
    with pytest.raises(ValueError):
        dsampled.cycles_to([], 1e-12)


@pytest.mark.parametrize("field", ["fin", "kd", "c", "f_pole"])
def test_loop_rejects_a_value_that_is_not_positive(field):
    values = {"fin": FIN, "kd": 1.2e-9, "c": 1.5e-12, "f_pole": 300e6} | {field: 0.0}
    with pytest.raises(ValueError):
        dsampled.LineLoop(**values)


def test_loop_rejects_a_delay_past_one_cycle():
    with pytest.raises(ValueError):
        dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12, t_delay=PERIOD)


def test_step_response_rejects_a_start_that_is_not_finite():
    loop = dsampled.LineLoop(fin=FIN, kd=1.2e-9, c=1.5e-12)
    with pytest.raises(ValueError):
        dsampled.step_response(loop, straight_curve(), 3, math.nan)
