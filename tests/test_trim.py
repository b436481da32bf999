import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402
import trimsearch  # noqa: E402


def comparator(threshold, trials=None):
    """DN too weak at every code up to threshold."""
    def decide(code):
        if trials is not None:
            trials.append(code)
        return code <= threshold
    return decide


# SEARCH
def test_threshold_19_gives_19_msb_first():
    trials = []
    assert trimsearch.binary_search(comparator(19, trials)) == (19, False)
    assert trials == [16, 24, 20, 18, 19]


@pytest.mark.parametrize("threshold", range(0, 31))
def test_every_inner_threshold_is_found(threshold):
    assert trimsearch.binary_search(comparator(threshold)) == (threshold, False)


def test_top_end_is_pinned():
    assert trimsearch.binary_search(comparator(31)) == (31, True)
    assert trimsearch.binary_search(lambda code: True) == (31, True)


def test_bottom_end_checks_code_zero():
    trials = []
    assert trimsearch.binary_search(comparator(0, trials)) == (0, False)
    assert trials == [16, 8, 4, 2, 1, 0]
    assert trimsearch.binary_search(comparator(-1)) == (0, True)


def test_inverted_comparator_does_not_give_the_threshold():
    code, _ = trimsearch.binary_search(lambda code: not code <= 19)
    assert code != 19


@pytest.mark.parametrize("garbled", [None, "1", 1, 0.0])
def test_garbled_decision_fails(garbled):
    with pytest.raises(TypeError):
        trimsearch.binary_search(lambda code: garbled)


# COMPARATOR READING
def test_decision_levels():
    assert trimsearch.decision(0.70, 0.70) is True
    assert trimsearch.decision(0.01, 0.70) is False


@pytest.mark.parametrize("level", [None, 0.35, 2.0, -0.5])
def test_unresolved_or_missing_level_fails(level):
    with pytest.raises(spicerun.SimulationError):
        trimsearch.decision(level, 0.70)


# CODE BITS
def test_code_bits_lsb_first():
    assert pumpdeck.code_bits(19) == [1, 1, 0, 0, 1]
    assert pumpdeck.code_bits(0) == [0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 32, "5", 2.0, True])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        pumpdeck.code_bits(code)


# SETTLING
def exponential(target, tau, rising=True, points=4001, stop=1e-6):
    times = [stop * index / (points - 1) for index in range(points)]
    if rising:
        values = [target * (1 - math.exp(-moment / tau)) for moment in times]
    else:
        values = [target + 0.3 * math.exp(-moment / tau) for moment in times]
    return times, values


def test_settling_of_rising_exponential():
    times, values = exponential(0.55, 100e-9)
    expected = 100e-9 * math.log(0.55 / 5e-3)
    assert pumpdeck.settling_time(times, values, 0.55) == pytest.approx(expected, rel=0.01)


def test_settling_of_falling_exponential():
    times, values = exponential(0.35, 50e-9, rising=False)
    expected = 50e-9 * math.log(0.3 / 5e-3)
    assert pumpdeck.settling_time(times, values, 0.35) == pytest.approx(expected, rel=0.01)


def test_settling_takes_the_last_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.45, 0.45, 0.40, 0.45, 0.45]
    assert pumpdeck.settling_time(times, values, 0.45) == 4.0


def test_unsettled_waveform_gives_none():
    times, values = exponential(0.55, 1e-6)
    assert pumpdeck.settling_time(times, values, 0.55) is None


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        pumpdeck.settling_time([0.0, 1.0], [0.1], 0.45)
    with pytest.raises(ValueError):
        pumpdeck.settling_time([], [], 0.45)
