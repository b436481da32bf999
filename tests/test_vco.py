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


# POWER

def test_power_of_a_steady_current():
    time = np.linspace(0, 1e-9, 101)
    assert vco.mean_power_mw(time, np.full_like(time, -4e-3), 0.7) == pytest.approx(2.8)


def test_power_averages_a_pulsed_current_over_its_window():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.25e-9, -8e-3, 0.0)
    assert vco.mean_power_mw(time, current, 0.7) == pytest.approx(1.4, rel=1e-2)


def test_power_sign_follows_the_branch_current():
    time = np.linspace(0, 1e-9, 11)
    assert vco.mean_power_mw(time, np.full_like(time, 1e-3), 0.7) < 0


@pytest.mark.parametrize("time, current", [
    ([0.0], [1e-3]),
    ([0.0, 1e-9], [1e-3]),
    ([0.0, 1e-9], [np.nan, 1e-3]),
    ([1e-9, 1e-9], [1e-3, 1e-3]),
])
def test_power_rejects_short_garbled_or_empty_windows(time, current):
    with pytest.raises(vco.MeasurementError):
        vco.mean_power_mw(time, current, 0.7)


# STEP CAP

def fake_runs(collapses):
    """A stand-in for spicerun.run that collapses the first runs, then writes a 2 GHz ring."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        folder = Path(folder)
        if len(decks) <= collapses:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise spicerun.SimulationError("timestep too small")
        time = np.arange(0.0, 4e-9, 1e-12)
        rows = ["time v(p0)-v(p4) v(vreg) v(xreg.gate) i(vdd)"]
        rows += [f"{t:.6e} {0.4 * np.sin(2 * np.pi * 2e9 * t):.6e} 0.45 0.2 -3e-3" for t in time]
        (folder / "wave.txt").write_text("\n".join(rows) + "\n")
        return {}

    return run, decks


def test_a_collapse_halves_the_cap_for_the_rest_of_the_sweep(tmp_path, monkeypatch):
    run, decks = fake_runs(collapses=1)
    monkeypatch.setattr(vco.spicerun, "run", run)
    caps = {}
    ghz, _, _ = vco.measure("tt", 3, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", caps=caps)
    assert ghz == pytest.approx(2.0, rel=1e-3)
    assert caps["step"] == pytest.approx(vco.MAX_STEP_S / 2)
    vco.measure("tt", 4, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", caps=caps)
    assert len(decks) == 3
    assert f".tran {vco.MAX_STEP_S / 2:.4g} " in decks[-1]


def test_a_point_that_keeps_collapsing_fails(tmp_path, monkeypatch):
    run, _ = fake_runs(collapses=10)
    monkeypatch.setattr(vco.spicerun, "run", run)
    with pytest.raises(spicerun.SimulationError):
        vco.measure("tt", 3, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", caps={})
