import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]
import blocks  # noqa: E402
import spicerun  # noqa: E402

TAP = 0.4285  # the ss vmid tap, away from 0.45 V so a fixed 0.45 V shows


def linear(f_at_vmid, slope):
    def oscillator(corner, band, vctrl, folder, guess=None, gate=None, settle=None):
        return f_at_vmid + slope * (vctrl - TAP), 0.4
    return oscillator


def test_search_lands_within_the_tolerance(monkeypatch):
    monkeypatch.setattr(blocks, "oscillator", linear(3.0745e9, 13.5e9))
    vctrl, frequency, slope, _ = blocks.start_vctrl("ss", 12, 3.0e9, Path("."), (3.07e9, 0.4), TAP)
    assert abs(frequency / 3.0e9 - 1) < blocks.START_TOLERANCE
    assert vctrl == pytest.approx(TAP - 0.0745e9 / 13.5e9, abs=1e-5)
    assert slope == pytest.approx(13.5e9)


def test_loose_tolerance_returns_a_point_inside_it(monkeypatch):
    monkeypatch.setattr(blocks, "oscillator", linear(3.0745e9, 13.5e9))
    _, frequency, _, _ = blocks.start_vctrl("ss", 12, 3.0e9, Path("."), (3.07e9, 0.4), TAP, 5e-3)
    assert abs(frequency / 3.0e9 - 1) < 5e-3


def test_falling_band_fails(monkeypatch):
    monkeypatch.setattr(blocks, "oscillator", linear(3.0745e9, -13.5e9))
    with pytest.raises(spicerun.SimulationError):
        blocks.start_vctrl("ss", 12, 3.0e9, Path("."), (3.07e9, 0.4), TAP)


def test_target_out_of_reach_fails(monkeypatch):
    monkeypatch.setattr(blocks, "oscillator", lambda *args, **kwargs: (2.0e9, 0.4))
    with pytest.raises(spicerun.SimulationError):
        blocks.start_vctrl("ss", 12, 3.0e9, Path("."), (2.0e9, 0.4), TAP)
