import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

import buf_dr5  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 0.5e-12


def trapezoid(rises, falls, period=400e-12, swing=0.7, delay=50e-12):
    """A clock with one 0-100% rise and fall time per cycle, sampled every STEP."""
    corners = [(0.0, 0.0)]
    for cycle, (rise, fall) in enumerate(zip(rises, falls)):
        start = delay + cycle * period
        corners += [(start, 0.0), (start + rise, swing),
                    (start + period / 2, swing), (start + period / 2 + fall, 0.0)]
    stop = delay + len(rises) * period
    corners.append((stop, 0.0))
    time, values = [], []
    count = int(round(stop / STEP))
    segment = 0
    for index in range(count + 1):
        now = index * STEP
        while segment < len(corners) - 2 and corners[segment + 1][0] <= now:
            segment += 1
        (t0, v0), (t1, v1) = corners[segment], corners[segment + 1]
        fraction = 0.0 if t1 == t0 else min(max((now - t0) / (t1 - t0), 0.0), 1.0)
        time.append(now)
        values.append(v0 + fraction * (v1 - v0))
    return time, values


# EDGES

def test_rise_and_fall_of_a_known_clock():
    time, values = trapezoid([10e-12] * 5, [30e-12] * 5)
    figures = buf_dr5.clock_figures(time, values, 0.7)
    assert figures["toggles"]
    assert figures["rise"] == pytest.approx(6e-12, abs=0.2e-12)
    assert figures["fall"] == pytest.approx(18e-12, abs=0.2e-12)
    assert figures["frequency"] == pytest.approx(2.5e9, rel=1e-3)


@pytest.mark.parametrize("order", [[6e-12, 20e-12], [20e-12, 6e-12]])
def test_worst_rise_whichever_edge_comes_first(order):
    rises = order + [10e-12] * 3
    time, values = trapezoid(rises, [10e-12] * 5)
    assert buf_dr5.clock_figures(time, values, 0.7)["rise"] == pytest.approx(12e-12, abs=0.2e-12)


@pytest.mark.parametrize("order", [[6e-12, 20e-12], [20e-12, 6e-12]])
def test_worst_fall_whichever_edge_comes_first(order):
    falls = order + [10e-12] * 3
    time, values = trapezoid([10e-12] * 5, falls)
    assert buf_dr5.clock_figures(time, values, 0.7)["fall"] == pytest.approx(12e-12, abs=0.2e-12)


def test_small_swing_does_not_count_as_toggling():
    time, values = trapezoid([10e-12] * 5, [10e-12] * 5, swing=0.4)
    figures = buf_dr5.clock_figures(time, values, 0.7)
    assert not figures["toggles"]
    assert figures["frequency"] == 0.0


def test_flat_line_does_not_toggle():
    time = [index * STEP for index in range(1000)]
    assert not buf_dr5.clock_figures(time, [0.7] * 1000, 0.7)["toggles"]


# DELAY

def test_delay_has_sign_and_size():
    time, early = trapezoid([10e-12] * 5, [10e-12] * 5, delay=50e-12)
    _, late = trapezoid([10e-12] * 5, [10e-12] * 5, delay=150e-12)
    late = late[:len(early)]
    assert buf_dr5.mean_delay(time, early, 0.35, late, 0.35) == pytest.approx(100e-12, abs=0.5e-12)
    assert buf_dr5.mean_delay(time, late, 0.35, early, 0.35) == pytest.approx(300e-12, abs=0.5e-12)


# BAD INPUT

def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        buf_dr5.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True)


def test_empty_input_fails():
    with pytest.raises(ValueError):
        buf_dr5.clock_figures([], [], 0.7)


def test_no_following_edge_fails():
    time, values = trapezoid([10e-12] * 2, [10e-12] * 2)
    with pytest.raises(ValueError):
        buf_dr5.mean_delay(time, values, 0.35, [0.0] * len(values), 0.35)


def test_garbled_waves_fail():
    with pytest.raises(spicerun.SimulationError):
        buf_dr5.load_waves(CASES / "buf_waves_garbled.txt", 0.0)


def test_missing_probe_column_fails():
    with pytest.raises(spicerun.SimulationError):
        buf_dr5.load_waves(CASES / "buf_waves_short.txt", 0.0)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        buf_dr5.load_waves(tmp_path / "waves.txt", 0.0)
