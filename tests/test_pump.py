import cmath
import math
from pathlib import Path

import numpy as np
import pytest

import pump

CASES = Path(__file__).resolve().parent / "cases"
TREF = 4e-9


def test_guess_from_the_replica_currents():
    # the replica's net current falls through zero at code 14.77
    assert pump.guess_code(6.17e-6, -6.72e-6) == 14
    assert pump.guess_code(0.5e-6, -30e-6) == 0
    assert pump.guess_code(30e-6, 29e-6 - 30e-6) == 30


@pytest.mark.parametrize("low, high", [(-6.72e-6, 6.17e-6), (1e-6, 1e-6), (math.nan, -1e-6)])
def test_replica_current_that_does_not_fall_fails(low, high):
    with pytest.raises(pump.BenchError):
        pump.guess_code(low, high)


# CYCLE PHASORS

def pulse_train(edges, width, offset, amplitude, leak, step=0.25e-12, stop=None):
    stop = stop if stop is not None else edges[-1] + TREF
    time_s = np.arange(0.0, stop, step)
    current = np.full_like(time_s, leak)
    for edge in edges:
        inside = (time_s >= edge + offset) & (time_s < edge + offset + width)
        current[inside] += amplitude
    return time_s, current


def test_pulse_charge_and_fundamental():
    edges = [1e-9, 5e-9, 9e-9]
    time_s, current = pulse_train(edges, 20e-12, 10e-12, 25e-6, -5e-9)
    charges, phasors = pump.cycle_phasors(time_s, current, edges)
    assert charges == pytest.approx([500e-18 - 20e-18] * 3, rel=2e-3)
    # 500 aC a cycle centred 20 ps after the edge; the steady leak has no fref part
    expected = 2 * 500e-18 / TREF * cmath.exp(-2j * math.pi * 20e-12 / TREF)
    assert np.allclose(phasors, expected, rtol=3e-3)


def test_a_later_pulse_turns_the_phase_the_right_way():
    _, early = pump.cycle_phasors(*pulse_train([1e-9], 20e-12, 0.0, 25e-6, 0.0), [1e-9])
    _, late = pump.cycle_phasors(*pulse_train([1e-9], 20e-12, 1e-9, 25e-6, 0.0), [1e-9])
    assert cmath.phase(late[0]) == pytest.approx(cmath.phase(early[0]) - math.pi / 2, abs=1e-2)


def test_quiet_current_ignores_the_pulses():
    edges = [1e-9, 5e-9]
    time_s, current = pulse_train(edges, 20e-12, 10e-12, 25e-6, -5e-9)
    assert pump.quiet_current(time_s, current, edges) == pytest.approx([-5e-9, -5e-9], rel=1e-6)


def test_cycle_outside_the_record_fails():
    time_s, current = pulse_train([1e-9], 20e-12, 10e-12, 25e-6, 0.0, stop=3.5e-9)
    with pytest.raises(ValueError):
        pump.cycle_phasors(time_s, current, [1e-9])
    with pytest.raises(ValueError):
        pump.cycle_phasors(time_s, current, [0.5e-9])


def test_bad_current_fails():
    time_s, current = pulse_train([1e-9], 20e-12, 10e-12, 25e-6, 0.0)
    current[100] = np.nan
    with pytest.raises(ValueError):
        pump.cycle_phasors(time_s, current, [1e-9])
    with pytest.raises(ValueError):
        pump.cycle_phasors(time_s, current[:-1], [1e-9])


# BALANCE

def test_balance_interpolates_on_charge_in_both_orders():
    assert pump.at_balance([-2.0, 6.0], [10.0, 30.0]) == pytest.approx(15.0)
    assert pump.at_balance([6.0, -2.0], [30.0, 10.0]) == pytest.approx(15.0)
    assert pump.at_balance([1.0, 3.0], [1 + 1j, 3 + 3j]) == pytest.approx(0j)


def test_equal_charges_give_no_balance():
    with pytest.raises(ValueError):
        pump.at_balance([2.0, 2.0], [1.0, 3.0])


def test_leak_alone_is_left_at_the_balance():
    # a 5 nA leak balanced by a pulse: the fref current is twice the leak
    edges = [1e-9, 5e-9]
    time_s = np.arange(0.0, 9e-9, 0.25e-12)
    current = np.full_like(time_s, -5e-9)
    for edge, width in zip(edges, (0.5e-12, 1.25e-12)):
        current[(time_s >= edge + 10e-12) & (time_s < edge + 10e-12 + width)] += 25e-6
    charges, phasors = pump.cycle_phasors(time_s, current, edges)
    assert charges[0] < 0 < charges[1]
    assert abs(pump.at_balance(charges, phasors)) == pytest.approx(10e-9, rel=2e-2)


def test_lock_record_gives_skews_charges_and_the_leak():
    skews, charges, phasors, quiet = pump.lock_cycles(CASES / "pump_lock_two_cycles.txt", 0.7, 2)
    assert skews == pytest.approx([-4e-12, 4e-12], abs=1e-14)
    assert charges == pytest.approx([-120e-18, 80e-18], abs=1e-19)
    assert pump.at_balance(charges, skews) == pytest.approx(0.8e-12, abs=1e-14)
    assert abs(pump.at_balance(charges, phasors)) == pytest.approx(10e-9, rel=1e-2)
    assert quiet == pytest.approx([-5e-9, -5e-9], rel=1e-3)


def test_lock_record_with_other_edges_fails():
    with pytest.raises(pump.BenchError):
        pump.lock_cycles(CASES / "pump_lock_two_cycles.txt", 0.7, 3)


@pytest.mark.parametrize("name", ["pump_lock_garbled.txt", "pump_lock_four_columns.txt", "pump_lock_missing.txt"])
def test_bad_lock_record_fails(name):
    with pytest.raises((ValueError, pump.BenchError)):
        pump.lock_cycles(CASES / name, 0.7, 2)


# RIPPLE AND SPUR

def test_filter_impedance():
    z = pump.filter_impedance(250e6, 1.3e3, 170e-12, 2.8e-12)
    omega = 2 * math.pi * 250e6
    branch = 1.3e3 + 1 / (1j * omega * 170e-12)
    assert z == pytest.approx(1 / (1j * omega * 2.8e-12 + 1 / branch))
    assert abs(z) == pytest.approx(223.6, rel=2e-3)
    # without R the capacitors add
    assert pump.filter_impedance(250e6, 0.0, 1e-12, 1e-12) == pytest.approx(1 / (1j * omega * 2e-12))


def test_spur_of_a_known_ripple():
    assert pump.spur_dbc(24e9, 1e-3) == pytest.approx(20 * math.log10(0.048))
    assert pump.spur_dbc(24e9, 2e-3) - pump.spur_dbc(24e9, 1e-3) == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(12e9, 1e-3, 125e6) == pytest.approx(pump.spur_dbc(24e9, 1e-3, 250e6))


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-3), (24e9, 0.0), (-24e9, 1e-3), (24e9, math.nan)])
def test_spur_without_gain_or_ripple_fails(kvco, ripple):
    with pytest.raises(ValueError):
        pump.spur_dbc(kvco, ripple)


def test_worst_takes_the_largest_magnitude_in_either_order():
    results = {1: {"skew_ps": 0.5}, 2: {"skew_ps": -2.0}, 3: {"skew_ps": 1.5}}
    assert pump.worst(results, "skew_ps") == (2, -2.0)
    assert pump.worst(dict(reversed(list(results.items()))), "skew_ps") == (2, -2.0)
    with pytest.raises(ValueError):
        pump.worst({}, "skew_ps")


def test_worst_spur_is_the_highest():
    results = {4: {"spur_dbc": -80.0}, 7: {"spur_dbc": -60.0}}
    assert pump.worst_spur(results) == (7, -60.0)
    assert pump.worst_spur(dict(reversed(list(results.items())))) == (7, -60.0)


# RING GAIN

def test_lock_on_an_exponential_ring():
    vctrl, kvco = pump.exponential_lock(0.45, 3.8e9, 0.49, 3.8e9 * math.exp(0.04 * 2.5), 4e9)
    assert vctrl == pytest.approx(0.45 + math.log(4 / 3.8) / 2.5)
    assert kvco == pytest.approx(10e9)
    # the second point below the first gives the same line
    assert pump.exponential_lock(0.45, 4.2e9, 0.41, 4.2e9 * math.exp(-0.1), 4e9)[1] == pytest.approx(10e9)


def test_ring_that_slows_with_vctrl_fails():
    with pytest.raises(pump.BenchError):
        pump.exponential_lock(0.45, 3.8e9, 0.49, 3.7e9, 4e9)
    with pytest.raises(pump.BenchError):
        pump.exponential_lock(0.45, 3.8e9, 0.45, 3.9e9, 4e9)


def test_next_centre_on_a_line_in_both_orders():
    assert pump.next_centre((0.0, 28e-15), (-600e-12, 14e-15)) == pytest.approx(-1200e-12)
    assert pump.next_centre((-600e-12, 14e-15), (0.0, 28e-15)) == pytest.approx(-1200e-12)
    with pytest.raises(pump.BenchError):
        pump.next_centre((0.0, 1e-15), (1e-12, 1e-15))


def test_a_spur_over_the_locked_row_is_missed():
    assert pump.spicerun.missed_rows("pump", {"spur_dbc": -35.5}) == []
    assert pump.spicerun.missed_rows("pump", {"spur_dbc": -34.5}) == ["reference_spur"]


# RESIDUAL POINTS

def test_residual_points_take_the_tap_between_the_window_edges():
    assert pump.window_points(0.4285) == (0.35, 0.4285, 0.55)
    assert pump.window_points(0.4735) == (0.35, 0.4735, 0.55)
    for outside in (0.35, 0.56, 0.0):
        with pytest.raises(pump.BenchError):
            pump.window_points(outside)


# ICP SPREAD

def test_icp_spread_of_known_seeds():
    # 20 and 35 uA against 26 uA: the high seed is 34.6% off
    assert pump.icp_spread_pct(26.0, {1: {"icp_ua": 20.0}, 2: {"icp_ua": 35.0}}) == pytest.approx(900 / 26)
    assert pump.icp_spread_pct(26.0, {2: {"icp_ua": 35.0}, 1: {"icp_ua": 20.0}}) == pytest.approx(900 / 26)


def test_icp_spread_takes_a_low_seed_as_its_size_in_either_order():
    # 13.3 uA is 48.8% under 26 uA, more than 30 uA is over it
    seeds = {3: {"icp_ua": 13.3}, 4: {"icp_ua": 30.0}}
    assert pump.icp_spread_pct(26.0, seeds) == pytest.approx(1270 / 26)
    assert pump.icp_spread_pct(26.0, dict(reversed(list(seeds.items())))) == pytest.approx(1270 / 26)
    assert pump.icp_spread_pct(26.0, {5: {"icp_ua": 26.0}}) == 0.0


def test_icp_spread_is_taken_against_the_nominal():
    seeds = {1: {"icp_ua": 27.0}, 2: {"icp_ua": 24.0}}
    assert pump.icp_spread_pct(25.0, seeds) == pytest.approx(8.0)
    assert pump.icp_spread_pct(24.0, seeds) == pytest.approx(12.5)


@pytest.mark.parametrize("nominal", [0.0, -26.0, math.nan, None])
def test_icp_spread_without_a_nominal_fails(nominal):
    with pytest.raises(ValueError):
        pump.icp_spread_pct(nominal, {1: {"icp_ua": 26.0}})


@pytest.mark.parametrize("results", [
    {},
    {1: {"icp_ua": 26.0}, 2: {"spur_dbc": -90.0}},
    {1: {"icp_ua": 26.0}, 2: None},
    {1: {"icp_ua": math.nan}},
    {1: {"icp_ua": 0.0}},
])
def test_icp_spread_with_a_seed_missing_its_current_fails(results):
    with pytest.raises(ValueError):
        pump.icp_spread_pct(26.0, results)


def test_nominal_icp_is_the_mean_current_at_its_own_trimmed_code(tmp_path, monkeypatch):
    asked = []

    def trim(corner, vctrl, folder):
        asked.append(("trim", vctrl))
        return 13, False

    def currents(corner, vctrl, code, folder):
        asked.append(("dc", vctrl, code))
        return 27e-6, 25e-6

    monkeypatch.setattr(pump, "trim_search", trim)
    monkeypatch.setattr(pump.blocks, "pump_dc", currents)
    code, current = pump.nominal_icp("ss", 0.4285, tmp_path / "nominal")
    assert (code, current) == (13, pytest.approx(26e-6))
    assert asked == [("trim", 0.4285), ("dc", 0.4285, 13)]


def test_a_pinned_nominal_trim_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "trim_search", lambda corner, vctrl, folder: (31, True))
    with pytest.raises(pump.BenchError):
        pump.nominal_icp("ss", 0.4285, tmp_path)


def test_a_seed_reads_its_residual_and_icp_at_the_tap(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "unused.inc"))
    asked = {"dc": [], "leak": []}
    currents = {0.35: (27.0e-6, 26.0e-6), 0.4285: (25.0e-6, 24.0e-6), 0.55: (23.0e-6, 24.5e-6)}

    def dc(corner, vctrl, code, folder):
        asked["dc"].append(vctrl)
        return currents[vctrl]

    def leak(corner, vctrl, folder):
        asked["leak"].append(vctrl)
        return 1e-9

    monkeypatch.setattr(pump, "trim_search", lambda corner, vctrl, folder: (12, False))
    monkeypatch.setattr(pump.blocks, "pump_dc", dc)
    monkeypatch.setattr(pump.pumpdeck, "leakage", leak)
    monkeypatch.setattr(pump.kitcell, "cell_text", lambda name: "")
    monkeypatch.setattr(pump, "lock_state", lambda *args: {"skew": 1e-12, "current": 2e-9, "quiet": 1e-10})
    cells = ("N1 d g s b nmos_lvt l=21n nfin=4\n"
             ".subckt lf vctrl vss\nR1 vctrl nz {1.3k*rscale}\nC1 nz vss {170p*cscale}\nC2 vctrl vss {2.8p*cscale}\n.ends lf\n")
    found = pump.seed_run("ss", 3, 0.4285, 0.416, 17e9, tmp_path / "seed03", cells)
    assert asked["dc"] == [0.35, 0.4285, 0.55] and asked["leak"] == [0.35, 0.4285, 0.55]
    assert found["icp_ua"] == pytest.approx(24.5)
    assert found["residual_pct"] == pytest.approx(-1.5e-6 / pump.pumpdeck.ICP * 100)
    assert found["code"] == 12
