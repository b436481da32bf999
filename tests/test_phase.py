import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import phase  # noqa: E402

CASES = ROOT / "tests" / "cases"
TREF = 4e-9
VDD = 0.7


def square_wave(delays, edge=15e-12, high=VDD):
    """Piecewise-linear 50% clock with one rising edge per cycle at k*TREF + delays[k] (edge start)."""
    time, voltage = [0.0], [0.0]
    for k, delay in enumerate(delays):
        rise = (k + 0.5) * TREF + delay
        fall = rise + TREF / 2
        time += [rise, rise + edge, fall, fall + edge]
        voltage += [0.0, high, high, 0.0]
    return np.array(time), np.array(voltage)


def edges_for(delays):
    time, voltage = square_wave(delays)
    return phase.rising_edges(time, voltage, VDD / 2)


# EDGES

def test_rising_edge_interpolates_mid_swing():
    time, voltage = square_wave([0.0, 3e-12])
    edges = phase.rising_edges(time, voltage, VDD / 2)
    assert edges == pytest.approx([0.5 * TREF + 7.5e-12, 1.5 * TREF + 10.5e-12], abs=1e-15)


def test_ringing_near_threshold_is_one_edge():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-12
    voltage = np.array([0.0, 0.36, 0.34, 0.7, 0.7, 0.0, 0.7])
    assert len(phase.rising_edges(time, voltage, VDD / 2)) == 2


def test_rising_edges_reject_nan_and_backward_time():
    time, voltage = square_wave([0.0] * 3)
    voltage[3] = np.nan
    with pytest.raises(ValueError):
        phase.rising_edges(time, voltage, VDD / 2)
    with pytest.raises(ValueError):
        phase.rising_edges(time[::-1], square_wave([0.0] * 3)[1], VDD / 2)


# STATIC PHASE ERROR AND LOCK

def test_fb_lagging_7ps_is_positive():
    t_ref = edges_for([0.0] * 60)
    t_fb = edges_for([7e-12] * 60)
    figures = phase.lock_figures(t_ref, t_fb)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["spe_sign"] == 1
    assert abs(figures["drift_ps_per_cycle"]) < 1e-3


def test_edges_as_plain_lists():
    figures = phase.lock_figures(list(edges_for([0.0] * 45)), list(edges_for([7e-12] * 45)))
    assert figures["spe_ps"] == pytest.approx(7.0, abs=0.01)


def test_fb_leading_7ps_is_negative():
    figures = phase.lock_figures(edges_for([7e-12] * 60), edges_for([0.0] * 60))
    assert figures["spe_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["spe_sign"] == -1


def test_only_the_last_window_counts():
    # a settling transient before the window must not move the figures
    delays = [200e-12 * 0.8 ** k + 3e-12 for k in range(30)] + [3e-12] * 45
    figures = phase.lock_figures(edges_for([0.0] * 75), edges_for(delays))
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("slope", [1e-12, -1e-12, 0.6e-12, -0.6e-12])
def test_drifting_error_is_not_locked(slope):
    delays = [20e-12 + slope * k for k in range(60)]
    figures = phase.lock_figures(edges_for([0.0] * 60), edges_for(delays))
    assert figures["locked"] == 0
    assert figures["drift_ps_per_cycle"] == pytest.approx(slope * 1e12, rel=1e-3)


def test_drift_just_inside_the_limit_stays_locked():
    delays = [5e-12 + 0.4e-12 * k for k in range(60)]
    figures = phase.lock_figures(edges_for([0.0] * 60), edges_for(delays))
    assert figures["locked"] == 1
    assert figures["drift_ps_per_cycle"] == pytest.approx(0.4, rel=1e-3)


def test_error_beyond_an_eighth_of_a_cycle_is_not_locked():
    t_ref = edges_for([0.0] * 60)
    assert phase.lock_figures(t_ref, edges_for([480e-12] * 60))["locked"] == 1
    assert phase.lock_figures(t_ref, edges_for([520e-12] * 60))["locked"] == 0


def test_missing_fb_edge_is_not_locked():
    t_ref = edges_for([0.0] * 60)
    t_fb = np.delete(edges_for([5e-12] * 60), 45)
    assert phase.lock_figures(t_ref, t_fb)["locked"] == 0


def test_extra_fb_edge_is_not_locked():
    t_ref = edges_for([0.0] * 60)
    t_fb = np.sort(np.append(edges_for([5e-12] * 60), 45.5 * TREF))
    assert phase.lock_figures(t_ref, t_fb)["locked"] == 0


def test_fb_stopping_before_the_record_ends_is_not_locked():
    t_ref = edges_for([0.0] * 60)
    t_fb = edges_for([5e-12] * 55)
    assert phase.lock_figures(t_ref, t_fb, t_stop=60.5 * TREF)["locked"] == 0


def test_short_record_fails():
    with pytest.raises(ValueError):
        phase.lock_figures(edges_for([0.0] * 30), edges_for([5e-12] * 30))


@pytest.mark.parametrize("which", ["ref", "fb"])
def test_garbled_edges_fail(which):
    t_ref, t_fb = edges_for([0.0] * 60), edges_for([5e-12] * 60)
    bad = (t_ref if which == "ref" else t_fb).copy()
    bad[[10, 11]] = bad[[11, 10]]
    with pytest.raises(ValueError):
        phase.lock_figures(bad if which == "ref" else t_ref, bad if which == "fb" else t_fb)
    bad = (t_ref if which == "ref" else t_fb).copy()
    bad[20] = np.nan
    with pytest.raises(ValueError):
        phase.lock_figures(bad if which == "ref" else t_ref, bad if which == "fb" else t_fb)


def test_empty_fb_fails():
    with pytest.raises(ValueError):
        phase.lock_figures(edges_for([0.0] * 60), [])


# WRDATA FILES

@pytest.mark.parametrize("name", ["phase_lag_7ps.txt", "phase_lag_7ps_pairs.txt"])
def test_ngspice_file_gives_7ps_lag(name):
    figures = phase.measure_lock(CASES / name, VDD, window=8)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["spe_sign"] == 1


def test_ngspice_file_names_and_columns():
    time, columns, names = phase.read_wrdata(CASES / "phase_lag_7ps.txt")
    assert names == ["v(ref)", "v(fb)"]
    assert len(columns) == 2 and len(time) == len(columns[0])
    _, paired, unnamed = phase.read_wrdata(CASES / "phase_lag_7ps_pairs.txt")
    assert len(paired) == 2 and unnamed is None


def test_ngspice_file_too_short_for_window_fails():
    with pytest.raises(ValueError):
        phase.measure_lock(CASES / "phase_lag_7ps.txt", VDD, window=40)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        phase.read_wrdata(CASES / "phase_garbled.txt")
    with pytest.raises(ValueError):
        phase.read_wrdata(CASES / "phase_nan.txt")
    with pytest.raises(ValueError):
        phase.read_wrdata(tmp_path / "absent.txt")
    header_only = tmp_path / "header.txt"
    header_only.write_text(" time  v(ref)  v(fb)\n")
    with pytest.raises(ValueError):
        phase.read_wrdata(header_only)


# FREQUENCY AND POWER

def test_frequency_of_reference_edges():
    edges = edges_for([0.0] * 20)
    assert phase.frequency(edges) == pytest.approx(250e6, rel=1e-9)
    assert phase.frequency(edges[::2]) == pytest.approx(125e6, rel=1e-9)
    with pytest.raises(ValueError):
        phase.frequency(edges[:1])


def test_power_is_time_weighted_and_positive_when_drawn():
    # 2 mA for the first half in two samples, nothing for the second half in many
    time = np.concatenate([[0.0, 4.999e-9], np.linspace(5.001e-9, 10e-9, 500)])
    current = np.where(time < 5e-9, -2e-3, 0.0)
    drawn = phase.power(time, 0.7, current, 0.0, 10e-9)
    assert drawn == pytest.approx(0.7e-3, rel=1e-3)
    assert phase.power(time, 0.7, -current, 0.0, 10e-9) == pytest.approx(-0.7e-3, rel=1e-3)
    assert phase.power(time, 0.7, current, 5.5e-9, 10e-9) == pytest.approx(0.0, abs=1e-12)


def test_power_window_outside_record_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        phase.power(time, 0.7, -1e-3 * np.ones(11), 5e-9, 20e-9)


# MODEL AGREEMENT

def decaying(scale=1.0, settled=0.0, cycles=60):
    k = np.arange(cycles)
    return 40e-12 * scale * np.exp(-k / 8) * np.cos(k / 6) + settled


def test_identical_records_agree():
    assert phase.model_error_pct(decaying(), decaying(), 40e-12) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 1.1), (1.1, 1.0)])
def test_gain_gap_of_a_tenth_is_ten_percent(first, second):
    gap = phase.model_error_pct(decaying(first), decaying(second), 40e-12)
    assert gap == pytest.approx(10.0, abs=0.05)


def test_own_settled_values_are_removed():
    assert phase.model_error_pct(decaying(), decaying(settled=6e-12), 40e-12) == pytest.approx(0.0, abs=1e-6)


def test_shifted_record_disagrees():
    assert phase.model_error_pct(decaying(), np.roll(decaying(), 2), 40e-12) > 20


def test_agreement_needs_clean_records():
    with pytest.raises(ValueError):
        phase.model_error_pct(decaying(cycles=12), decaying(), 40e-12)
    bad = decaying()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        phase.model_error_pct(decaying(), bad, 40e-12)
    with pytest.raises(ValueError):
        phase.model_error_pct(decaying(), decaying(), 0.0)


def test_repeated_time_stamps_keep_the_last_sample(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("0 0.0\n1e-12 0.1\n1e-12 0.2\n2e-12 0.3\n")
    time, (column,), _ = phase.read_wrdata(path)
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(column) == [0.0, 0.2, 0.3]


def test_backward_time_in_a_file_fails(tmp_path):
    path = tmp_path / "backward.txt"
    path.write_text("0 0.0\n2e-12 0.1\n1e-12 0.2\n3e-12 0.3\n")
    with pytest.raises(ValueError):
        phase.read_wrdata(path)


def exponential(rate, cycles=80):
    return 40e-12 * np.exp(-rate * np.arange(cycles) / 8)


def test_half_time_of_an_exponential():
    assert phase.half_time(exponential(1.0)) == pytest.approx(8 * np.log(2), rel=0.02)


def test_half_time_ignores_the_settled_value():
    assert phase.half_time(exponential(1.0) + 9e-12) == pytest.approx(8 * np.log(2), rel=0.02)


@pytest.mark.parametrize("first, second", [(1.0, 1.7), (1.7, 1.0)])
def test_bandwidth_gap_of_1p7_fails_agreement(first, second):
    # the worst gap alone reads about 19% here
    assert phase.rate_gap_pct(exponential(first), exponential(second)) == pytest.approx(70, abs=3)
    assert phase.model_error_pct(exponential(first), exponential(second), 40e-12) == pytest.approx(70, abs=3)


def test_half_time_needs_a_clean_step():
    with pytest.raises(ValueError):
        phase.half_time(np.zeros(30))
    with pytest.raises(ValueError):
        phase.half_time(exponential(1.0, cycles=12))
    garbled = exponential(1.0)
    garbled[3] = np.inf
    with pytest.raises(ValueError):
        phase.half_time(garbled)
