from pathlib import Path

import numpy as np
import pytest

import divstop
import spicerun

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def steps(times, levels):
    """A waveform that holds each (time, level) pair from its time on."""
    grid = np.linspace(0, 30e-9, 3001)
    values = np.zeros_like(grid)
    for start, level in zip(times, levels):
        values[grid >= start] = level
    return grid, values


# CROSSINGS

def test_only_edges_after_the_quiet_time_count():
    grid, fb = steps([0.5e-9, 1.5e-9, 5e-9, 9e-9, 20e-9], [VDD, 0, VDD, 0, VDD])
    assert divstop.crossings_after(grid, fb, VDD / 2, 2e-9) == 3


def test_a_glitch_through_half_supply_counts_twice():
    grid, fb = steps([10e-9, 10.05e-9], [0.6 * VDD, 0])
    assert divstop.crossings_after(grid, fb, VDD / 2, 2e-9) == 2


def test_a_glitch_below_half_supply_does_not_count():
    grid, fb = steps([10e-9, 10.05e-9], [0.4 * VDD, 0])
    assert divstop.crossings_after(grid, fb, VDD / 2, 2e-9) == 0


@pytest.mark.parametrize("level", [0.0, VDD])
def test_a_quiet_fb_at_either_rail_has_no_edge(level):
    grid = np.linspace(0, 30e-9, 301)
    assert divstop.crossings_after(grid, np.full_like(grid, level), VDD / 2, 2e-9) == 0


def test_an_edge_between_samples_at_the_quiet_time_counts():
    grid = np.array([0, 1.9e-9, 2.1e-9, 30e-9])
    fb = np.array([0, 0, VDD, VDD])
    assert divstop.crossings_after(grid, fb, VDD / 2, 2e-9) == 1


@pytest.mark.parametrize("times, values", [
    ([0, 1e-9, 3e-9], [0, np.nan, 0]),
    ([0, 3e-9, 2e-9], [0, 0, 0]),
    ([0, 1e-9], [0, 0, 0]),
    ([0, 1e-9, 1.5e-9], [0, 0, 0]),
    ([], []),
])
def test_garbled_or_short_records_fail(times, values):
    with pytest.raises(divstop.MeasurementError):
        divstop.crossings_after(times, values, VDD / 2, 2e-9)


# FILES

def test_a_file_with_one_glitch_gives_two_edges():
    assert divstop.fb_edges(CASES / "divstop_one_glitch.txt", "high", VDD) == 2


def test_the_wrong_clock_state_fails():
    with pytest.raises(spicerun.SimulationError):
        divstop.fb_edges(CASES / "divstop_one_glitch.txt", "low", VDD)


def test_a_running_clock_fails():
    with pytest.raises(spicerun.SimulationError):
        divstop.fb_edges(CASES / "divstop_clock_running.txt", "high", VDD)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        divstop.fb_edges(CASES / "divstop_garbled.txt", "high", VDD)
    with pytest.raises(spicerun.SimulationError):
        divstop.fb_edges(tmp_path / "absent.txt", "high", VDD)


# DECK

def test_the_deck_holds_ck_by_its_driver_input():
    high = divstop.deck("tt", "high", "inv.sp", "probe.txt")
    low = divstop.deck("tt", "low", "inv.sp", "probe.txt")
    assert "Xck 0 vsup 0 ck" in high
    assert "Xck 0 vsup vsup ck" in low


# CONTROL

def test_a_divide_by_16_gives_two_crossings_every_16_cycles():
    assert divstop.expected_edges(2e9, 2e-9, 20e-9) == pytest.approx(4.5)
    assert divstop.expected_edges(2e9, 2e-9, 20e-9, n=8) == pytest.approx(9.0)


def test_the_control_takes_one_crossing_either_way():
    assert divstop.control_agrees(4, 4.5) and divstop.control_agrees(5, 4.5)
    assert divstop.control_agrees(3.5, 4.5)
    assert not divstop.control_agrees(0, 4.5)
    assert not divstop.control_agrees(9, 4.5)


@pytest.mark.parametrize("clock_hz, start, stop", [(0.0, 2e-9, 20e-9), (2e9, 20e-9, 2e-9)])
def test_a_control_without_clock_or_window_fails(clock_hz, start, stop):
    with pytest.raises(divstop.MeasurementError):
        divstop.expected_edges(clock_hz, start, stop)


def test_the_running_deck_drives_ck_from_a_pulse():
    running = divstop.deck("tt", "running", "inv.sp", "probe.txt")
    assert "Vclock clock_in 0 PULSE(" in running and "Xck 0 vsup clock_in ck" in running
    assert ".tran 5.000e-12 2.000e-08" in running
    assert "Vclock" not in divstop.deck("tt", "high", "inv.sp", "probe.txt")


# HELD RUNS

def held_runs(collapses, message="doAnalyses: TRAN:  Timestep too small"):
    """A stand-in for spicerun.run that fails the first runs, then writes fb and ck2 quiet with ck held high."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) <= collapses:
            (Path(folder) / f"{name}.log").write_text(message + "\n")
            raise spicerun.SimulationError(message)
        grid = np.linspace(0, 30e-9, 301)
        rows = ["time v(fb) v(ck) v(xdut.ck2)"] + [f"{t:.6e} 0.7 0.7 0.0" for t in grid]
        (Path(folder) / "clock_high.txt").write_text("\n".join(rows) + "\n")
        return {}

    return run, decks


def test_a_held_run_takes_the_coarse_cap(tmp_path, monkeypatch):
    run, decks = held_runs(0)
    monkeypatch.setattr(divstop.spicerun, "run", run)
    assert divstop.run_state("tt", "high", tmp_path) == 0
    assert len(decks) == 1 and f"0 {divstop.HELD_MAX_STEP:.3e} uic" in decks[0]


def test_a_collapsed_held_run_is_repeated_at_the_fine_cap(tmp_path, monkeypatch):
    run, decks = held_runs(1)
    monkeypatch.setattr(divstop.spicerun, "run", run)
    assert divstop.run_state("tt", "high", tmp_path) == 0
    assert len(decks) == 2 and f"0 {divstop.MAX_STEP:.3e} uic" in decks[1]
    assert (tmp_path / "clock_high_collapsed.log").exists()


@pytest.mark.parametrize("collapses, message", [(2, "doAnalyses: TRAN:  Timestep too small"),
                                                (1, "Error: unknown subckt: div")])
def test_a_held_run_that_fails_again_or_otherwise_fails(tmp_path, monkeypatch, collapses, message):
    run, decks = held_runs(collapses, message)
    monkeypatch.setattr(divstop.spicerun, "run", run)
    with pytest.raises(spicerun.SimulationError):
        divstop.run_state("tt", "high", tmp_path)
    assert len(decks) == collapses


def test_the_control_keeps_the_fine_cap():
    running = divstop.deck("tt", "running", "inv.sp", "probe.txt")
    assert f"0 {divstop.MAX_STEP:.3e} uic" in running
    assert divstop.HELD_MAX_STEP > divstop.MAX_STEP
