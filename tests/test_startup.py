from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
import startup  # noqa: E402

RELEASE = 6e-9
PERIOD = 300e-12


def clock(periods, first=RELEASE + 100e-12):
    return first + np.concatenate([[0.0], np.cumsum(periods)])


# SETTLING TIME

def test_steady_clock_settles_at_its_eighth_edge():
    edges = clock([PERIOD] * 30)
    start = startup.periods_settled(edges, RELEASE)
    assert start == pytest.approx(100e-12 + 8 * PERIOD, abs=1e-15)


def test_slow_first_periods_are_skipped():
    # five periods at twice the final one, then steady
    edges = clock([2 * PERIOD] * 5 + [PERIOD] * 30)
    start = startup.periods_settled(edges, RELEASE)
    assert start == pytest.approx(100e-12 + 10 * PERIOD + 8 * PERIOD, abs=1e-15)


def test_period_just_outside_tolerance_breaks_the_run():
    periods = [PERIOD] * 4 + [1.06 * PERIOD] + [PERIOD] * 30
    start = startup.periods_settled(clock(periods), RELEASE)
    assert start == pytest.approx(100e-12 + 4 * PERIOD + 1.06 * PERIOD + 8 * PERIOD, abs=1e-15)


def test_edges_before_release_are_ignored():
    edges = clock([PERIOD] * 30, first=RELEASE - 10 * PERIOD + 50e-12)
    start = startup.periods_settled(edges, RELEASE)
    first_after = edges[edges > RELEASE][0]
    assert start == pytest.approx(first_after - RELEASE + 8 * PERIOD, abs=1e-15)


def test_too_few_edges_is_no_start():
    assert startup.periods_settled(clock([PERIOD] * 5), RELEASE) is None
    assert startup.periods_settled([], RELEASE) is None


def test_a_clock_that_keeps_drifting_never_settles():
    periods = PERIOD * 1.1 ** np.arange(20)
    assert startup.periods_settled(clock(periods), RELEASE) is None


@pytest.mark.parametrize("edges", [[1e-9, float("nan"), 2e-9], [3e-9, 2e-9, 4e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        startup.periods_settled(edges, RELEASE)


# DIVIDER OUTPUT

def test_fb_toggle_needs_a_rise_and_a_fall_after_release():
    assert startup.toggles([7e-9], [12e-9], RELEASE)
    assert startup.toggles([12e-9], [7e-9], RELEASE)
    assert not startup.toggles([7e-9, 11e-9], [5e-9], RELEASE)
    assert not startup.toggles([5e-9], [7e-9, 11e-9], RELEASE)
    assert not startup.toggles([], [], RELEASE)
    with pytest.raises(ValueError):
        startup.toggles([7e-9, float("inf")], [8e-9], RELEASE)


# DECK

def test_deck_holds_rst_until_release_only_when_asked():
    held = startup.deck("tt", 15, True, "wave.dat", 0.45)
    free = startup.deck("tt", 15, False, "wave.dat", 0.45)
    assert "6.0000e-09 0.7 6.0200e-09 0" in held
    assert "Vrst drv_rst 0 PWL(0.0000e+00 0 1.0000e-09 0)" in free
    assert "uic" in held


def test_deck_holds_vctrl_at_the_tap_it_is_given():
    held = startup.deck("ss", 0, True, "wave.dat", 0.4285)
    assert "Vctrl vhold 0 0.428500\n" in held
    assert ".ic v(vctrl)=0.428500\n" in held
    assert "0.45" not in held.split(".include")[-1]
    assert "Vctrl vhold 0 0.473500\n" in startup.deck("ff", 15, True, "wave.dat", 0.4735)


def test_deck_takes_the_step_cap_it_is_given():
    assert "tran 2.5000e-12 2.0000e-08 0 2.5000e-12 uic" in startup.deck("tt", 0, True, "wave.dat", 0.45)
    assert "tran 1.2500e-12 2.0000e-08 0 1.2500e-12 uic" in startup.deck("tt", 0, True, "wave.dat", 0.45, 1.25e-12)


def test_a_failed_run_that_did_not_collapse_is_not_repeated(tmp_path, monkeypatch):
    calls = []

    def failing(deck, folder, name):
        calls.append(deck)
        (folder / f"{name}.log").write_text("Error: unknown subckt\n")
        raise startup.spicerun.SimulationError("unknown subckt")

    monkeypatch.setattr(startup.spicerun, "run", failing)
    with pytest.raises(startup.spicerun.SimulationError):
        startup.run_case("tt", 0, True, tmp_path, 0.45)
    assert len(calls) == 1


def fake_runs(collapse_ramp=0, collapse_quiet=0, collapse_release=0):
    """A stand-in for spicerun.run: the held runs write a named record of two nodes (VREG at 0.40 V
    after the ramp and 0.45 V before release), runs from release write nothing; each kind collapses
    its first given number of times."""
    calls = {"ramp": [], "quiet": [], "release": []}
    collapses = {"ramp": collapse_ramp, "quiet": collapse_quiet, "release": collapse_release}

    def run(deck, folder, name):
        kind = "release" if " all\n" not in deck else "ramp" if name.endswith("_ramp") else "quiet"
        calls[kind].append(deck)
        if len(calls[kind]) <= collapses[kind]:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise startup.spicerun.SimulationError("timestep too small")
        vreg = {"ramp": 0.40, "quiet": 0.45}.get(kind)
        if vreg:
            (folder / f"{name}.txt").write_text(f"time vreg xring.s0_1 vdd#branch\n0 0 0 0\n1e-9 {vreg} 0.3 -1e-3\n")
        return {}

    return run, calls


def test_a_collapsed_run_is_repeated_once_with_half_the_cap(tmp_path, monkeypatch):
    run, calls = fake_runs(collapse_release=5)
    monkeypatch.setattr(startup.spicerun, "run", run)
    with pytest.raises(startup.spicerun.SimulationError):
        startup.run_case("tt", 0, True, tmp_path, 0.45)
    assert len(calls["ramp"]) == 1 and len(calls["quiet"]) == 1 and len(calls["release"]) == 2
    assert "tran 1.2500e-12" in calls["release"][1]
    assert (tmp_path / "b0_rst_collapsed.log").exists()


def test_a_collapsed_ramp_run_is_repeated_at_the_release_cap(tmp_path, monkeypatch):
    run, calls = fake_runs(collapse_ramp=1, collapse_release=5)
    monkeypatch.setattr(startup.spicerun, "run", run)
    with pytest.raises(startup.spicerun.SimulationError):
        startup.run_case("tt", 15, True, tmp_path, 0.45)
    assert len(calls["ramp"]) == 2
    assert f"tran {startup.MAX_STEP:.4e} {startup.QUIET_FROM:.4e} " in calls["ramp"][1]
    assert f" {startup.MAX_STEP:.4e} uic\n" in calls["ramp"][1]
    # the run from release starts from the held record's nodes, not from its branch current
    release = calls["release"][0]
    assert ".ic v(vreg)=0.45 v(xring.s0_1)=0.3\n" in release
    assert "#branch" not in release.split(".options")[0].split("* NEXT STAGES")[-1]


def test_a_collapsed_quiet_run_is_repeated_at_the_held_cap_from_the_ramp_state(tmp_path, monkeypatch):
    run, calls = fake_runs(collapse_quiet=1, collapse_release=5)
    monkeypatch.setattr(startup.spicerun, "run", run)
    with pytest.raises(startup.spicerun.SimulationError):
        startup.run_case("tt", 0, True, tmp_path, 0.45)
    assert len(calls["ramp"]) == 1 and len(calls["quiet"]) == 2
    assert f" {startup.QUIET_STEP:.4e}\n" in calls["quiet"][0]
    assert f" {startup.HELD_STEP:.4e}\n" in calls["quiet"][1]
    for quiet in calls["quiet"]:
        assert ".ic v(vreg)=0.4 v(xring.s0_1)=0.3\n" in quiet
        assert " uic" not in quiet
    assert ".ic v(vreg)=0.45 v(xring.s0_1)=0.3\n" in calls["release"][0]


# HELD POWER-UP

def test_held_deck_stops_before_release_and_writes_every_vector():
    held = startup.deck("tt", 0, True, "held.txt", 0.45, startup.HELD_STEP, until=startup.HELD_UNTIL)
    assert startup.HELD_UNTIL < startup.RST_RELEASE
    assert (f"tran 2.5000e-12 {startup.HELD_UNTIL:.4e} {startup.HELD_UNTIL - 4 * startup.HELD_STEP:.4e} "
            f"{startup.HELD_STEP:.4e} uic") in held
    assert startup.HELD_STEP > startup.MAX_STEP
    assert "wrdata held.txt all" in held and "set wr_vecnames" in held
    assert ".ic v(vctrl)=0.450000" in held


def test_quiet_deck_goes_on_from_the_ramp_to_just_before_release():
    state = {"vreg": 0.4012, "xbias.nbias": 0.2180}
    quiet = startup.deck("tt", 0, True, "held.txt", 0.45, startup.QUIET_STEP, until=startup.HELD_UNTIL,
                         state=state, since=startup.QUIET_FROM)
    length = startup.HELD_UNTIL - startup.QUIET_FROM
    assert (f"tran 2.5000e-12 {length:.4e} {length - 4 * startup.QUIET_STEP:.4e} "
            f"{startup.QUIET_STEP:.4e}\n") in quiet
    assert startup.RAMP < startup.QUIET_FROM < startup.HELD_UNTIL
    assert "Vdd vdd 0 PWL(0.0000e+00 0.7)" in quiet
    assert (f"Vrst drv_rst 0 PWL(0.0000e+00 0.7 {startup.RST_RELEASE - startup.QUIET_FROM:.4e} 0.7 "
            f"{startup.RST_RELEASE + startup.EDGE - startup.QUIET_FROM:.4e} 0)") in quiet
    assert ".ic v(vreg)=0.4012 v(xbias.nbias)=0.218" in quiet
    assert "chgtol=1e-16" in quiet and "wrdata held.txt all" in quiet


def test_release_deck_moves_every_source_back_and_starts_from_the_state():
    state = {"vreg": 0.4512, "xbias.nbias": 0.2180, "vctrl": 0.45}
    release = startup.deck("tt", 15, True, "wave.dat", 0.45, state=state)
    shift = startup.HELD_UNTIL
    assert "Vdd vdd 0 PWL(0.0000e+00 0.7)" in release
    assert "Vband0 drv_band0 0 PWL(0.0000e+00 0.7)" in release
    assert "Vtsel0 drv_tsel0 0 PWL(0.0000e+00 0)" in release
    assert (f"Vrst drv_rst 0 PWL(0.0000e+00 0.7 {startup.RST_RELEASE - shift:.4e} 0.7 "
            f"{startup.RST_RELEASE + startup.EDGE - shift:.4e} 0)") in release
    assert ".ic v(vreg)=0.4512 v(xbias.nbias)=0.218 v(vctrl)=0.45" in release
    assert f"tran 2.5000e-12 {startup.STOP[15] - shift:.4e} 0 2.5000e-12\n" in release
    assert "chgtol" not in release


def test_pwl_moved_back_starts_at_the_value_it_had_reached():
    assert startup.pwl([(0.0, 0.0), (1e-9, 0.7)]) == "PWL(0.0000e+00 0 1.0000e-09 0.7)"
    assert startup.pwl([(0.0, 0.0), (1e-9, 0.7)], 0.5e-9) == "PWL(0.0000e+00 0.35 5.0000e-10 0.7)"
    assert startup.pwl([(0.0, 0.0), (1e-9, 0.7), (6e-9, 0.7), (6.02e-9, 0.0)], 5.9e-9) == \
        "PWL(0.0000e+00 0.7 1.0000e-10 0.7 1.2000e-10 0)"


def test_final_state_reads_the_last_row_without_branches_or_internal_nodes(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("time vreg n.xbias.n1#di vdd#branch time p0\n0 0 0 0 0 0\n1e-9 0.3 0.1 -2e-3 1e-9 0.05\n"
                    "2e-9 0.45 0.2 -3e-3 2e-9 0.01\n")
    assert startup.final_state(path) == {"vreg": 0.45, "p0": 0.01}


@pytest.mark.parametrize("text", ["", "time vreg\n", "0 0\n1e-9 0.45\n", "time vreg\n0 0\n1e-9 nan\n",
                                  "time vreg\n0 0\n1e-9\n", "time vreg\n0 0\n1e-9 x\n", "time vdd#branch\n0 0\n1 2\n"])
def test_final_state_of_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(startup.spicerun.SimulationError):
        startup.final_state(path)
    with pytest.raises(startup.spicerun.SimulationError):
        startup.final_state(tmp_path / "absent.txt")


# DRIFT

def test_drift_of_a_slowing_clock_is_positive_and_sized():
    # each period 0.3 ps longer than the last, so 1 ps per ns against a last period near 312 ps
    periods = PERIOD + 0.3e-12 * np.arange(40)
    drift = startup.period_drift(clock(periods), span=5e-9)
    assert drift == pytest.approx(0.32, rel=0.05)
    assert startup.period_drift(clock(periods[::-1]), span=5e-9) < 0


def test_a_short_span_leaves_out_the_start_before_it():
    # 170 ps periods after a start that shrinks them from 230 ps over the first 2 ns
    start = 230e-12 - 6e-12 * np.arange(10)
    edges = clock(np.concatenate([start, [170e-12] * 25]))
    assert abs(startup.period_drift(edges, span=3e-9)) < 1e-6
    assert startup.period_drift(edges, span=edges[-1] - edges[0]) < -0.5
    assert edges[-1] - edges[10] > 3e-9


def test_drift_needs_edges():
    with pytest.raises(ValueError):
        startup.period_drift(clock([PERIOD] * 2))


# RUNNING CLOCK

def test_running_needs_enough_edges_up_to_the_end():
    edges = clock([PERIOD] * 30)
    assert startup.running(edges, RELEASE, edges[-1] + 100e-12)
    assert not startup.running(edges, RELEASE, edges[-1] + 3e-9)
    assert not startup.running(edges[:7], RELEASE, edges[6] + 100e-12)
    assert not startup.running([], RELEASE, 20e-9)


def test_each_end_band_runs_at_the_corner_tap(tmp_path, monkeypatch, capsys):
    runs = []

    def case(corner, band, hold, folder, vmid):
        runs.append((corner, band, hold, vmid))
        return 5e-9, True, True, 4e9, 0.01

    monkeypatch.setattr(startup.blocks, "vmid_tap", lambda corner, folder: {"ss": 0.4285, "ff": 0.4735}[corner])
    monkeypatch.setattr(startup, "run_case", case)
    monkeypatch.setattr(startup.kitcell, "cell_text", lambda name: "")
    assert startup.run_corner("ss", tmp_path)
    assert runs == [("ss", 0, True, 0.4285), ("ss", 15, True, 0.4285)]
    assert "vmid_v = 0.4285" in capsys.readouterr().out
    runs.clear()
    startup.run_corner("ff", tmp_path, margin=True)
    assert {vmid for *_, vmid in runs} == {0.4735} and len(runs) == 4


def test_a_failed_run_ends_the_bench_rather_than_reading_as_no_start(tmp_path, monkeypatch, capsys):
    def case(corner, band, hold, folder, vmid):
        raise startup.spicerun.SimulationError("the netlist has no lf subcircuit")

    monkeypatch.setattr(startup.blocks, "vmid_tap", lambda corner, folder: 0.4509)
    monkeypatch.setattr(startup, "run_case", case)
    monkeypatch.setattr(startup.kitcell, "cell_text", lambda name: "")
    with pytest.raises(startup.spicerun.SimulationError):
        startup.run_corner("tt", tmp_path)
    assert "startup_ok" not in capsys.readouterr().out
