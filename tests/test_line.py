import math
from pathlib import Path

import numpy as np
import pytest

import line


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SWING = 0.7
# the known case: T = 250 ps, D = 300 ps, t0 first rising at 100 ps, taps D/8 apart
PERIOD = 250e-12
DELAY = 300e-12
FIRST = 100e-12


def rows_of(case):
    time_s, waves = line.read_waves(CASES / case)
    return line.follow(line.tap_edges(time_s, waves, SWING / 2))


def table(vmid, vlow, vhigh=None):
    """{band: {"vmid", "vlow", "vhigh"}} in s from lists in ps, band 0 first."""
    vhigh = vhigh or [d * 0.7 for d in vmid]
    return {band: {"vmid": m * 1e-12, "vlow": lo * 1e-12, "vhigh": hi * 1e-12}
            for band, (m, lo, hi) in enumerate(zip(vmid, vlow, vhigh))}


# EDGE TIMING

def test_known_waves_give_the_delay_and_the_tap_spacing():
    rows = rows_of("line_waves_known.txt")
    assert len(rows) == 3
    assert rows[:, 0] * 1e12 == pytest.approx([100, 350, 600], abs=0.01)
    assert (rows[:, 8] - rows[:, 0]) * 1e12 == pytest.approx([300] * 3, abs=0.01)
    assert np.diff(rows, axis=1) * 1e12 == pytest.approx(np.full((3, 8), 37.5), abs=0.01)


def test_a_delay_above_the_period_pairs_with_its_own_edge():
    # the first t8 edge (400 ps) comes after the second t0 edge (350 ps) and still belongs to the first
    rows = rows_of("line_waves_known.txt")
    assert rows[0, 8] * 1e12 == pytest.approx(400, abs=0.01)
    assert rows[0, 0] * 1e12 == pytest.approx(100, abs=0.01)


def test_slot_delay_takes_only_whole_edges_inside_the_window():
    rows = rows_of("line_waves_known.txt")
    delay, count = line.slot_delay(rows, 300e-12, 950e-12)
    assert (delay * 1e12, count) == (pytest.approx(300, abs=0.01), 2)
    with pytest.raises(line.MeasurementError):
        line.slot_delay(rows, 300e-12, 600e-12)


def test_a_swapped_tap_edge_fails():
    with pytest.raises(line.MeasurementError, match="t5 rose before t4"):
        rows_of("line_waves_swapped.txt")


def test_a_lost_edge_fails():
    with pytest.raises(line.MeasurementError, match="lost or added between t4 and t5"):
        rows_of("line_waves_lost_edge.txt")


def test_an_added_edge_fails():
    edges = [FIRST + k * DELAY / 8 + np.arange(4) * PERIOD for k in range(9)]
    edges[3] = np.sort(np.append(edges[3], edges[3][1] + 60e-12))
    with pytest.raises(line.MeasurementError, match="lost or added between t2 and t3"):
        line.follow(edges)


@pytest.mark.parametrize("case", ["line_waves_garbled.txt", "line_waves_columns.txt", "line_waves_absent.txt"])
def test_a_garbled_or_missing_wave_file_fails(case):
    with pytest.raises(line.MeasurementError):
        line.read_waves(CASES / case)


def test_a_tap_that_never_rises_fails():
    time_s, waves = line.read_waves(CASES / "line_waves_known.txt")
    waves["t8"] = np.zeros_like(time_s)
    with pytest.raises(line.MeasurementError, match="no edge reached t8"):
        line.follow(line.tap_edges(time_s, waves, SWING / 2))


# FIT

def test_gain_of_a_known_exponential():
    volts = [0.35, 0.45, 0.55]
    delays = [300e-12 * math.exp(-4.0 * (v - 0.45)) for v in volts]
    assert line.gain(volts, delays) == pytest.approx(-4.0 * 300e-12, rel=1e-6)


def test_fitted_delay_passes_through_the_three_taps():
    fit = line.LineTable(taps={"low": 0.35, "mid": 0.45, "high": 0.55},
                         delays={3: {"vlow": 600e-12, "vmid": 300e-12, "vhigh": 200e-12}})
    assert line.fitted_delay(fit, 3, [0.35, 0.45, 0.55]) * 1e12 == pytest.approx([600, 300, 200], rel=1e-9)
    assert 300e-12 < line.fitted_delay(fit, 3, 0.40) < 600e-12


def test_the_fit_needs_rising_volts():
    with pytest.raises(line.MeasurementError):
        line.gain([0.45, 0.35, 0.55], [300e-12, 600e-12, 200e-12])


# BAND TABLE FIGURES

def test_overlap_finds_the_smallest_in_both_orders():
    # spans 200 ps; overlaps 100 and 40 ps
    first = {0: {"vlow": 500, "vhigh": 300}, 1: {"vlow": 340, "vhigh": 140}, 2: {"vlow": 240, "vhigh": 40}}
    assert line.band_overlap_pct(first) == pytest.approx(20.0)
    second = {0: {"vlow": 500, "vhigh": 300}, 1: {"vlow": 400, "vhigh": 200}, 2: {"vlow": 240, "vhigh": 40}}
    assert line.band_overlap_pct(second) == pytest.approx(20.0)
    assert line.band_overlap_pct({0: {"vlow": 500, "vhigh": 300}, 1: {"vlow": 400, "vhigh": 200}}) == pytest.approx(50.0)


def test_overlap_fails_for_a_band_that_does_not_fall_with_vctrl():
    with pytest.raises(line.MeasurementError):
        line.band_overlap_pct({0: {"vlow": 300, "vhigh": 500}, 1: {"vlow": 200, "vhigh": 100}})


def test_the_search_takes_the_first_band_under_one_period_from_the_slowest():
    delays = table([500, 420, 360, 300, 240], [900, 800, 700, 600, 500])
    assert line.pick_band(delays, 400e-12) == 2
    assert line.pick_band(delays, 250e-12) == 4
    assert line.pick_band(delays, 520e-12) == 0


def test_the_search_gives_none_when_its_band_fails_to_confirm():
    # band 1 is the first under T = 400 ps, and its D(vlow) of 390 ps does not confirm
    delays = table([500, 380, 300], [900, 390, 700])
    assert line.pick_band(delays, 400e-12) is None
    assert line.start_errors(delays, [2.5e9]) == [None]


def test_bracket_misses_count_rates_with_no_bracket():
    # nothing under 250 ps at vmid, so 4.0 GHz misses and 2.5 GHz does not
    delays = table([500, 400, 300], [900, 800, 600])
    assert line.bracket_misses(delays, [2.5e9, 4.0e9]) == 1
    assert line.bracket_misses(delays, [2.5e9, 3.0e9]) == 0


def test_start_errors_in_both_orders():
    delays = table([500, 380, 300], [900, 700, 600])
    # 2.5 GHz picks band 1 (380 ps, 5% short), 3.0 GHz band 2 (300 ps, 10% short)
    errors = line.start_errors(delays, [2.5e9, 3.0e9])
    assert errors == [pytest.approx(5.0), pytest.approx(10.0)]
    assert line.start_errors(delays, [3.0e9, 2.5e9]) == [pytest.approx(10.0), pytest.approx(5.0)]


def test_rising_bands_fails_for_a_band_out_of_order():
    line.rising_bands(table([500, 400, 300], [900, 800, 600]), "vmid")
    with pytest.raises(line.MeasurementError, match="band 2"):
        line.rising_bands(table([500, 300, 400], [900, 800, 600]), "vmid")


# DECK

def test_the_clock_holds_whole_periods_in_each_slot():
    ck, bounds = line.clock([200e-12, 300e-12], [3, 2], 0.7)
    assert bounds[0] == (pytest.approx(100e-12), pytest.approx(700e-12))
    assert bounds[1] == (pytest.approx(700e-12), pytest.approx(1300e-12))
    assert ck.startswith("Vck ck 0 PWL(0 0 ")


def test_off_switch_terminals_start_half_vregd_from_their_node():
    text = line.initial(0.4, 0.7, 0.45, 0b101)
    assert "v(xline.s0_3)=0.600000" in text and "v(xline.s0_3b)=0.200000" in text
    assert "v(xline.s1_3)=0.400000" in text and "v(xline.s1_3b)=0.400000" in text
    assert "v(xline.s0_0)=0.200000" in text and "v(xline.s0_0b)=0.600000" in text
