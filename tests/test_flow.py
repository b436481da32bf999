import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace("corner slow", "corner TEMP").replace("corner fast", "corner slow").replace("corner TEMP", "corner fast")


# CORNER SLACKS

def test_known_report_gives_its_worst_slacks():
    table = flow.parse_corner_slacks(case("flow_corners.rpt"))
    assert table[("slow", "setup")]["path delay"] == pytest.approx(684.02)
    assert flow.worst_slacks(table) == {"setup": pytest.approx(478.41), "hold": pytest.approx(20.87)}


def test_negative_slacks_keep_their_sign():
    worst = flow.worst_slacks(flow.parse_corner_slacks(case("flow_corners_negative.rpt")))
    assert worst == {"setup": pytest.approx(-37.5), "hold": pytest.approx(-4.5)}


@pytest.mark.parametrize("swap", [False, True])
def test_worst_is_taken_over_both_corners_in_either_order(swap):
    text = case("flow_corners_negative.rpt")
    if swap:
        text = swap_corners(text)
    table = flow.parse_corner_slacks(text)
    worst = flow.worst_slacks(table)
    setup_corner = "fast" if swap else "slow"
    hold_corner = "slow" if swap else "fast"
    assert min(table[(setup_corner, "setup")].values()) == worst["setup"] == pytest.approx(-37.5)
    assert min(table[(hold_corner, "hold")].values()) == worst["hold"] == pytest.approx(-4.5)


def test_missing_corner_section_fails():
    with pytest.raises(flow.FlowError, match="no hold slack at fast"):
        flow.parse_corner_slacks(case("flow_corners_missing.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="cannot parse"):
        flow.parse_corner_slacks(case("flow_corners_garbled.rpt"))


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Group Slack\nclk 12.00\n"])
def test_empty_or_unsectioned_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slacks(text)


# ROUTE VIOLATIONS

def test_route_violations_are_counted():
    assert flow.count_route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_reads_zero():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    assert flow.count_route_violations("", log) == 0


def test_report_and_log_that_disagree_fail():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.count_route_violations(case("flow_route_drc.rpt"), log)


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.count_route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError, match="cannot parse"):
        flow.count_route_violations("Tool failed before writing the report\n", case("flow_route.log"))


# DERATES

def test_final_sdc_carries_both_derates():
    assert flow.read_derates(case("flow_final.sdc")) == {"early": 0.95, "late": 1.05}


def test_final_sdc_without_early_derate_fails():
    with pytest.raises(flow.FlowError, match="derates"):
        flow.read_derates(case("flow_final_late_only.sdc"))


def test_swapped_derates_fail():
    text = case("flow_final.sdc").replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    with pytest.raises(flow.FlowError, match="derates"):
        flow.read_derates(text)


# RUNS

def test_failed_make_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: flow.subprocess.CompletedProcess(args, 2))
    with pytest.raises(flow.FlowError, match="code 2"):
        flow.run_flow(tmp_path / "orfs")


def test_missing_reports_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.sys, "argv", ["flow.py", "--dir", str(tmp_path), "--no-run"])
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.main()
