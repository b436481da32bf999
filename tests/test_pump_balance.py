import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import phase  # noqa: E402

TREF = 4e-9


def pulses(charge_each, cycles=6, width=20e-12):
    """A current record with one rectangular pulse of the given charge in each cycle."""
    time, current = [0.0], [0.0]
    for k in range(cycles):
        start = k * TREF + 1e-9
        level = charge_each / width
        time += [start, start + 1e-15, start + width, start + width + 1e-15]
        current += [0.0, level, level, 0.0]
    time.append(cycles * TREF)
    current.append(0.0)
    return np.array(time), np.array(current)


def test_charge_of_known_pulses():
    time, current = pulses(0.15e-15)
    assert phase.pump_charge(time, current, TREF, 5 * TREF) == pytest.approx(0.15e-15, rel=1e-3)


def test_charge_keeps_its_sign():
    time, current = pulses(-0.08e-15)
    assert phase.pump_charge(time, current, TREF, 5 * TREF) == pytest.approx(-0.08e-15, rel=1e-3)


def test_charge_window_outside_fails():
    time, current = pulses(0.1e-15)
    with pytest.raises(ValueError):
        phase.pump_charge(time, current, 0.0, 10 * TREF)


def test_charge_garbled_fails():
    time, current = pulses(0.1e-15)
    current[3] = np.nan
    with pytest.raises(ValueError):
        phase.pump_charge(time, current, TREF, 5 * TREF)


def test_balance_of_a_line():
    # 12.5 uA of slope and zero at -6.4 ps
    skews = np.array([-20e-12, -10e-12, 0.0, 10e-12])
    charges = 12.5e-6 * (skews + 6.4e-12)
    assert phase.balance_skew(skews, charges) == pytest.approx(-6.4e-12, abs=1e-15)


def test_balance_in_any_order():
    skews = np.array([10e-12, -10e-12, 0.0])
    charges = 12.5e-6 * (skews - 3e-12)
    assert phase.balance_skew(skews, charges) == pytest.approx(3e-12, abs=1e-15)
    assert phase.balance_skew(skews[::-1], charges[::-1]) == pytest.approx(3e-12, abs=1e-15)


def test_balance_outside_the_skews_fails():
    skews = np.array([-10e-12, 0.0, 10e-12])
    with pytest.raises(ValueError):
        phase.balance_skew(skews, 12.5e-6 * (skews + 15e-12))


def test_balance_falling_charge_fails():
    # a swapped REF and FB makes the charge fall with the skew
    skews = np.array([-10e-12, 0.0, 10e-12])
    with pytest.raises(ValueError):
        phase.balance_skew(skews, -12.5e-6 * skews)


def test_balance_garbled_fails():
    with pytest.raises(ValueError):
        phase.balance_skew([0.0, 1e-11], [np.nan, 1e-16])
    with pytest.raises(ValueError):
        phase.balance_skew([0.0], [0.0])
