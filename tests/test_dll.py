import math
import sys
from pathlib import Path

import numpy as np
import pytest

# the model package, not benches/model.py, which conftest puts ahead of it
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import dll  # noqa: E402
import phase  # noqa: E402
from model import dsampled  # noqa: E402
from model.sampled import ChargeCurve  # noqa: E402


CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
RATE = 4e9
PERIOD = 1 / RATE
LEVELS = [0.398, 0.428, 0.458]
BOUNDS = 1.5e-9 + np.array([0.0, 3e-9, 6e-9, 9e-9])


def read_record(name):
    time_s, columns, _ = phase.read_wrdata(CASES / name)
    return time_s, columns


def square(time_s, edges, width=PERIOD / 2, ramp=5e-12):
    wave = np.zeros_like(time_s)
    for edge in edges:
        wave += np.clip((time_s - edge) / ramp + 0.5, 0, 1) - np.clip((time_s - edge - width) / ramp + 0.5, 0, 1)
    return VDD * wave


# BAND RULE

def test_band_rule_needs_both_the_bracket_and_the_confirmation():
    assert dll.band_rule(PERIOD, 0.8 * PERIOD, 1.2 * PERIOD)
    assert not dll.band_rule(PERIOD, 0.4 * PERIOD, 1.2 * PERIOD)
    assert not dll.band_rule(PERIOD, 1.1 * PERIOD, 1.6 * PERIOD)
    assert not dll.band_rule(PERIOD, 0.8 * PERIOD, 0.95 * PERIOD)


def test_pick_band_takes_the_first_from_the_slowest():
    table = {0: {"vmid": 1.3 * PERIOD, "vlow": 2.0 * PERIOD}, 1: {"vmid": 0.9 * PERIOD, "vlow": 1.4 * PERIOD},
             2: {"vmid": 0.7 * PERIOD, "vlow": 1.1 * PERIOD}}
    assert dll.pick_band(table, PERIOD) == 1
    assert dll.pick_band(dict(reversed(list(table.items()))), PERIOD) == 1


def test_pick_band_fails_when_no_band_passes():
    with pytest.raises(dll.BenchError):
        dll.pick_band({0: {"vmid": 1.3 * PERIOD, "vlow": 2.0 * PERIOD}}, PERIOD)
    with pytest.raises(dll.BenchError):
        dll.pick_band({}, PERIOD)


def test_lock_estimate_interpolates_ln_d():
    taps = {"low": 0.35, "mid": 0.45}
    delays = {"vlow": PERIOD * math.e, "vmid": PERIOD / math.e}
    assert dll.lock_estimate(delays, taps, PERIOD) == pytest.approx(0.40)


# BAND-SEARCH RECORD

def test_level_readings_known_answer():
    time_s, (t0, t8, current, _, _) = read_record("dll_line_record.txt")
    readings = dll.level_readings(time_s, t0, t8, current, LEVELS, BOUNDS, VDD, RATE)
    assert [r[0] for r in readings] == LEVELS
    assert [r[1] for r in readings] == pytest.approx([300e-12, 250e-12, 210e-12], abs=0.05e-12)
    assert [r[2] for r in readings] == pytest.approx([0.8e-3, 1.0e-3, 1.2e-3], rel=1e-3)


def test_level_readings_fails_on_swapped_taps():
    time_s, (t0, t8, current, _, _) = read_record("dll_line_record.txt")
    with pytest.raises(dll.BenchError):
        dll.level_readings(time_s, t8, t0, current, LEVELS, BOUNDS, VDD, RATE)


def test_a_garbled_record_fails():
    with pytest.raises(ValueError):
        read_record("dll_line_garbled.txt")
    with pytest.raises(ValueError):
        read_record("dll_line_missing.txt")


# LINE FIT

REGULATOR = (0.98, 0.01)


def exponential_readings(scale=0.2, vlock=0.42):
    gain, offset = REGULATOR
    readings = []
    for vctrl in (0.40, 0.42, 0.44):
        vregd = offset + gain * vctrl
        delay = PERIOD * math.exp(-(vregd - (offset + gain * vlock)) / scale)
        readings.append((vregd, delay, 1e-3 * (vregd / 0.42) ** 1.5))
    return readings


def test_fit_line_finds_the_lock_point_and_kd():
    line = dll.fit_line(exponential_readings(), PERIOD, regulator=REGULATOR)
    assert line["vctrl_lock"] == pytest.approx(0.42, abs=1e-6)
    assert line["kd"] == pytest.approx(PERIOD / 0.2 * 0.98, rel=1e-4)
    assert line["reg_gain"] == pytest.approx(0.98)
    assert line["exponent"] == pytest.approx(1.5, rel=1e-6)
    assert line["residual"] < 1e-9
    assert float(dll.line_delay(line)(0.42)) == pytest.approx(PERIOD, rel=1e-6)


def test_fit_line_in_any_order():
    forward = dll.fit_line(exponential_readings(), PERIOD, regulator=REGULATOR)
    backward = dll.fit_line(list(reversed(exponential_readings())), PERIOD, regulator=REGULATOR)
    assert backward["kd"] == pytest.approx(forward["kd"])


def test_fit_line_kd_doubles_with_half_the_scale():
    assert dll.fit_line(exponential_readings(scale=0.1), PERIOD, regulator=REGULATOR)["kd"] == pytest.approx(
        2 * dll.fit_line(exponential_readings(scale=0.2), PERIOD, regulator=REGULATOR)["kd"], rel=1e-4)


def test_fit_line_takes_band_table_points():
    extra = [(0.35, PERIOD * math.exp((0.42 - 0.35) * 0.98 / 0.2)), (0.45, PERIOD * math.exp(-0.03 * 0.98 / 0.2))]
    line = dll.fit_line(exponential_readings(), PERIOD, extra, REGULATOR)
    assert line["kd"] == pytest.approx(PERIOD / 0.2 * 0.98, rel=1e-3)
    assert line["residual"] < 1e-6


def test_fit_line_rejects_a_delay_that_rises_with_vctrl():
    rising = [(v, PERIOD * (1 + (v - 0.42)), i) for v, _, i in exponential_readings()]
    with pytest.raises(ValueError):
        dll.fit_line(rising, PERIOD)


def test_fit_line_rejects_a_regulator_gain_far_from_one():
    with pytest.raises(ValueError):
        dll.fit_line(exponential_readings(), PERIOD, regulator=(2.0, 0.0))


def test_fit_line_rejects_a_lock_point_outside_its_readings():
    with pytest.raises(ValueError):
        dll.fit_line(exponential_readings(), PERIOD * 3)


# CHARGE CURVE

def pump_record(skews, charges):
    """REF every period from 1 ns, FB skews later, and a current pulse of each charge after REF."""
    time_s = np.arange(0.0, 1e-9 + (len(skews) + 1) * PERIOD, 0.5e-12)
    ref_edges = [0.2e-9] + [1e-9 + k * PERIOD for k in range(len(skews))]
    fb_edges = [0.2e-9] + [1e-9 + k * PERIOD + skew for k, skew in enumerate(skews)]
    current = np.zeros_like(time_s)
    for edge, charge in zip(ref_edges[1:], charges):
        current += charge / 20e-12 * (np.clip((time_s - edge - 20e-12) / 1e-12 + 0.5, 0, 1)
                                      - np.clip((time_s - edge - 40e-12) / 1e-12 + 0.5, 0, 1))
    return time_s, square(time_s, ref_edges), square(time_s, fb_edges), current


def test_cycle_charges_known_answer():
    skews, charges = [-10e-12, 0.0, 10e-12], [-0.8e-15, 0.0, 0.8e-15]
    time_s, ref, fb, current = pump_record(skews, charges)
    measured, found = dll.cycle_charges(time_s, ref, fb, current, VDD, PERIOD, 3)
    assert measured == pytest.approx(skews, abs=0.01e-12)
    assert found == pytest.approx(charges, abs=0.01e-15)


def test_cycle_charges_sign_follows_the_skew():
    time_s, ref, fb, current = pump_record([10e-12], [0.8e-15])
    measured, _ = dll.cycle_charges(time_s, ref, fb, current, VDD, PERIOD, 1)
    swapped, _ = dll.cycle_charges(time_s, fb, ref, current, VDD, PERIOD, 1)
    assert measured[0] > 0 > swapped[0]


def test_cycle_charges_fails_on_a_missing_edge():
    time_s, ref, fb, current = pump_record([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(dll.BenchError):
        dll.cycle_charges(time_s, ref, fb, current, VDD, PERIOD, 3)


def test_detector_timing_known_answer():
    skews = [-5e-12, 5e-12]
    schedule = [skews[0]] * dll.CURVE_WARMUP + skews
    time_s, ref, fb, _ = pump_record(schedule, [0.0] * len(schedule))
    ref_edges = [0.2e-9] + [1e-9 + k * PERIOD for k in range(len(schedule))]
    up = square(time_s, [edge + 30e-12 for edge in ref_edges], width=40e-12)
    dn = square(time_s, [edge + 35e-12 for edge in ref_edges], width=19e-12)
    delay, reset = dll.detector_timing(time_s, ref, up, dn, VDD, skews, PERIOD)
    assert delay == pytest.approx(30e-12, abs=0.1e-12)
    assert reset == pytest.approx(19e-12, abs=0.1e-12)


# SKEWS AT THE TAPS

def tap_record(delay, count=8, start=1e-9):
    time_s = np.arange(0.0, start + (count + 2) * PERIOD, 0.5e-12)
    t0_edges = [start + k * PERIOD for k in range(count)]
    return time_s, square(time_s, t0_edges), square(time_s, [edge + delay for edge in t0_edges]), t0_edges


def test_tap_skews_known_answer_and_sign():
    time_s, t0, t8, edges = tap_record(PERIOD + 3e-12)
    assert dll.tap_skews(time_s, t0, t8, VDD, edges[2:5], PERIOD) == pytest.approx([3e-12] * 3, abs=0.01e-12)
    time_s, t0, t8, edges = tap_record(PERIOD - 3e-12)
    assert dll.tap_skews(time_s, t0, t8, VDD, edges[2:5], PERIOD) == pytest.approx([-3e-12] * 3, abs=0.01e-12)


def test_judged_first_pairs_t8_with_the_next_t0():
    time_s, t0, t8, edges = tap_record(PERIOD + 4e-12)
    starts = np.array(edges)
    t8_edges = phase.rising_edges(time_s, t8, VDD / 2)
    assert dll.judged_first(starts, t8_edges, 1) == pytest.approx(4e-12, abs=0.01e-12)
    with pytest.raises(dll.BenchError):
        dll.judged_first(starts[:1], t8_edges, 1)


# LOCK JUDGEMENT

def judged(skews, start=1e-9):
    t_ref = np.array([start + k * PERIOD for k in range(len(skews))])
    return t_ref, t_ref + np.array(skews)


def model_skews(offset=5e-12, cycles=10):
    loop = dsampled.LineLoop(fin=RATE, kd=1.2e-9, c=1.2e-12, f_pole=500e6, t_delay=40e-12)
    curve = ChargeCurve(np.array([-100e-12, 0.0, 100e-12]), np.array([-8e-15, 0.0, 8e-15]))
    return dsampled.step_response(loop, curve, cycles - 1, offset)


def test_a_loop_that_follows_the_model_locks():
    predicted = model_skews()
    t_ref, t_fb = judged(np.concatenate([[predicted[0]], predicted]) + 0.4e-12)
    figures = phase.step_lock_figures(t_ref, t_fb, predicted, PERIOD, 1)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(0.4, abs=0.01)


def test_a_dead_pump_does_not_lock():
    predicted = model_skews()
    t_ref, t_fb = judged([predicted[0]] * (len(predicted) + 1))
    assert phase.step_lock_figures(t_ref, t_fb, predicted, PERIOD, 1)["locked"] == 0


def test_a_pump_of_the_wrong_sign_does_not_lock():
    predicted = model_skews()
    wrong = 2 * predicted[0] - predicted
    t_ref, t_fb = judged(np.concatenate([[wrong[0]], wrong]))
    assert phase.step_lock_figures(t_ref, t_fb, predicted, PERIOD, 1)["locked"] == 0


def model_loop():
    loop = dsampled.LineLoop(fin=RATE, kd=1.2e-9, c=1.2e-12, f_pole=500e6, t_delay=40e-12)
    curve = ChargeCurve(np.array([-100e-12, 0.0, 100e-12]), np.array([-8e-15, 0.0, 8e-15]))
    return loop, curve


@pytest.mark.parametrize("balance", [4e-12, -4e-12])
def test_recentred_lock_finds_the_decks_own_balance(balance):
    loop, curve = model_loop()
    response = dsampled.step_response(loop, curve, dll.LOCK_CYCLES - 1, 10e-12)
    starts, t8_edges = judged(balance + np.concatenate([[response[0]], response]))
    figures = dll.recentred_lock(loop, curve, starts, t8_edges, 0.0, PERIOD)
    assert figures["locked"] == 1
    assert figures["balance"] == pytest.approx(balance, abs=0.05e-12)
    assert figures["spe_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["spe_sign"] == (1 if balance > 0 else -1)
    assert figures["first"] == pytest.approx(10e-12, abs=0.05e-12)


def test_the_first_guess_alone_misjudges_an_offset_balance():
    loop, curve = model_loop()
    response = dsampled.step_response(loop, curve, dll.LOCK_CYCLES - 1, 10e-12)
    starts, t8_edges = judged(8e-12 + np.concatenate([[response[0]], response]))
    assert dll.recentred_lock(loop, curve, starts, t8_edges, 0.0, PERIOD, passes=1)["locked"] == 0
    assert dll.recentred_lock(loop, curve, starts, t8_edges, 0.0, PERIOD)["locked"] == 1


def test_recentred_lock_of_a_dead_pump_fails():
    loop, curve = model_loop()
    starts, t8_edges = judged([10e-12] * (dll.LOCK_CYCLES + 1))
    assert dll.recentred_lock(loop, curve, starts, t8_edges, 0.0, PERIOD)["locked"] == 0


def test_sampler_pattern_of_a_locked_line():
    assert dll.pattern_locked([1, 1, 0, 0, 1, 0])
    assert not dll.pattern_locked([0, 1, 1, 0, 1, 0])  # t2 read t0 low: D far short of T
    assert not dll.pattern_locked([1, 1, 0, 0, 1, 1])  # VCTRL above vhigh
    assert not dll.pattern_locked([1, 1, 0, 0, 0, 0])  # VCTRL below vlow


def test_sampler_pattern_mid_rail_is_no_bit():
    time_s = np.array([0.0, 1e-9])
    columns = [np.array([0.0, v]) for v in (VDD, 0.0, 0.35, 0.0, VDD, 0.0)]
    pattern = dll.sampler_pattern(time_s, columns, VDD)
    assert pattern == [1, 0, None, 0, 1, 0]
    assert not dll.pattern_locked(pattern)
    with pytest.raises(ValueError):
        dll.pattern_locked(pattern[:5])


# NETLIST READERS

def test_dcap_and_replica_values_at_a_corner():
    cells = (CASES / "dll_cells.sp").read_text()
    assert dll.dcap_value("ss", cells) == pytest.approx(1.5e-12 * 1.2 + 0.15e-15)
    assert dll.replica_cap("ff", cells) == pytest.approx(100e-15 * 0.8)


def test_dcap_without_a_scaled_capacitor_fails():
    with pytest.raises(dll.BenchError):
        dll.dcap_value("tt", (CASES / "dll_cells_nocap.sp").read_text())
    with pytest.raises(dll.BenchError):
        dll.replica_cap("tt", (CASES / "dll_cells_nocap.sp").read_text())


def test_restorer_lines_use_the_line_subcircuit():
    cells = (CASES / "dll_cells.sp").read_text()
    assert dll.restorer_lines(cells, [("n0", "n0b", "t0", "t0b")]) == "Xr0 vdd 0 n0 n0b t0 t0b drestore\n"
    with pytest.raises(dll.BenchError):
        dll.restorer_lines((CASES / "dll_cells_nocap.sp").read_text(), [("n0", "n0b", "t0", "t0b")])


def test_rate_tags():
    assert dll.rate_tag(2.5e9) == "2g5"
    assert dll.rate_tag(4.0e9) == "4g0"
