from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
import div_check  # noqa: E402
import divdeck  # noqa: E402
import phase  # noqa: E402

VDD = 0.7
TCK = 250e-12


def square(times, period, delay, high_fraction=0.5):
    phase = np.mod(times - delay, period) / period
    return np.where((times >= delay) & (phase < high_fraction), VDD, 0.0)


def waveforms(ratio, fb_ratio=None, delay=30e-12, cycles=14):
    """ck at 4 GHz and fb at ck/fb_ratio, launched delay after a ck edge, with 1 ps samples."""
    fb_ratio = fb_ratio or ratio
    times = np.arange(0, cycles * ratio * TCK, 1e-12)
    ck = square(times, TCK, 10e-12)
    fb = square(times, fb_ratio * TCK, 10e-12 + delay, 0.3)
    current = np.full_like(times, -2e-5)
    return np.column_stack([times, ck, fb, current])


# EDGES

def test_rising_crossings_finds_rising_crossings_only():
    times = np.linspace(0, 4e-9, 4001)
    values = VDD / 2 * (1 - np.cos(2 * np.pi * 1e9 * times))
    edges = phase.rising_crossings(times, values, VDD / 2)
    assert np.allclose(edges, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=2e-12)


def test_rising_crossings_takes_repeated_times():
    times = [0, 1e-12, 1e-12, 2e-12, 3e-12]
    values = [0, 0.2, 0.2, 0.5, 0.7]
    assert phase.rising_crossings(times, values, VDD / 2) == pytest.approx([1.5e-12])


def test_rising_crossings_rejects_garbled_waveform():
    with pytest.raises(ValueError):
        phase.rising_crossings([0, 1e-12, 2e-12], [0, np.nan, 0.7], VDD / 2)
    with pytest.raises(ValueError):
        phase.rising_crossings([0, 2e-12, 1e-12], [0, 0.7, 0], VDD / 2)
    with pytest.raises(ValueError):
        phase.rising_crossings([], [], VDD / 2)


# DIVISION

@pytest.mark.parametrize("ratio", [10, 12, 14, 16])
def test_measure_passes_the_right_ratio(ratio):
    figures = div_check.measure(waveforms(ratio), ratio, VDD)
    assert figures[f"div_ok_n{ratio}"] == 1
    assert figures[f"div_fb_edges_n{ratio}"] == divdeck.COUNT_OUTPUT_CYCLES
    assert figures[f"div_fb_mhz_n{ratio}"] == pytest.approx(4e3 / ratio, rel=1e-3)


@pytest.mark.parametrize("ratio, wrong", [(16, 8), (10, 12), (14, 12), (12, 14)])
def test_measure_fails_a_wrong_ratio(ratio, wrong):
    figures = div_check.measure(waveforms(ratio, fb_ratio=wrong, cycles=16), ratio, VDD)
    assert figures[f"div_ok_n{ratio}"] == 0


def test_division_fails_one_extra_edge():
    ck = np.arange(200) * TCK
    fb = np.arange(20) * 10 * TCK + 30e-12
    fb_extra = np.sort(np.append(fb, fb[6] + 3 * TCK))
    assert div_check.division(ck, fb, 10, 4, 8)[0]
    assert not div_check.division(ck, fb_extra, 10, 4, 8)[0]


def test_division_fails_uneven_intervals_with_the_right_count():
    ck = np.arange(200) * TCK
    slots = np.array([0, 10, 20, 30, 40, 50, 59, 71, 80, 90, 100, 110, 120, 130])
    ok, count, _ = div_check.division(ck, slots * TCK + 30e-12, 10, 4, 8)
    assert count == 8 and not ok


def test_division_needs_enough_ck_edges():
    with pytest.raises(ValueError):
        div_check.division(np.arange(50) * TCK, [0.0], 10, 4, 8)


# DELAY AND POWER

def test_delay_is_taken_from_the_previous_ck_edge():
    figures = div_check.measure(waveforms(12, delay=42e-12), 12, VDD)
    assert figures["div_delay_ps_n12"] == pytest.approx(42, abs=1.5)


@pytest.mark.parametrize("order", [(20e-12, 50e-12), (50e-12, 20e-12)])
def test_delay_spread_in_both_orders(order):
    ck = np.arange(100) * TCK
    fb = np.array([ck[10] + order[0], ck[20] + order[1]])
    mean, spread = divdeck.launch_delay(ck, fb, 0.0)
    assert mean == pytest.approx(35e-12)
    assert spread == pytest.approx(30e-12)


def test_power_sign_and_scale():
    times = np.linspace(0, 1e-9, 101)
    assert div_check.mean_power(times, np.full(101, -1e-3), VDD, 0, 1e-9) == pytest.approx(0.7e-3)


# FILES

def test_load_rejects_garbled_and_short_files():
    with pytest.raises(divdeck.spicerun.SimulationError):
        divdeck.load(CASES / "div_garbled.dat")
    with pytest.raises(divdeck.spicerun.SimulationError):
        divdeck.load(CASES / "div_short_columns.dat")
    with pytest.raises(divdeck.spicerun.SimulationError):
        divdeck.load(CASES / "div_missing.dat")


# START STATE

def test_start_state_sets_each_flop_and_its_complement():
    text = divdeck.start_state(0b0101)
    for node, level in {"q1": 1, "s1": 0, "q2": 0, "s2": 1, "q3": 1, "s3": 0, "q4": 0, "s4": 1}.items():
        assert f"v(xdut.{node})={{vdd*{level}}}" in text
