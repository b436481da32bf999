import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "aids"))
import pfd_check  # noqa: E402

CASE = json.loads((ROOT / "tests" / "cases" / "pfd_edges.json").read_text())


def test_widths_of_a_known_cycle():
    up, dn, net = pfd_check.widths({"up_rise": 10e-12, "up_fall": 40e-12, "dn_rise": 25e-12, "dn_fall": 40e-12})
    assert up == pytest.approx(30.0)
    assert dn == pytest.approx(15.0)
    assert net == pytest.approx(15.0)


def test_swapped_edges_fail():
    with pytest.raises(ValueError):
        pfd_check.widths({"up_rise": 40e-12, "up_fall": 10e-12, "dn_rise": 25e-12, "dn_fall": 40e-12})


def test_missing_edge_fails():
    with pytest.raises(ValueError):
        pfd_check.widths({"up_rise": 10e-12, "up_fall": 40e-12, "dn_rise": 25e-12})


def test_overlap_in_both_orders():
    up_first = {"up_rise": 10e-12, "up_fall": 40e-12, "dn_rise": 25e-12, "dn_fall": 45e-12}
    dn_first = {"up_rise": 25e-12, "up_fall": 45e-12, "dn_rise": 10e-12, "dn_fall": 40e-12}
    assert pfd_check.overlap(up_first) == pytest.approx(15.0)
    assert pfd_check.overlap(dn_first) == pytest.approx(15.0)


def test_recorded_case():
    nets = [pfd_check.widths(edges)[2] for edges in CASE["edges_s"]]
    assert pfd_check.zero_offset(CASE["offsets_ps"], nets) == pytest.approx(CASE["skew_ps"])
    assert pfd_check.overlap(CASE["edges_s"][2]) == pytest.approx(CASE["overlap_at_zero_ps"])
    assert pfd_check.wrong_signs(CASE["offsets_ps"], nets) == []


def test_zero_offset_with_unequal_slopes_in_both_orders():
    offsets, nets = [-10, 0, 10], [-20.0, -4.0, 6.0]
    assert pfd_check.zero_offset(offsets, nets) == pytest.approx(4.0)
    assert pfd_check.zero_offset(offsets[::-1], nets[::-1]) == pytest.approx(4.0)


def test_zero_offset_fails_without_a_rising_crossing():
    with pytest.raises(ValueError):
        pfd_check.zero_offset([-10, 0, 10], [3.0, 5.0, 8.0])
    with pytest.raises(ValueError):
        pfd_check.zero_offset([-10, 0, 10], [10.0, 0.5, -10.0])
    with pytest.raises(ValueError):
        pfd_check.zero_offset([-10, 0, 10], [-10.0, math.nan, 10.0])


def test_zero_offset_fails_on_short_input():
    with pytest.raises(ValueError):
        pfd_check.zero_offset([-10, 0, 10], [-10.0, 0.0])


def test_wrong_signs_are_named():
    assert pfd_check.wrong_signs([-10, 0, 10], [-9.0, 0.3, 11.0]) == []
    assert pfd_check.wrong_signs([-10, 0, 10], [9.0, 0.3, -11.0]) == [-10, 10]


def test_slope_between_offsets():
    offsets, nets = [-10, 0, 10, 50], [-14.0, 0.0, 14.0, 54.0]
    assert pfd_check.slope(offsets, nets, -10, 10) == pytest.approx(1.4)
    assert pfd_check.slope(offsets, nets, 10, 50) == pytest.approx(1.0)
    assert pfd_check.slope(offsets, nets, 10, -10) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        pfd_check.slope(offsets, nets, -50, 10)


def test_extra_high_time_of_a_clean_pulse_is_small():
    assert pfd_check.extra_high_time(24.0, 2 * 25.5) == pytest.approx(1.5)


def test_an_output_that_sets_again_after_reset_fails():
    with pytest.raises(ValueError):
        pfd_check.extra_high_time(24.0, 24.0 + 3650.0)
    with pytest.raises(ValueError):
        pfd_check.extra_high_time(24.0, 2 * 24.0 + 25.0)


@pytest.mark.parametrize("width, area", [(float("nan"), 48.0), (24.0, float("inf"))])
def test_extra_high_time_refuses_a_garbled_figure(width, area):
    with pytest.raises(ValueError):
        pfd_check.extra_high_time(width, area)
