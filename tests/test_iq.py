import re
from pathlib import Path

import numpy as np
import pytest

import iq

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 250e-12
STEP = 0.5e-12
SWING = 0.7
EDGE = 10e-12


def square(time_s, rise_at, fall_at, period=PERIOD):
    """A clock of SWING with linear EDGE-long edges, crossing half swing at rise_at and fall_at
    (fall_at later than rise_at by less than a period) and every period after."""
    corners, levels = [], []
    for cycle in range(-1, int(time_s[-1] / period) + 2):
        for centre, before, after in ((rise_at, 0.0, SWING), (fall_at, SWING, 0.0)):
            corners += [centre + cycle * period - EDGE / 2, centre + cycle * period + EDGE / 2]
            levels += [before, after]
    return np.interp(time_s, corners, levels)


def clocks(rise_offsets, fall_offsets=(0, 0, 0, 0), period=PERIOD, cycles=5):
    """i, q, ib and qb a quarter period apart, each moved by its own offsets."""
    time_s = np.arange(0.0, cycles * period, STEP)
    waves = {}
    for index, name in enumerate(iq.OUTPUTS):
        rise = 30e-12 + index * period / 4 + rise_offsets[index]
        fall = rise - rise_offsets[index] + period / 2 + fall_offsets[index]
        waves[name] = square(time_s, rise, fall, period)
    return time_s, waves


def error_ps(time_s, waves, rising=True):
    edges = iq.output_edges(time_s, waves, SWING / 2, rising)
    return iq.spacing_error(iq.spacing_deviations(edges))[0] * 1e12


# SPACING

def test_even_clocks_have_no_error():
    time_s, waves = clocks([0, 0, 0, 0])
    assert error_ps(time_s, waves) == pytest.approx(0.0, abs=0.01)


def test_known_offsets_give_the_largest_spacing_error():
    # spacings deviate by +1.5, -2.0, +1.3 and -0.8 ps
    time_s, waves = clocks([0, 1.5e-12, -0.5e-12, 0.8e-12])
    rows = iq.spacing_deviations(iq.output_edges(time_s, waves, SWING / 2))
    assert np.mean(rows, axis=0) * 1e12 == pytest.approx([1.5, -2.0, 1.3, -0.8], abs=0.02)
    error, worst = iq.spacing_error(rows)
    assert error * 1e12 == pytest.approx(2.0, abs=0.02)
    assert worst == 1


@pytest.mark.parametrize("row, worst", [([1.5, -2.0, 1.3, -0.8], 1), ([-0.8, 1.3, 1.5, -2.0], 3)])
def test_worst_spacing_whichever_comes_first(row, worst):
    rows = np.array([row, row]) * 1e-12
    rows[0] += [0.2e-12, -0.2e-12, 0.2e-12, -0.2e-12]
    rows[1] -= [0.2e-12, -0.2e-12, 0.2e-12, -0.2e-12]
    error, found = iq.spacing_error(rows)
    assert error == pytest.approx(2.0e-12, abs=1e-15)
    assert found == worst


def test_error_is_taken_against_the_cycle_of_its_own_period():
    time_s, waves = clocks([0, 0, 0, 0], period=263e-12)
    assert error_ps(time_s, waves) == pytest.approx(0.0, abs=0.01)
    time_s, waves = clocks([0, 0, 3e-12, 0], period=263e-12)
    assert error_ps(time_s, waves) == pytest.approx(3.0, abs=0.02)


def test_falling_edges_are_measured_on_their_own():
    time_s, waves = clocks([0, 0, 0, 0], fall_offsets=[0, 0, 0, 2.5e-12])
    assert error_ps(time_s, waves) == pytest.approx(0.0, abs=0.01)
    assert error_ps(time_s, waves, rising=False) == pytest.approx(2.5, abs=0.02)


def test_swapped_outputs_read_as_half_a_period():
    time_s, waves = clocks([0, 0, 0, 0])
    waves["ck_q"], waves["ck_ib"] = waves["ck_ib"], waves["ck_q"]
    assert error_ps(time_s, waves) == pytest.approx(PERIOD / 2 * 1e12, abs=0.05)


def test_a_missing_edge_fails():
    time_s, waves = clocks([0, 0, 0, 0])
    held = (time_s > 400e-12) & (time_s < 620e-12)
    waves["ck_qb"] = np.where(held, 0.0, waves["ck_qb"])
    with pytest.raises(iq.MeasurementError, match="holds"):
        error_ps(time_s, waves)


def test_too_few_cycles_fail():
    time_s, waves = clocks([0, 0, 0, 0], cycles=2)
    with pytest.raises(iq.MeasurementError, match="whole cycles"):
        error_ps(time_s, waves)


def test_an_output_left_out_fails():
    time_s, waves = clocks([0, 0, 0, 0])
    edges = iq.output_edges(time_s, waves, SWING / 2)
    with pytest.raises(iq.MeasurementError):
        iq.spacing_deviations(edges[:3])
    del waves["ck_ib"]
    with pytest.raises(iq.MeasurementError):
        iq.output_edges(time_s, waves, SWING / 2)


@pytest.mark.parametrize("errors", [{1: 0.4e-12, 2: 1.1e-12, 3: 0.7e-12}, {1: 1.1e-12, 2: 0.4e-12, 3: 0.7e-12}])
def test_worst_seed_whichever_comes_first(errors):
    assert errors[iq.worst_seed(errors)] == 1.1e-12


def test_no_seed_fails():
    with pytest.raises(iq.MeasurementError):
        iq.worst_seed({})


# START STATE

def test_band_capacitor_nodes_move_onto_their_settled_mean():
    time_s = np.arange(0.0, 2 * PERIOD + STEP / 2, STEP)
    swing = np.sin(2 * np.pi * time_s / PERIOD + 0.4)
    waves = {"vreg": np.full_like(time_s, 0.45), "xreg.gate": np.full_like(time_s, 0.42)}
    waves |= {name: 0.2 + 0.1 * swing for name in iq.STATE if ".s" not in name}
    waves |= {name: 0.45 + 0.07 + 0.2 * swing for name in iq.STATE if ".s" in name}
    state = iq.settled_state(time_s, waves, PERIOD)
    assert state["xring.s3_5"] == pytest.approx(0.45 + 0.2 * swing[-1], abs=1e-4)
    assert state["p2"] == pytest.approx(0.2 + 0.1 * swing[-1], abs=1e-9)
    assert state["vreg"] == 0.45 and state["xreg.gate"] == 0.42


def test_a_record_shorter_than_a_period_fails():
    time_s = np.arange(0.0, PERIOD / 2, STEP)
    waves = {name: np.zeros_like(time_s) for name in ["vreg", "xreg.gate"] + iq.STATE}
    with pytest.raises(iq.MeasurementError):
        iq.settled_state(time_s, waves, PERIOD)


# FILES

def test_garbled_or_missing_waves_fail(tmp_path):
    with pytest.raises(iq.MeasurementError):
        iq.read_waves(CASES / "iq_waves_garbled.txt")
    with pytest.raises(iq.MeasurementError):
        iq.read_waves(tmp_path / "iq.txt")


def test_waves_with_other_columns_fail():
    with pytest.raises(iq.MeasurementError, match="does not hold"):
        iq.read_waves(CASES / "iq_waves_columns.txt")


def test_the_deck_writes_the_columns_that_the_bench_reads():
    deck = (ROOT / "benches" / "iq.sp").read_text()
    written = re.search(r"(?m)^wrdata iq\.txt (.*)$", deck).group(1).split()
    assert written == [f"v({name})" for name in iq.OUTPUTS + ["vreg", "xreg.gate"] + iq.STATE]


# OPERATING POINT

def exponential_ring(asked, vmid=0.4285, top_ghz=4.20, ratio=1.13, gain=4.0):
    """A stand-in for vco.measure: sixteen bands 13% apart at vmid, each rising as exp(gain*dV)."""
    def measure(corner, band, vctrl, guess, folder, inverter_path, gate=None, settle=None, periods=None,
                caps=None):
        asked.append((band, vctrl))
        return top_ghz / ratio ** (15 - band) * np.exp(gain * (vctrl - vmid)), vctrl, 0.3
    return measure


def test_operating_point_is_searched_at_the_tap(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(iq.vco, "measure", exponential_ring(asked))
    band, vctrl, gate, gain = iq.find_point("ss", tmp_path, tmp_path / "inverter.sp", 0.4285)
    # 4.20 GHz in band 15 against 3.72 GHz in band 14, so band 15, 12 mV below the tap
    assert band == 15
    assert vctrl == pytest.approx(0.4285 + np.log(4.0 / 4.20) / 4.0, abs=1e-6)
    assert gain == pytest.approx(4.0)
    searched = [volts for _, volts in asked]
    assert 0.45 not in searched
    assert searched.count(0.4285) == len(asked) - 1 and asked[-1] == (15, pytest.approx(0.4085))


def test_operating_point_follows_the_tap(monkeypatch, tmp_path):
    # the same ring read at a tap 45 mV higher runs 20% faster, where band 13 (3.94 GHz) is the nearest
    asked = []
    monkeypatch.setattr(iq.vco, "measure", exponential_ring(asked))
    band, vctrl, _, _ = iq.find_point("ff", tmp_path, tmp_path / "inverter.sp", 0.4735)
    assert band == 13
    assert vctrl == pytest.approx(0.4285 + np.log(4.0 * 1.13 ** 2 / 4.20) / 4.0, abs=1e-6)
    assert all(volts in (0.4735, 0.4935) for _, volts in asked)


def test_a_point_outside_the_window_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(iq.vco, "measure", exponential_ring([], top_ghz=2.0))
    with pytest.raises(iq.MeasurementError):
        iq.find_point("ss", tmp_path, tmp_path / "inverter.sp", 0.4285)


def test_every_load_output_carries_its_diffusion_and_wire():
    deck = (ROOT / "benches" / "iq.sp").read_text()
    outputs = re.findall(r"(?m)^Xload_\w+ 0 vdd \w+ (\w+) INVx1_ASAP7_75t_L$", deck)
    assert len(outputs) == 5
    for name in outputs:
        assert re.search(rf"(?m)^C\w+ {name} 0 {{6\*cjfin\+cwire}}$", deck)
