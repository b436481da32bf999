import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "aids"))
import bias_check  # noqa: E402
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU = 10e-9


def charging(tau, start=0.0, final=1.0, stop=400e-9, points=4001):
    time = np.linspace(0.0, stop, points)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


# LEVEL AND SAMPLE
def test_level_is_the_time_weighted_mean():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    assert bias_check.level(time, value, 0.0, 2.0) == pytest.approx(1.0)
    assert bias_check.level(time, value, 1.5, 3.0) == pytest.approx(2.0)


def test_sample_interpolates():
    assert bias_check.sample([0.0, 2.0], [0.0, 0.9], 1.0) == pytest.approx(0.45)


def test_window_outside_waveform_fails():
    with pytest.raises(ValueError):
        bias_check.level([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(ValueError):
        bias_check.sample([0.0, 1.0], [1.0, 1.0], -0.1)


# CROSSING
def test_crossing_tells_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert bias_check.crossing(time, value, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert bias_check.crossing(time, value, 0.5, 0.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        bias_check.crossing(time, value, 0.5, 1.0, rising=True)


# SETTLING
def test_settle_time_of_a_charging_curve():
    time, value = charging(TAU)
    expected = TAU * np.log(20)
    assert bias_check.settle_time(time, value, 0.0, time[-1], 1.0, 0.05) == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_from_start():
    time, value = charging(TAU, start=100e-9)
    expected = TAU * np.log(50)
    assert bias_check.settle_time(time, value, 100e-9, time[-1], 1.0, 0.02) == pytest.approx(expected, rel=0.01)


def test_settle_time_from_above():
    time, value = charging(TAU)
    overshoot = 2.0 - value
    assert bias_check.settle_time(time, overshoot, 0.0, time[-1], 1.0, 0.05) == pytest.approx(TAU * np.log(20), rel=0.01)


def test_unsettled_waveform_fails():
    time, value = charging(TAU, stop=20e-9, points=201)
    with pytest.raises(ValueError):
        bias_check.settle_time(time, value, 0.0, time[-1], 1.0, 0.02)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_startup_time_takes_the_slower_output(order):
    time, fast = charging(TAU)
    _, slow = charging(2 * TAU)
    waves = {"fast": fast, "slow": slow}
    ordered = {name: waves[name] for name in order}
    finals = {name: 1.0 for name in order}
    result = bias_check.startup_time(time, ordered, 0.0, time[-1], finals, 0.05)
    assert result == pytest.approx(2 * TAU * np.log(20), rel=0.01)


def test_startup_time_needs_a_final_for_every_output():
    time, value = charging(TAU)
    with pytest.raises(ValueError):
        bias_check.startup_time(time, {"icp": value, "ireg": value}, 0.0, time[-1], {"icp": 1.0}, 0.05)


# GARBLED INPUT
def test_empty_or_unequal_input_fails():
    with pytest.raises(ValueError):
        bias_check.level([], [], 0.0, 1.0)
    with pytest.raises(ValueError):
        bias_check.level([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        bias_check.level([0.0, 1.0], [0.0, np.nan], 0.0, 1.0)


def test_garbled_wave_file_fails():
    with pytest.raises(spicerun.SimulationError):
        bias_check.load(CASES / "bias_wave_garbled.txt")
    with pytest.raises(ValueError):
        bias_check.load(CASES / "bias_wave_short.txt")
    with pytest.raises(spicerun.SimulationError):
        bias_check.load(CASES / "no_such_wave.txt")


# WHOLE TIMELINE
def synthetic_run(vdd=0.7):
    """Outputs settle 10 ns after the ramp and after the enable edge, with each tap in its own slot."""
    time = np.linspace(0.0, bias_check.STOP, 25001)
    on = (time < bias_check.DISABLE) | (time >= bias_check.ENABLE)
    since = np.where(time < bias_check.ENABLE, time, time - bias_check.ENABLE)
    shape = np.where(on, 1 - np.exp(-since / TAU), 0.0)
    icp = 10e-6 * shape + np.where(on, 0.0, 1e-9)
    ireg = 9e-6 * shape
    vtap = np.full_like(time, 0.45)
    vtap[(time >= bias_check.TAP_ENDS["vmid_v"]) & (time < bias_check.TAP_ENDS["vlow_v"])] = 0.35
    vtap[(time >= bias_check.TAP_ENDS["vlow_v"]) & (time < bias_check.TAP_ENDS["vhigh_v"])] = 0.55
    enable = np.where(on, vdd, 0.0)
    supply = 30e-6 * shape
    return np.column_stack([time, icp, ireg, vtap, enable, supply, np.full_like(time, vdd)])


def test_measure_on_a_known_run():
    result = bias_check.measure(synthetic_run(), 0.7)
    assert result["icp_ua"] == pytest.approx(10.0, rel=1e-3)
    assert result["ireg_ua"] == pytest.approx(9.0, rel=1e-3)
    assert result["supply_ua"] == pytest.approx(30.0, rel=1e-3)
    assert result["vmid_v"] == pytest.approx(0.45)
    assert result["vlow_v"] == pytest.approx(0.35)
    assert result["vhigh_v"] == pytest.approx(0.55)
    assert result["icp_off_na"] == pytest.approx(1.0, rel=1e-3)
    assert result["ireg_off_na"] == pytest.approx(0.0, abs=1e-6)
    assert result["startup_ns"] == pytest.approx(TAU * np.log(50) * 1e9, rel=0.02)
    assert bias_check.failures(result, 0.7) == []


def test_failures_flags_a_swapped_tap_and_a_low_current():
    result = bias_check.measure(synthetic_run(), 0.7)
    result["vlow_v"], result["vhigh_v"] = result["vhigh_v"], result["vlow_v"]
    result["icp_ua"] /= 2
    found = " ".join(bias_check.failures(result, 0.7))
    assert "vlow_v" in found and "vhigh_v" in found and "icp_ua" in found


def test_taps_are_judged_against_the_supply_ratio():
    result = bias_check.measure(synthetic_run(), 0.7)
    assert any("vmid_v" in text for text in bias_check.failures(result, 0.665))
