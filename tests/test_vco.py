import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

import vco  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sine(hertz, stop=5e-9, step=1e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, 0.4 * np.sin(2 * np.pi * hertz * time + phase)


# FREQUENCY

def test_frequency_of_a_sine():
    time, signal = sine(3.2e9)
    assert vco.frequency(time, signal) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_uses_the_last_periods():
    time = np.arange(0.0, 6e-9, 1e-12)
    settling = np.where(time < 3e-9, 2e9 * time, 2e9 * 3e-9 + 3e9 * (time - 3e-9))
    signal = np.sin(2 * np.pi * settling)
    assert vco.frequency(time, signal, periods=4) == pytest.approx(3e9, rel=1e-3)


def test_frequency_ignores_duty_cycle_and_polarity():
    time, signal = sine(2.5e9)
    square = np.where(signal > 0.2, 0.45, -0.45)
    assert vco.frequency(time, square) == pytest.approx(2.5e9, rel=2e-3)
    assert vco.frequency(time, -square) == pytest.approx(2.5e9, rel=2e-3)


def test_frequency_needs_enough_crossings():
    time, signal = sine(1e9, stop=3e-9)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time, signal, periods=6)


def test_frequency_rejects_flat_nan_and_mismatched_input():
    time, signal = sine(3e9)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time, np.full_like(time, 0.2))
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time, broken)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time[:-1], signal)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time[::-1], signal)


def test_garbled_waveform_file_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_vectors(CASES / "vco_garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_vectors(CASES / "vco_missing.txt")


# OVERLAP

def table_of(rows):
    return {(band, vctrl): value for band, vctrl, value in rows}


def test_overlap_known_answer():
    # spans 1.0 and 1.2 GHz; band 1 starts 0.6 GHz below the top of band 0
    table = table_of([(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.4), (1, 0.55, 3.6)])
    assert vco.band_overlap_pct(table, bands=[0, 1]) == pytest.approx(50.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    good = [(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.2), (1, 0.55, 3.2)]
    poor = [(2, 0.35, 3.1), (2, 0.55, 4.1)]
    assert vco.band_overlap_pct(table_of(good + poor), bands=[0, 1, 2]) == pytest.approx(10.0)
    first = [(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.9), (1, 0.55, 3.9)]
    then = [(2, 0.35, 3.1), (2, 0.55, 4.1)]
    assert vco.band_overlap_pct(table_of(first + then), bands=[0, 1, 2]) == pytest.approx(10.0)


def test_overlap_is_negative_for_a_gap():
    table = table_of([(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 3.5), (1, 0.55, 4.5)])
    assert vco.band_overlap_pct(table, bands=[0, 1]) == pytest.approx(-50.0)


def test_overlap_fails_on_missing_or_falling_band():
    table = table_of([(0, 0.35, 2.0), (0, 0.55, 3.0), (1, 0.35, 2.4)])
    with pytest.raises(vco.MeasurementError):
        vco.band_overlap_pct(table, bands=[0, 1])
    falling = table_of([(0, 0.35, 3.0), (0, 0.55, 2.0), (1, 0.35, 2.4), (1, 0.55, 3.6)])
    with pytest.raises(vco.MeasurementError):
        vco.band_overlap_pct(falling, bands=[0, 1])


# GAIN

def test_slope_known_answer_and_sign():
    assert vco.slope(3.9, 4.1, 0.02) == pytest.approx(10.0)
    assert vco.slope(4.1, 3.9, 0.02) == pytest.approx(-10.0)
    with pytest.raises(vco.MeasurementError):
        vco.slope(3.9, 4.1, 0.0)


SS_TAP = 0.4285  # the ss vmid tap, away from 0.45 V so that a fixed 0.45 V shows


def ladder(vmid, top_ghz=4.62, ratio=1.13):
    """Sixteen bands at vmid, each 13% above the one below."""
    return {(band, vmid): top_ghz / ratio ** (15 - band) for band in range(16)}


def tap(table, vmid):
    return vco.tap_band(lambda band: table[(band, vmid)])


def test_tap_band_is_the_controller_band_at_the_tap():
    # 4.09 and 3.62 GHz around the target: the nearer one, band 14
    table = ladder(SS_TAP)
    assert table[(14, SS_TAP)] == pytest.approx(4.088, abs=1e-3)
    assert tap(table, SS_TAP) == 14
    # moved down 9%, band 15 (4.20 GHz) is nearer than band 14 (3.72 GHz)
    assert tap(ladder(SS_TAP, top_ghz=4.20), SS_TAP) == 15


def test_tap_band_takes_the_nearer_band_below_over_the_first_above():
    # band 10 is the first at or above 4.0 GHz but band 9 lies nearer, as the controller's neighbour check finds
    table = ladder(SS_TAP, top_ghz=4.45 * 1.13 ** 5)
    assert table[(10, SS_TAP)] == pytest.approx(4.45) and table[(9, SS_TAP)] == pytest.approx(3.938, abs=1e-3)
    assert tap(table, SS_TAP) == 9
    table[(9, SS_TAP)], table[(10, SS_TAP)] = 3.70, 4.02
    assert tap(table, SS_TAP) == 10


def test_tap_band_reads_the_tap_it_is_given():
    with pytest.raises(KeyError):
        tap(ladder(0.45), SS_TAP)


def test_least_rise_scales_with_the_step():
    assert vco.least_rise(0.35, 0.45) == pytest.approx(vco.LEAST_RISE)
    assert vco.least_rise(0.35, SS_TAP) == pytest.approx(vco.LEAST_RISE ** 0.785)
    assert vco.least_rise(SS_TAP, 0.55) == pytest.approx(vco.LEAST_RISE ** 1.215)
    with pytest.raises(vco.MeasurementError):
        vco.least_rise(0.55, 0.45)


# POWER

def test_power_of_a_steady_current():
    time = np.linspace(0, 1e-9, 101)
    assert vco.mean_power_mw(time, np.full_like(time, -4e-3), 0.7) == pytest.approx(2.8)


def test_power_averages_a_pulsed_current_over_its_window():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.25e-9, -8e-3, 0.0)
    assert vco.mean_power_mw(time, current, 0.7) == pytest.approx(1.4, rel=1e-2)


def test_power_sign_follows_the_branch_current():
    time = np.linspace(0, 1e-9, 11)
    assert vco.mean_power_mw(time, np.full_like(time, 1e-3), 0.7) < 0


@pytest.mark.parametrize("time, current", [
    ([0.0], [1e-3]),
    ([0.0, 1e-9], [1e-3]),
    ([0.0, 1e-9], [np.nan, 1e-3]),
    ([1e-9, 1e-9], [1e-3, 1e-3]),
])
def test_power_rejects_short_garbled_or_empty_windows(time, current):
    with pytest.raises(vco.MeasurementError):
        vco.mean_power_mw(time, current, 0.7)


# STEP CAP

def write_ring_wave(folder):
    """wave.txt of a 2 GHz ring, as the vco deck writes it."""
    time = np.arange(0.0, 4e-9, 1e-12)
    rows = ["time v(p0)-v(p4) v(vreg) v(xreg.gate) i(vdd)"]
    rows += [f"{t:.6e} {0.4 * np.sin(2 * np.pi * 2e9 * t):.6e} 0.45 0.2 -3e-3" for t in time]
    (Path(folder) / "wave.txt").write_text("\n".join(rows) + "\n")


def fake_runs(collapses):
    """A stand-in for spicerun.run that collapses the first runs, then writes a 2 GHz ring."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        folder = Path(folder)
        if len(decks) <= collapses:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise spicerun.SimulationError("timestep too small")
        write_ring_wave(folder)
        return {}

    return run, decks


def test_a_collapse_halves_the_cap_for_the_rest_of_the_sweep(tmp_path, monkeypatch):
    run, decks = fake_runs(collapses=1)
    monkeypatch.setattr(vco.spicerun, "run", run)
    caps = {}
    ghz, _, _ = vco.measure("tt", 3, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", caps=caps)
    assert ghz == pytest.approx(2.0, rel=1e-3)
    assert caps["step"] == pytest.approx(vco.MAX_STEP_S / 2)
    vco.measure("tt", 4, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", caps=caps)
    assert len(decks) == 3
    assert f".tran {vco.MAX_STEP_S / 2:.4g} " in decks[-1]


def test_a_point_that_keeps_collapsing_fails(tmp_path, monkeypatch):
    run, _ = fake_runs(collapses=10)
    monkeypatch.setattr(vco.spicerun, "run", run)
    with pytest.raises(spicerun.SimulationError):
        vco.measure("tt", 3, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", caps={})


# BANDS AT THE TAP

def counting(table, vmid):
    asked = []

    def at(band):
        asked.append(band)
        return table[(band, vmid)]

    return at, asked


@pytest.mark.parametrize("top_ghz", [4.62, 4.20, 4.45 * 1.13 ** 5, 2.0 * 1.13 ** 15, 3.9])
def test_tap_band_reads_no_more_than_the_end_bands_and_the_search(top_ghz):
    table = ladder(SS_TAP, top_ghz=top_ghz)
    at, asked = counting(table, SS_TAP)
    whole = vco.blocks.controller_band(lambda band: table[(band, SS_TAP)], vco.KVCO_TARGET_GHZ)
    assert vco.tap_band(at) == whole
    assert asked[0] == 0 and asked[-1] == 15
    assert len(set(asked)) <= 8


def test_tap_band_reads_a_band_it_needs_that_is_missing():
    table = ladder(SS_TAP)
    del table[(11, SS_TAP)]
    at, _ = counting(table, SS_TAP)
    with pytest.raises(KeyError):
        vco.tap_band(at)


def test_rising_bands_pass_a_ladder_and_fail_a_swap_either_way():
    table = ladder(0.35)
    vco.rising_bands(table, 0.35)
    for lower, upper in ((3, 4), (14, 15), (0, 1)):
        swapped = dict(table)
        swapped[(lower, 0.35)], swapped[(upper, 0.35)] = table[(upper, 0.35)], table[(lower, 0.35)]
        with pytest.raises(vco.MeasurementError):
            vco.rising_bands(swapped, 0.35)
    flat = dict(table)
    flat[(8, 0.35)] = table[(7, 0.35)]
    with pytest.raises(vco.MeasurementError):
        vco.rising_bands(flat, 0.35)


def test_rising_bands_fail_on_a_missing_band_or_level():
    table = ladder(0.35)
    del table[(9, 0.35)]
    with pytest.raises(vco.MeasurementError):
        vco.rising_bands(table, 0.35)
    with pytest.raises(vco.MeasurementError):
        vco.rising_bands(ladder(0.35), 0.55)


# LOADS

def test_every_load_output_carries_its_diffusion_and_wire():
    deck = vco.deck("tt", 8, 0.45, 2.5e-12, 1e-9, Path("inverter.sp"))
    for name in ("ck_i", "ck_q", "ck_ib", "ck_qb", "ck_div"):
        assert re.search(rf"(?m)^Xload_\w+ 0 vdd {name} {name}_y INVx1_ASAP7_75t_L$", deck)
        assert re.search(rf"(?m)^C\w+ {name}_y 0 {{6\*cjfin\+cwire}}$", deck)


# OPERATING POINT

def test_initial_solution_reads_the_nodes_and_drops_the_branch_currents():
    nodes = vco.initial_solution((CASES / "vco_initial_solution.log").read_text())
    assert len(nodes) == 11
    assert nodes["xreg.gate"] == pytest.approx(0.4166)
    assert nodes["tsel0"] == pytest.approx(1.47261e-09)
    assert nodes["p0"] == pytest.approx(0.3118)
    assert not any("#" in name for name in nodes)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Initial Transient Solution", "Transient Solution"),
    lambda text: text.replace("xreg.gate                               0.4166", "xreg.gate   0.41x6"),
    lambda text: text.replace("p0                                      0.3118", "p0 0.3118 0.2"),
    lambda text: text.replace("xreg.gate                               0.4166", "xreg.gate   nan"),
    lambda text: text.split("vdd      ")[0],
])
def test_initial_solution_of_a_garbled_log_fails(change):
    text = change((CASES / "vco_initial_solution.log").read_text())
    with pytest.raises(vco.MeasurementError):
        vco.initial_solution(text)


def test_deck_starts_newton_from_a_nodeset_only_when_given_one():
    plain = vco.deck("tt", 8, 0.45, 2.5e-12, 1e-9, Path("inverter.sp"), 0.41)
    assert ".option method=trap noopiter" in plain and ".nodeset" not in plain
    nodes = {f"n{k}": 0.1 * k for k in range(10)} | {"xreg.gate": 0.4166}
    started = vco.deck("tt", 8, 0.45, 2.5e-12, 1e-9, Path("inverter.sp"), 0.41, nodes)
    assert "noopiter" not in started and re.search(r"(?m)^\.option method=trap$", started)
    written = re.findall(r"v\(([\w.]+)\)=(\S+)", " ".join(re.findall(r"(?m)^\.nodeset (.*)$", started)))
    assert {name: float(volts) for name, volts in written} == pytest.approx(nodes)


def solved_runs():
    """A stand-in for spicerun.run that writes a 2 GHz ring and a log whose solution names the band."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        folder = Path(folder)
        band = int(re.match(r"vco band (\d+)", deck).group(1))
        (folder / f"{name}.log").write_text("Initial Transient Solution\n-----\n\nNode  Voltage\n----  -------\n"
                                            f"vdd 0.7\nmarker {band}\nvdd#branch -0.004\n\n")
        write_ring_wave(folder)
        return {}

    return run, decks


def test_a_point_with_a_known_gate_starts_from_the_previous_solution(tmp_path, monkeypatch):
    run, decks = solved_runs()
    monkeypatch.setattr(vco.spicerun, "run", run)
    solutions = {}
    vco.measure("tt", 3, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", solutions=solutions)
    vco.measure("tt", 4, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", gate=0.2, solutions=solutions)
    vco.measure("tt", 5, 0.55, 2.0, tmp_path, tmp_path / "inverter.sp", solutions=solutions)
    vco.measure("tt", 6, 0.55, 2.0, tmp_path, tmp_path / "inverter.sp", gate=0.2, solutions=solutions)
    assert "noopiter" in decks[0] and "noopiter" in decks[2]
    assert "v(marker)=3" in decks[1] and "v(marker)=5" in decks[3]
    assert solutions["last"] == {"vdd": 0.7, "marker": 6.0}


def test_a_caller_without_solutions_keeps_the_gmin_start(tmp_path, monkeypatch):
    run, decks = solved_runs()
    monkeypatch.setattr(vco.spicerun, "run", run)
    vco.measure("tt", 3, 0.45, 2.0, tmp_path, tmp_path / "inverter.sp", gate=0.2)
    assert "noopiter" in decks[0] and ".nodeset" not in decks[0]
