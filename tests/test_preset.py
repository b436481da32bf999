import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]
import preset  # noqa: E402
import pumpdeck  # noqa: E402


def test_override_lines_follow_the_header():
    assert preset.override_lines({"temp": 0}) == ".temp 0\n"
    assert preset.override_lines({"rscale": 1.2, "cscale": 1.2}) == ".param rscale=1.2\n.param cscale=1.2\n"
    assert preset.override_lines({}) == ""


def test_every_corner_has_a_crossing_entry():
    assert set(preset.CROSSING) == {"tt", "ss", "ff"}


# SETTLING
def test_settling_time_of_a_step_down():
    times = [k * 1e-9 for k in range(10)]
    values = [0.55, 0.50, 0.45, 0.40, 0.36, 0.352, 0.351, 0.350, 0.350, 0.350]
    assert pumpdeck.settling_time(times, values, 0.35) == pytest.approx(5e-9)


def test_settling_time_sees_a_late_excursion():
    times = [k * 1e-9 for k in range(6)]
    values = [0.35, 0.35, 0.36, 0.35, 0.35, 0.35]
    assert pumpdeck.settling_time(times, values, 0.35) == pytest.approx(3e-9)


def test_unsettled_end_is_none():
    assert pumpdeck.settling_time([0, 1e-9, 2e-9], [0.55, 0.45, 0.40], 0.35) is None


def test_mismatched_columns_fail():
    with pytest.raises(ValueError):
        pumpdeck.settling_time([0, 1e-9], [0.35], 0.35)
