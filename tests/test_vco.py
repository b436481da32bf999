import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

import vco  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sine(hertz, stop=5e-9, step=1e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, 0.4 * np.sin(2 * np.pi * hertz * time + phase)


# FREQUENCY

def test_frequency_of_a_sine():
    time, signal = sine(3.2e9)
    assert vco.frequency(time, signal) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_uses_the_last_periods():
    time = np.arange(0.0, 6e-9, 1e-12)
    settling = np.where(time < 3e-9, 2e9 * time, 2e9 * 3e-9 + 3e9 * (time - 3e-9))
    signal = np.sin(2 * np.pi * settling)
    assert vco.frequency(time, signal, periods=4) == pytest.approx(3e9, rel=1e-3)


def test_frequency_ignores_duty_cycle_and_polarity():
    time, signal = sine(2.5e9)
    square = np.where(signal > 0.2, 0.45, -0.45)
    assert vco.frequency(time, square) == pytest.approx(2.5e9, rel=2e-3)
    assert vco.frequency(time, -square) == pytest.approx(2.5e9, rel=2e-3)


def test_frequency_needs_enough_crossings():
    time, signal = sine(1e9, stop=3e-9)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time, signal, periods=6)


def test_frequency_rejects_flat_nan_and_mismatched_input():
    time, signal = sine(3e9)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time, np.full_like(time, 0.2))
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time, broken)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time[:-1], signal)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time[::-1], signal)


def test_garbled_waveform_file_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_vectors(CASES / "vco_garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_vectors(CASES / "vco_missing.txt")


# OVERLAP

def table_of(rows):
    return {(band, vctrl): value for band, vctrl, value in rows}


def test_overlap_known_answer():
    # spans 1.0 and 1.2 GHz; band 1 starts 0.6 GHz below the top of band 0
    table = table_of([(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.4), (1, 0.55, 3.6)])
    assert vco.band_overlap_pct(table, bands=[0, 1]) == pytest.approx(50.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    good = [(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.2), (1, 0.55, 3.2)]
    poor = [(2, 0.35, 3.1), (2, 0.55, 4.1)]
    assert vco.band_overlap_pct(table_of(good + poor), bands=[0, 1, 2]) == pytest.approx(10.0)
    first = [(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.9), (1, 0.55, 3.9)]
    then = [(2, 0.35, 3.1), (2, 0.55, 4.1)]
    assert vco.band_overlap_pct(table_of(first + then), bands=[0, 1, 2]) == pytest.approx(10.0)


def test_overlap_is_negative_for_a_gap():
    table = table_of([(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 3.5), (1, 0.55, 4.5)])
    assert vco.band_overlap_pct(table, bands=[0, 1]) == pytest.approx(-50.0)


def test_overlap_fails_on_missing_or_falling_band():
    table = table_of([(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.4)])
    with pytest.raises(vco.MeasurementError):
        vco.band_overlap_pct(table, bands=[0, 1])
    falling = table_of([(0, 0.35, 3.0), (0, 0.55, 2.0), (1, 0.35, 2.4), (1, 0.55, 3.6)])
    with pytest.raises(vco.MeasurementError):
        vco.band_overlap_pct(falling, bands=[0, 1])


# GAIN

def test_slope_known_answer_and_sign():
    assert vco.slope(3.9, 4.1, 0.02) == pytest.approx(10.0)
    assert vco.slope(4.1, 3.9, 0.02) == pytest.approx(-10.0)
    with pytest.raises(vco.MeasurementError):
        vco.slope(3.9, 4.1, 0.0)


def test_kvco_band_is_the_lowest_that_reaches_the_target():
    table = {(0, 0.45): 3.2, (1, 0.45): 4.3, (2, 0.45): 4.05, (3, 0.45): 5.0}
    assert vco.kvco_band(table, bands=[3, 2, 1, 0]) == 1
    assert vco.kvco_band(table, bands=[0, 1, 2, 3]) == 1
    assert vco.kvco_band({(0, 0.45): 3.0, (1, 0.45): 3.5}, bands=[0, 1]) == 1
    with pytest.raises(vco.MeasurementError):
        vco.kvco_band({(0, 0.45): 3.0}, bands=[0, 1])
