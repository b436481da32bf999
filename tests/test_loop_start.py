import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]
import loop  # noqa: E402

R = 2.6e3
C2 = 1.4e-12


def relaxing(charge, boost=0.0, v=0.45, tau=5e-9, stop=40e-9):
    """C2 loses charge at t = 0 and R refills it from a large C1 at nz = v with time constant tau."""
    time = np.linspace(0, stop, 4001)
    deficit = (charge / C2 - boost) * np.exp(-time / tau)
    return time, v - deficit, np.full_like(time, v)


def test_shared_charge_of_a_known_drop():
    time, vctrl, nz = relaxing(62e-15, tau=R * C2)
    assert loop.shared_charge(time, vctrl, nz, R, C2, 20e-9) == pytest.approx(62e-15, rel=0.01)


def test_shared_charge_counts_what_c2_still_lacks():
    # a slow refill leaves most of the charge on C2's account at 5 ns
    time, vctrl, nz = relaxing(62e-15, tau=R * C2)
    early = loop.shared_charge(time, vctrl, nz, R, C2, 5e-9)
    assert early == pytest.approx(62e-15, rel=0.01)


def test_boosted_start_reads_the_remainder():
    # a start 30 mV high against a 44 mV drop leaves 14 mV of C2's charge to find
    time, vctrl, nz = relaxing(62e-15, boost=0.030, tau=R * C2)
    assert loop.shared_charge(time, vctrl, nz, R, C2, 20e-9) == pytest.approx(62e-15 - 0.030 * C2, rel=0.01)


def test_shared_charge_outside_the_record_fails():
    time, vctrl, nz = relaxing(62e-15)
    with pytest.raises(ValueError):
        loop.shared_charge(time, vctrl, nz, R, C2, 50e-9)


def test_reference_edges_lead_fb_by_the_step_at_the_pin():
    fb = [16.5e-9, 20.5e-9, 24.5e-9]
    edges = loop.reference_edges(fb, 1, delay=15e-12)
    assert edges[1][0] + 15e-12 == pytest.approx(fb[1] - loop.PHASE_STEP, abs=1e-16)
    assert edges[2][0] - edges[1][0] == pytest.approx(loop.TREF, abs=1e-16)
    # the clearing pulse comes before the first paired edge
    assert edges[0][1] < edges[1][0]


def fake_previews(errors, boost=0.03):
    """A stand-in for the whole-deck preview that returns the given FB frequency errors in turn."""
    calls = []

    def preview(corner, start, folder):
        calls.append(dict(start))
        return [0.0, 4e-9, 8e-9], 1, errors[len(calls) - 1], start.get("boost", 0.0) + boost
    return preview, calls


def test_first_preview_sets_only_the_boost(monkeypatch):
    preview, calls = fake_previews([3e-3, 1e-5])
    monkeypatch.setattr(loop, "preview", preview)
    start, _, _, error = loop.start_state("tt", {"vctrl": 0.45, "kvco": 20e9}, Path("."))
    assert len(calls) == 2
    assert calls[1]["vctrl"] == 0.45 and calls[1]["boost"] == pytest.approx(0.03)
    assert start["vctrl"] == 0.45 and error == 1e-5


def test_trim_follows_the_second_preview(monkeypatch):
    # FB 0.1% slow at 20 GHz/V: 4 MHz, so 0.2 mV up
    preview, calls = fake_previews([3e-3, 1e-3, 2e-5])
    monkeypatch.setattr(loop, "preview", preview)
    start, _, _, _ = loop.start_state("tt", {"vctrl": 0.45, "kvco": 20e9}, Path("."))
    assert len(calls) == 3
    assert start["vctrl"] == pytest.approx(0.45 + 0.2e-3)
    assert start["boost"] == pytest.approx(0.03)


def test_previews_stop_at_their_count(monkeypatch):
    preview, calls = fake_previews([3e-3, 1e-3, 1e-3, 1e-3, 1e-3])
    monkeypatch.setattr(loop, "preview", preview)
    _, _, _, error = loop.start_state("tt", {"vctrl": 0.45, "kvco": 20e9}, Path("."))
    assert len(calls) == loop.PREVIEWS and error == 1e-3
