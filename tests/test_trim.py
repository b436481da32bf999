import math
import re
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


# CALIBRATION CYCLE
def edges(deck, source):
    """Times at which a PWL source of the deck starts to move, and the levels it moves to."""
    words = re.search(rf"(?m)^{source} \S+ 0 pwl\(([^)]*)\)", deck).group(1).split()
    points = [(float(moment), float(level)) for moment, level in zip(words[::2], words[1::2])]
    return [(moment, after) for (moment, before), (_, after) in zip(points, points[1:]) if after != before]


@pytest.fixture
def cycle_deck(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return {"cmp": 0.7, "swing_mv": 2.5}

    monkeypatch.setattr(trimsearch, "run_robust", run)
    assert trimsearch.compare("tt", 0.45, 19, tmp_path) == (True, 2.5)
    return decks[0]


def test_replica_integrates_exactly_one_period(cycle_deck):
    # the sources drive the pins through inverters, so cal_rst falls as its source rises
    release = edges(cycle_deck, "Vcal_rst")[0][0]
    (strobe, low), (falls, high) = edges(cycle_deck, "Vcal_clk")
    assert 0 < release < strobe and low == 0 and high > 0
    assert strobe - release == pytest.approx(trimsearch.PERIOD)
    assert falls - strobe == pytest.approx(trimsearch.PERIOD / 2)
    assert re.search(rf"(?m)^meas tran vrep find v\(xcp\.vrep\) at={strobe:g}$", cycle_deck)
    assert re.search(rf"(?m)^meas tran vnow find v\(vctrl\) at={strobe:g}$", cycle_deck)


def test_comparator_is_read_while_strobed_and_the_run_stops_soon_after(cycle_deck):
    (strobe, _), (falls, _) = edges(cycle_deck, "Vcal_clk")
    read = float(re.search(r"(?m)^meas tran cmp find v\(cmp_out\) at=(\S+)$", cycle_deck).group(1))
    stop = float(re.search(r"(?m)^tran 2p (\S+) 0 5p$", cycle_deck).group(1))
    assert read == pytest.approx(strobe + trimsearch.STROBE_READ)
    assert strobe < read < falls
    assert read < stop <= read + 0.2e-9


def test_a_low_comparator_reads_as_strong_dn(monkeypatch, tmp_path):
    monkeypatch.setattr(trimsearch, "run_robust", lambda deck, folder, name: {"cmp": 0.0, "swing_mv": -4.0})
    assert trimsearch.compare("tt", 0.45, 19, tmp_path) == (False, -4.0)


def test_a_missing_comparator_level_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trimsearch, "run_robust", lambda deck, folder, name: {"swing_mv": -4.0})
    with pytest.raises(spicerun.SimulationError):
        trimsearch.compare("tt", 0.45, 19, tmp_path)


def test_a_collapsed_step_is_rerun_with_backward_euler_then_finer(monkeypatch, tmp_path):
    runs = []

    def run(deck, folder, name):
        method = re.search(r"(?m)^\.option (method=.*?) chgtol", deck).group(1)
        cap = re.search(r"(?m)^tran 2p \S+ 0 (\S+)$", deck).group(1)
        runs.append((method, cap))
        if len(runs) < 3:
            raise spicerun.SimulationError("doAnalyses: TRAN:  Timestep too small")
        return {"cmp": 0.0, "swing_mv": 1.0}

    monkeypatch.setattr(trimsearch.spicerun, "run", run)
    assert trimsearch.compare("tt", 0.45, 19, tmp_path) == (False, 1.0)
    assert runs == [("method=trap", "5p"), ("method=trap maxord=1", "5p"), ("method=trap maxord=1", "1p")]


def test_any_other_failure_is_not_rerun(monkeypatch, tmp_path):
    runs = []

    def run(deck, folder, name):
        runs.append(name)
        raise spicerun.SimulationError("error: measure cmp failed")

    monkeypatch.setattr(trimsearch.spicerun, "run", run)
    with pytest.raises(spicerun.SimulationError):
        trimsearch.compare("tt", 0.45, 19, tmp_path)
    assert len(runs) == 1


def test_a_step_that_collapses_every_time_fails(monkeypatch, tmp_path):
    def run(deck, folder, name):
        raise spicerun.SimulationError("Timestep too small")

    monkeypatch.setattr(trimsearch.spicerun, "run", run)
    with pytest.raises(spicerun.SimulationError):
        trimsearch.compare("tt", 0.45, 19, tmp_path)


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


# WALK FROM A GUESS

@pytest.mark.parametrize("threshold", range(-1, 32))
def test_walk_ends_where_the_binary_search_does(threshold):
    expected = trimsearch.binary_search(comparator(threshold))
    for guess in range(32):
        assert trimsearch.flip_search(comparator(threshold), guess) == expected


def test_a_right_guess_takes_two_decisions():
    trials = []
    assert trimsearch.flip_search(comparator(19, trials), 19) == (19, False)
    assert trials == [19, 20]
    trials.clear()
    assert trimsearch.flip_search(comparator(19, trials), 20) == (19, False)
    assert trials == [20, 19]


def test_walk_pins_at_both_ends():
    assert trimsearch.flip_search(lambda code: True, 5) == (31, True)
    assert trimsearch.flip_search(lambda code: False, 5) == (0, True)


def test_guess_outside_the_codes_is_clamped():
    assert trimsearch.flip_search(comparator(3), -7) == (3, False)
    assert trimsearch.flip_search(comparator(28), 99) == (28, False)


@pytest.mark.parametrize("garbled", [None, "1", 1, 0.0])
def test_garbled_decision_fails(garbled):
    with pytest.raises(TypeError):
        trimsearch.flip_search(lambda code: garbled, 10)
