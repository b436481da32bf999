from pathlib import Path

import numpy as np
import pytest

import poweron

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.665
WINDOW = (1250e-9, 1378e-9)


# CONTROLLER TIMING

def test_window_follows_the_controller():
    times = poweron.schedule()
    assert times["t_release"] == pytest.approx(4e-9 + 281 * 4e-9)
    assert times["window"][0] == pytest.approx(times["t_release"] + 14.5 * 4e-9)
    assert times["window"][1] - times["window"][0] == pytest.approx(128e-9)
    assert times["stop"] > times["window"][1]


def test_grid_corners_are_evenly_spaced_inside_each_window():
    text = poweron.grid_source([(0.0, 100e-12), (1e-9, 1.05e-9)], spacing=25e-12)
    values = [float(word) for word in text.split("PWL(")[1].split(")")[0].split()]
    corners = values[0::2]
    assert corners == pytest.approx([0.0, 25e-12, 50e-12, 75e-12, 1e-9, 1.025e-9], abs=1e-18)


# WINDOW COUNT

def test_count_of_a_steady_fb():
    edges = 1251e-9 + 10e-9 * np.arange(20)
    assert poweron.window_count(edges, *WINDOW) == 13


def test_twice_the_frequency_counts_twice():
    edges = 1251e-9 + 5e-9 * np.arange(40)
    assert poweron.window_count(edges, *WINDOW) == 26


def test_an_edge_on_the_opening_sample_counts_and_one_on_the_closing_sample_does_not():
    edges = np.array([1240e-9, 1250e-9, 1300e-9, 1378e-9, 1390e-9])
    assert poweron.window_count(edges, *WINDOW) == 2


def test_no_edge_counts_zero():
    assert poweron.window_count([], *WINDOW) == 0


@pytest.mark.parametrize("edges, window", [([1.26e-6, float("nan")], WINDOW), ([1.3e-6, 1.27e-6], WINDOW),
                                           ([1.3e-6], (1.3e-6, 1.2e-6)), ([[1.3e-6]], WINDOW)])
def test_garbled_edges_or_window_fail(edges, window):
    with pytest.raises(poweron.MeasurementError):
        poweron.window_count(edges, *window)


# IDEAL COUNT AND ERROR

def test_ideal_count_of_a_known_frequency():
    # 1.6 GHz over 32 cycles of 4 ns, divided by 16
    assert poweron.ideal_count(1.6e9) == pytest.approx(12.8)


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan")])
def test_ideal_count_refuses_a_dead_ring(frequency):
    with pytest.raises(poweron.MeasurementError):
        poweron.ideal_count(frequency)


@pytest.mark.parametrize("count, expected", [(12, 0), (13, 0), (11, -1), (14, 1), (10, -2), (15, 2)])
def test_count_error_against_a_fractional_ideal(count, expected):
    assert poweron.count_error(count, 12.8) == expected


@pytest.mark.parametrize("count, expected", [(13, 0), (12, -1), (14, 1)])
def test_count_error_against_a_whole_ideal(count, expected):
    assert poweron.count_error(count, 13.0) == expected


def test_count_error_refuses_a_missing_ideal():
    with pytest.raises(poweron.MeasurementError):
        poweron.count_error(12, float("nan"))


# VCTRL ERROR

def dip(depth, at=1300e-9):
    time = np.linspace(1200e-9, 1400e-9, 20001)
    tap = np.full_like(time, 0.4275)
    vctrl = tap + 0.002 + depth * np.clip(1 - np.abs(time - at) / 5e-9, 0, None)
    return time, vctrl, tap


def test_start_value_and_largest_deviation_keep_their_sign():
    time, vctrl, tap = dip(-0.007)
    start, worst = poweron.deviation(time, vctrl, tap, *WINDOW)
    assert start == pytest.approx(0.002, abs=1e-9)
    assert worst == pytest.approx(-0.005, abs=1e-6)


def test_a_rise_above_the_start_is_the_worst_the_other_way():
    time, vctrl, tap = dip(+0.004)
    start, worst = poweron.deviation(time, vctrl, tap, *WINDOW)
    assert start == pytest.approx(0.002, abs=1e-9)
    assert worst == pytest.approx(0.006, abs=1e-6)


def test_a_deviation_outside_the_window_is_not_seen():
    time, vctrl, tap = dip(-0.007, at=1220e-9)
    assert poweron.deviation(time, vctrl, tap, *WINDOW) == pytest.approx((0.002, 0.002), abs=1e-9)


def test_a_window_past_the_record_fails():
    time, vctrl, tap = dip(0.0)
    with pytest.raises(poweron.MeasurementError):
        poweron.deviation(time, vctrl, tap, 1250e-9, 1450e-9)


# WHOLE RECORD

def record(fb_first=1185e-9, fb_high=4e-9, ring_hz=1.6e9, offset=0.003, step=10e-12):
    """A power-on record around the first window: REF at 250 MHz, FB at ring_hz / 16 rising at
    fb_first, VCTRL offset above a 0.4275 V tap, C1 twice as far, a sine for the ring."""
    time = np.arange(1036e-9, 1316e-9, step)
    ref = np.where(((time - 4e-9) % 4e-9) < 2e-9, VDD, 0.0)
    since = (time - fb_first) % (16 / ring_hz)
    fb = np.where((time >= fb_first - 16 / ring_hz) & (since < fb_high), VDD, 0.0)
    tap = np.full_like(time, 0.4275)
    columns = [ref, fb, tap + offset, tap, tap + 2 * offset, tap + 0.001, 0.2 * np.sin(2 * np.pi * ring_hz * time)]
    return time, columns


def test_first_window_counts_rising_fb_edges_between_falling_ref_edges():
    # rising FB edges at 1195 to 1305 ns are 12; the falling ones at 1189 to 1309 ns would be 13,
    # and a window opened on the rising REF edges (1184 to 1312 ns) would also give 13
    time, columns = record()
    figures = poweron.first_window(poweron.schedule(), time, columns, VDD)
    assert figures["first_count"] == 12
    assert figures["ring_hz"] == pytest.approx(1.6e9, rel=1e-3)
    assert figures["vctrl_start_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["vctrl_error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["c1_error_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["vtap_v"] == pytest.approx(0.4275)


def test_a_record_without_the_window_edges_fails():
    time, columns = record()
    keep = time < 1300e-9
    with pytest.raises(poweron.MeasurementError):
        poweron.first_window(poweron.schedule(), time[keep], [column[keep] for column in columns], VDD)


def test_a_stopped_ring_fails():
    time, columns = record()
    columns[6] = np.zeros_like(time)
    with pytest.raises(poweron.MeasurementError):
        poweron.first_window(poweron.schedule(), time, columns, VDD)


# RECORD FILES

@pytest.mark.parametrize("name", ["poweron_garbled.txt", "poweron_short_columns.txt", "poweron_four_columns.txt",
                                  "poweron_missing.txt"])
def test_a_bad_record_fails(name):
    with pytest.raises(poweron.MeasurementError):
        poweron.read_record(CASES / name)
