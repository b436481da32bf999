import math
import re

import numpy as np
import pytest

import regulator
import supply


def ring(frequency, stop=10e-9, step=2e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * math.pi * frequency * time + 0.3)


# FREQUENCY AND SHIFT

def test_window_frequency_reads_a_known_sine():
    time, signal = ring(3.2e9)
    assert supply.window_frequency(time, signal, 2e-9, 6e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_window_frequency_sees_only_its_window():
    time = np.arange(0, 10e-9, 1e-12)
    phase = np.where(time < 5e-9, 3e9 * time, 3e9 * 5e-9 + 3.3e9 * (time - 5e-9))
    signal = np.sin(2 * math.pi * phase)
    assert supply.window_frequency(time, signal, 1e-9, 4.9e-9) == pytest.approx(3e9, rel=1e-3)
    assert supply.window_frequency(time, signal, 5.1e-9, 9.9e-9) == pytest.approx(3.3e9, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (2e-9, 11e-9), (2e-9, 2.5e-9)])
def test_window_frequency_refuses_a_window_it_cannot_read(start, stop):
    time, signal = ring(3e9)
    with pytest.raises(supply.MeasurementError):
        supply.window_frequency(time, signal, start, stop)


def test_window_frequency_refuses_a_garbled_waveform():
    time, signal = ring(3e9)
    signal[100] = np.nan
    with pytest.raises(supply.MeasurementError):
        supply.window_frequency(time, signal, 1e-9, 5e-9)
    with pytest.raises(supply.MeasurementError):
        supply.window_frequency(time[:-1], signal, 1e-9, 5e-9)


@pytest.mark.parametrize("stepped", [[3.003e9, 2.994e9], [2.994e9, 3.003e9]])
def test_shift_takes_the_larger_shift_in_either_order(stepped):
    assert supply.shift_pct(3e9, stepped) == pytest.approx(0.2)


def test_shift_is_positive_for_a_rise():
    assert supply.shift_pct(3e9, [3.006e9, 3.0015e9]) == pytest.approx(0.2)


@pytest.mark.parametrize("nominal, stepped", [(0.0, [3e9]), (3e9, []), (3e9, [-3e9])])
def test_shift_refuses_missing_or_bad_frequencies(nominal, stepped):
    with pytest.raises(supply.MeasurementError):
        supply.shift_pct(nominal, stepped)


def test_drift_reads_a_chirp_and_not_a_steady_ring():
    time = np.arange(0, 8e-9, 1e-12)
    chirp = np.sin(2 * math.pi * (3e9 * time + 0.5 * 3e9 * 0.01 / 8e-9 * time ** 2))
    assert supply.drift_pct(time, chirp, 0, 8e-9) == pytest.approx(0.5, rel=0.1)
    steady_time, steady = ring(3e9, stop=8e-9)
    assert supply.drift_pct(steady_time, steady, 0, 8e-9) < 0.01


def test_repeated_times_keep_the_last_row_and_backward_time_fails():
    table = [[0, 1], [1e-9, 2], [1e-9, 3], [2e-9, 4]]
    assert supply.distinct_times(table).tolist() == [[0, 1], [1e-9, 3], [2e-9, 4]]
    with pytest.raises(supply.MeasurementError):
        supply.distinct_times([[0, 1], [2e-9, 2], [1e-9, 3]])
    with pytest.raises(supply.MeasurementError):
        supply.distinct_times([[0], [1e-9], [2e-9]])


# REGULATOR MEASUREMENTS

def test_noise_average_of_a_flat_density_is_that_density():
    frequency = np.geomspace(1e5, 1e9, 200)
    assert regulator.noise_average(frequency, np.full(200, 5e-9)) == pytest.approx(5e-9, rel=1e-9)


def test_noise_average_is_an_rms_over_linear_frequency():
    frequency = np.geomspace(1e5, 1e9, 4001)
    density = np.where(frequency < 63e6, 3e-9, 6e-9)
    expected = math.sqrt((9e-18 * 62e6 + 36e-18 * 62e6) / 124e6)
    assert regulator.noise_average(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_noise_average_refuses_a_short_or_garbled_spectrum():
    frequency = np.geomspace(2e6, 1e9, 50)
    with pytest.raises(regulator.MeasurementError):
        regulator.noise_average(frequency, np.full(50, 5e-9))
    frequency = np.geomspace(1e5, 1e9, 50)
    density = np.full(50, 5e-9)
    density[10] = np.inf
    with pytest.raises(regulator.MeasurementError):
        regulator.noise_average(frequency, density)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert regulator.window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(regulator.MeasurementError):
        regulator.window_mean(time, 2 * time, 0.5, 1.5)


def test_moving_mean_removes_the_ripple():
    time = np.arange(0, 10e-9, 1e-12)
    value = 0.45 + 0.02 * np.sin(2 * math.pi * 3e9 * time)
    grid, smooth = regulator.moving_mean(time, value, 1 / 3e9)
    assert np.max(np.abs(smooth - 0.45)) < 1e-4
    assert grid[0] >= time[0] and grid[-1] <= time[-1]


@pytest.mark.parametrize("before, after", [(0.45, 0.46), (0.46, 0.45)])
def test_step_pole_of_a_first_order_step_in_either_direction(before, after):
    tau, start = 1e-9, 2e-9
    time = np.linspace(0, 10e-9, 5001)
    value = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    assert regulator.step_pole_hz(time, value, start, before, after) == pytest.approx(1 / (2 * math.pi * tau), rel=5e-3)


def test_step_pole_refuses_a_response_that_never_arrives():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(regulator.MeasurementError):
        regulator.step_pole_hz(time, np.full(101, 0.45), 2e-9, 0.45, 0.46)
    with pytest.raises(regulator.MeasurementError):
        regulator.step_pole_hz(time, np.full(101, 0.45), 2e-9, 0.45, 0.45)


def test_rejection_from_a_supply_step():
    assert regulator.rejection_db(0.035, 0.0005) == pytest.approx(36.90, abs=0.01)
    assert regulator.rejection_db(-0.035, 0.0005) == pytest.approx(36.90, abs=0.01)
    with pytest.raises(regulator.MeasurementError):
        regulator.rejection_db(0.0, 0.001)


def test_drift_reads_halves_of_a_slow_ring():
    time, signal = ring(1.2e9, stop=6.1e-9)
    assert supply.drift_pct(time, signal, 2e-9, 6e-9) < 0.01
    with pytest.raises(supply.MeasurementError):
        supply.drift_pct(time, signal, 2e-9, 3e-9)


def synthetic_run(up_shift=0.001, down_shift=-0.002, psrr_db=40.0, tau=1e-9):
    """A bench record with known shifts, supply rejection and regulator time constant."""
    time = np.linspace(0, supply.STOP, round(supply.STOP / 1e-12) + 1)
    vdd = 0.7
    rail = np.where(time < supply.T_UP, vdd, np.where(time < supply.T_DOWN, vdd * 1.05, vdd * 0.95))
    frequency = 3e9 * np.where(time < supply.T_UP, 1, np.where(time < supply.T_DOWN, 1 + up_shift, 1 + down_shift))
    phase = np.cumsum(frequency) * (time[1] - time[0])
    ring_signal = np.sin(2 * math.pi * phase)
    vreg = 0.45 + (rail - vdd) * 10 ** (-psrr_db / 20)
    after = time >= supply.T_CTL
    vreg = vreg + np.where(after, supply.VCTRL_STEP * (1 - np.exp(-(time - supply.T_CTL) / tau)), 0.0)
    current = np.full_like(time, 3e-3)
    return np.column_stack([time, ring_signal, vreg, rail, current]), vdd


@pytest.mark.parametrize("up_shift, down_shift", [(0.001, -0.002), (-0.002, 0.001)])
def test_measure_reads_a_known_record(up_shift, down_shift):
    table, vdd = synthetic_run(up_shift, down_shift)
    result = supply.measure(table, vdd)
    assert result["shift_pct"] == pytest.approx(0.2, rel=0.02)
    assert result["shift_up_pct"] == pytest.approx(up_shift * 100, rel=0.05)
    assert result["psrr_db"] == pytest.approx(40.0, abs=0.2)
    assert result["reg_pole_mhz"] == pytest.approx(1e3 / (2 * math.pi), rel=0.05)
    assert result["ring_ma"] == pytest.approx(3.0)


def test_measure_fails_on_a_record_that_stops_early():
    table, vdd = synthetic_run()
    with pytest.raises((supply.MeasurementError, regulator.MeasurementError)):
        supply.measure(table[table[:, 0] < supply.T_CTL], vdd)


# DECK

def test_the_deck_holds_vctrl_at_the_tap_it_is_given(tmp_path):
    supply.prepare("ss", tmp_path, supply.MAX_STEP, 0.4285)
    params = (tmp_path / "params.inc").read_text()
    assert ".param vctrl=0.428500 " in params
    assert "v(vreg)=0.428500" in params
    assert "0.45" not in params
    # the snapshot scales with the held level: p0 starts at 0.5 + 0.5*sin(pi/8) of it
    assert f"v(p0)={0.4285 * (0.5 + 0.5 * math.sin(math.pi / 8)):.4f}" in params
    supply.prepare("ff", tmp_path, supply.MAX_STEP, 0.4735)
    assert ".param vctrl=0.473500 " in (tmp_path / "params.inc").read_text()


def test_every_load_output_carries_its_diffusion_and_wire():
    deck = supply.DECK.read_text()
    outputs = re.findall(r"(?m)^Xload_\w+ 0 vdd \w+ (\w+) INVx1_ASAP7_75t_L$", deck)
    assert len(outputs) == 5
    for name in outputs:
        assert re.search(rf"(?m)^C\w+ {name} 0 {{6\*cjfin\+cwire}}$", deck)
