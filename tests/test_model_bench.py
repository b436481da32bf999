import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import sampled  # noqa: E402
import blocks  # noqa: E402
import spicerun  # noqa: E402

TREF = 4e-9
VDD = 0.7


# CHARGE A CYCLE

def pump_record(skews, charges, width=30e-12):
    """REF and FB pins with 20 ps edges, a clearing edge first, and a square current pulse of the given
    charge starting at the later of the two edges in each cycle."""
    time_s = np.arange(0.0, blocks.PUMP_FIRST + len(skews) * TREF, 1e-12)
    ref = np.zeros_like(time_s)
    fb = np.zeros_like(time_s)
    current = np.zeros_like(time_s)

    def pulse(signal, rise, high=TREF / 2):
        signal += np.clip((time_s - rise) / 20e-12, 0, 1) - np.clip((time_s - rise - high) / 20e-12, 0, 1)

    pulse(ref, blocks.PUMP_CLEAR, blocks.PUMP_FIRST / 2 - blocks.PUMP_CLEAR)
    pulse(fb, blocks.PUMP_CLEAR, blocks.PUMP_FIRST / 2 - blocks.PUMP_CLEAR)
    for k, (skew, charge) in enumerate(zip(skews, charges)):
        edge = blocks.PUMP_FIRST + k * TREF
        pulse(ref, edge)
        pulse(fb, edge + skew)
        start = edge + max(skew, 0.0) + 20e-12
        current[(time_s >= start) & (time_s < start + width)] = charge / width
    return time_s, VDD * ref, VDD * fb, current


def test_charges_and_skews_come_back_in_order():
    skews = [-20e-12, 0.0, 15e-12]
    charges = [-0.5e-15, 0.02e-15, 0.4e-15]
    measured, found = blocks.cycle_charges(*pump_record(skews, charges), VDD, 3)
    assert measured == pytest.approx(skews, abs=0.05e-12)
    assert found == pytest.approx(charges, rel=0.05, abs=1e-19)


def test_a_missing_edge_fails():
    time_s, ref, fb, current = pump_record([0.0, 5e-12], [0.0, 0.1e-15])
    fb[time_s > blocks.PUMP_FIRST + TREF - 1e-10] = 0.0
    with pytest.raises(spicerun.SimulationError):
        blocks.cycle_charges(time_s, ref, fb, current, VDD, 2)


def test_garbled_current_fails():
    time_s, ref, fb, current = pump_record([0.0, 5e-12], [0.0, 0.1e-15])
    current[len(current) // 2] = np.nan
    with pytest.raises(ValueError):
        blocks.cycle_charges(time_s, ref, fb, current, VDD, 2)


def logic_pulses(time_s, starts, width):
    level = np.zeros_like(time_s)
    for start in starts:
        level[(time_s >= start) & (time_s < start + width)] = VDD
    return level


def pfd_record(extra_up=(), up_width=20e-12):
    """REF at zero skew with UP 45 ps and DN 47 ps after each REF pin edge."""
    time_s, ref, _, _ = pump_record([0.0, 0.0], [0.0, 0.0])
    edges = [blocks.PUMP_CLEAR, blocks.PUMP_FIRST, blocks.PUMP_FIRST + TREF]
    up = logic_pulses(time_s, [edge + 10e-12 + 45e-12 for edge in edges] + list(extra_up), up_width)
    dn = logic_pulses(time_s, [edge + 10e-12 + 47e-12 for edge in edges], 18e-12)
    return time_s, ref, up, dn


def test_pfd_cycles_read_delay_and_widths():
    rows = blocks.pfd_cycles(*pfd_record(), VDD)
    assert rows[:, 0] == pytest.approx([45e-12, 45e-12], abs=1e-12)
    assert rows[:, 1] == pytest.approx([20e-12, 20e-12], abs=1e-12)
    assert rows[:, 2] == pytest.approx([18e-12, 18e-12], abs=1e-12)
    assert blocks._pfd_timing(rows, [-3e-12, 3e-12]) == pytest.approx((45e-12, 18e-12), abs=1e-12)


def test_an_oscillating_reset_fails():
    ringing = [blocks.PUMP_FIRST + 10e-12 + 45e-12 + k * 80e-12 for k in range(1, 4)]
    with pytest.raises(spicerun.SimulationError):
        blocks.pfd_cycles(*pfd_record(extra_up=ringing), VDD)


def test_a_stuck_up_fails():
    with pytest.raises(spicerun.SimulationError):
        blocks.pfd_cycles(*pfd_record(up_width=1.5e-9), VDD)


def test_timing_needs_a_late_fb():
    rows = np.array([[45e-12, 20e-12, 18e-12]])
    with pytest.raises(ValueError):
        blocks._pfd_timing(rows, [-3e-12])


# RING FIT AND LOCK POINTS

def test_fit_returns_the_gain_and_curvature_of_an_exact_band():
    gain, curve = 5.0, -30.0
    f = [3e9 * math.exp(gain * dv + curve * dv ** 2 / 2) for dv in (-0.04, 0.0, 0.04)]
    assert blocks.fit_gain(f[0], f[1], f[2], 0.04) == pytest.approx((gain, curve))
    with pytest.raises(spicerun.SimulationError):
        blocks.fit_gain(f[2], f[1], f[0], 0.04)


def test_fitted_lock_solves_the_band_model():
    vctrl, kvco = blocks.fitted_lock(3.9e9, 5.0, -30.0, 4.0e9, 0.4735)
    offset = vctrl - 0.4735
    assert 3.9e9 * math.exp(5.0 * offset - 15.0 * offset ** 2) == pytest.approx(4.0e9)
    assert kvco == pytest.approx(4.0e9 * (5.0 - 30.0 * offset))
    assert blocks.fitted_lock(3.9e9, 5.0, 0.0, 4.0e9, 0.4285)[0] == pytest.approx(0.4285 + math.log(4 / 3.9) / 5)


@pytest.mark.parametrize("target, band", [(2.5e9, 2), (3.0e9, 6), (4.0e9, 14), (1.0e9, 0), (9.0e9, 15)])
def test_controller_band_is_the_nearest_after_the_search(target, band):
    frequencies = [2.3e9 + 0.12e9 * k for k in range(16)]
    assert blocks.controller_band(frequencies.__getitem__, target) == band


def test_controller_band_checks_only_the_band_below():
    frequencies = [1e9 * (1 + 0.1 * k) for k in range(16)]
    frequencies[7] = 1.85e9  # above its upper neighbour, so the search stops there
    asked = []

    def frequency(band):
        asked.append(band)
        return frequencies[band]

    assert blocks.controller_band(frequency, 1.79e9) == 7
    assert 8 not in asked
    frequencies[6] = 1.78e9
    assert blocks.controller_band(frequencies.__getitem__, 1.79e9) == 6


# PARAMETER FILE

def test_parameter_file_has_every_name_once():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    values = {name: float(k + 1) for k, name in enumerate(bench.RNM_NAMES)}
    text = bench.rnm_text(values, "generated")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert text.startswith("# generated\n")
    assert [line.split()[0] for line in lines] == bench.RNM_NAMES
    assert float(lines[-1].split()[1]) == len(bench.RNM_NAMES)
    del values["ring_stop_v"]
    with pytest.raises(ValueError):
        bench.rnm_text(values, "generated")


def test_linear_curve_from_blocks_feeds_the_sampled_loop():
    curve = sampled.ChargeCurve(np.array(blocks.CURVE_SKEWS), 25e-6 * np.array(blocks.CURVE_SKEWS))
    assert sampled.small_signal_gain(curve) == pytest.approx(25e-6)


def test_generated_file_says_how_it_was_made():
    import rnm_params
    text = rnm_params.generated("# written by the bench\nfref_hz 2.5e8\n\nring_hz_b0 1e9\n", "ss")
    lines = text.splitlines()
    assert lines[0].startswith("# generated by tools/rnm_params.py") and " ss " in lines[0]
    assert lines[1:] == ["fref_hz 2.5e8", "ring_hz_b0 1e9"]
    for garbled in ("fref_hz 2.5e8\n", "# only a comment\n", ""):
        with pytest.raises(ValueError):
            rnm_params.generated(garbled, "ss")


# ROWS ALREADY LOST

LIMITS = """
[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 4
[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 1.5
[[spec]]
name = "lock"
figure = "loop.locked"
min = 1
"""


def test_missed_rows_reads_min_and_max():
    assert spicerun.missed_rows("model", {"bw_min_mhz": 15.0, "peaking_db": 0.5}, LIMITS) == []
    assert spicerun.missed_rows("model", {"bw_min_mhz": 3.9, "peaking_db": 0.5}, LIMITS) == ["bandwidth_low"]
    assert spicerun.missed_rows("model", {"bw_min_mhz": 15.0, "peaking_db": 4.1}, LIMITS) == ["peaking"]
    assert spicerun.missed_rows("model", {"bw_min_mhz": 3.0, "peaking_db": 4.1}, LIMITS) == ["bandwidth_low", "peaking"]


def test_missed_rows_ignores_other_benches_and_absent_figures():
    assert spicerun.missed_rows("model", {"locked": 0, "peaking_db": 1.5}, LIMITS) == []


def test_missed_rows_on_the_locked_limits():
    text = (ROOT / "signoff" / "julep.limits.toml").read_text()
    assert spicerun.missed_rows("model", {"bw_min_mhz": 15.0, "bw_max_mhz": 16.0, "peaking_db": 0.5}, text) == []
    assert spicerun.missed_rows("model", {"bw_min_mhz": 15.0, "bw_max_mhz": 16.0, "peaking_db": 4.1}, text) == ["peaking"]


# PARAMETER FORMAT AND THE TABLE'S VOLTAGE

def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def package_names():
    import re
    text = (ROOT / "model" / "julep_params.sv").read_text()
    count = int(re.search(r"localparam int NAMES = (\d+);", text).group(1))
    names = re.findall(r'return "(\w+)";', text) + [f"ring_hz_b{band}" for band in range(16)]
    return count, names


def test_the_bench_and_the_model_package_take_the_same_names():
    count, names = package_names()
    bench_names = model_bench().RNM_NAMES
    assert sorted(names) == sorted(bench_names) and count == len(bench_names)
    assert "ring_table_v" in bench_names


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_parameter_file_carries_every_name_once(corner):
    lines = [line.split("#")[0].split() for line in (ROOT / "tb" / "params" / f"{corner}.txt").read_text().splitlines()]
    names = [words[0] for words in lines if words]
    assert sorted(names) == sorted(model_bench().RNM_NAMES)


class FakeTable:
    vmid = 0.4285

    def __getitem__(self, band):
        return {"frequency": 2.0e9 + 0.1e9 * band}


def test_the_ring_table_voltage_is_the_voltage_the_table_was_taken_at():
    found = {"table": FakeTable(), "gain": 4.2, "curve_per_v2": -25.0, "reg_pole": 250e6, "reg_offset": 4e-4,
             "code": 15, "div_delay": 45e-12, "pfd_reset": 23e-12}
    extra = {"ring_stop": 0.26, "icp_up": 27e-6, "idn_code0": 20e-6, "idn_code31": 33e-6, "preset_r": 15.0,
             "taps": {"low": 0.33, "mid": 0.4285, "high": 0.52}}
    values = model_bench().rnm_values("ss", found, extra)
    assert values["ring_table_v"] == 0.4285 and values["ring_hz_b3"] == pytest.approx(2.3e9)
    FakeTable.vmid = 0.44
    try:
        assert model_bench().rnm_values("ss", found, extra)["ring_table_v"] == 0.44
    finally:
        FakeTable.vmid = 0.4285


def test_the_cold_start_reads_the_table_at_its_own_voltage(tmp_path):
    """The tt file's table moved 50 mV above the tap reads about 25% slow there, so the search ends in
    a faster band, and the band check against the moved file fails."""
    params = ROOT / "tb" / "params" / "tt.txt"
    band = blocks.rtl.cold_start_result(tmp_path, params, 16)["band"]
    moved = tmp_path / "moved.txt"
    moved.write_text("\n".join("ring_table_v 0.50" if line.startswith("ring_table_v") else line
                               for line in params.read_text().splitlines()) + "\n")
    assert blocks.rtl.cold_start_result(tmp_path, moved, 16)["band"] > band
    with pytest.raises(spicerun.SimulationError):
        blocks.check_band("tt", band, tmp_path, params=moved)


# WORST OF NOMINAL AND SEEDS

def test_the_nominal_loop_counts_where_it_is_worse():
    seeds = {"bw_min": 9e6, "bw_max": 14e6, "peaking_max": 0.6, "bw_min_seed": 3, "bw_max_seed": 2, "peaking_seed": 3}
    nominal = {"bw_min": 8e6, "bw_max": 13e6, "peaking_max": 0.7}
    bench = model_bench()
    worst = bench.worst_with_nominal(seeds, nominal)
    assert (worst["bw_min"], worst["bw_min_seed"]) == (8e6, 0)
    assert (worst["bw_max"], worst["bw_max_seed"]) == (14e6, 2)
    assert (worst["peaking_max"], worst["peaking_seed"]) == (0.7, 0)
    flipped = bench.worst_with_nominal(dict(nominal, bw_min_seed=1, bw_max_seed=1, peaking_seed=1),
                                      {key: seeds[key] for key in ("bw_min", "bw_max", "peaking_max")})
    assert (flipped["bw_min"], flipped["bw_min_seed"]) == (8e6, 1)
    assert (flipped["bw_max"], flipped["bw_max_seed"]) == (14e6, 0)
    assert (flipped["peaking_max"], flipped["peaking_seed"]) == (0.7, 1)


# TRIM WALK

@pytest.mark.parametrize("band, picked", [(13, 14), (14, 13)])
def test_the_band_check_fails_on_another_band(band, picked):
    assert blocks.require_band("tt", band, band) == band
    with pytest.raises(spicerun.SimulationError):
        blocks.require_band("tt", band, picked)
