import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]
import loop  # noqa: E402
import phase  # noqa: E402
from model import loop as model  # noqa: E402
from model import sampled  # noqa: E402

TREF = 4e-9
CYCLES = 10
OFFSET = 5e-12
GAIN = 59e-6  # the tt seed's small-signal gain

# the loop bench's tt lock point with its mismatch seed
LOOP = model.LoopParameters(icp=GAIN, r=1.3e3, c1=170e-12, c2=2.8e-12, kvco_hz_per_v=23e9, n=16,
                            f_reg_pole=490e6, t_delay=57e-12)


def charge_curve(gain=GAIN):
    """1.4 times the DC current within 10 ps of balance, the DC current beyond, as the pump bench measures."""
    skews = np.array([-60e-12, -10e-12, 0.0, 10e-12, 60e-12])
    dc = gain / 1.4
    charges = np.array([-10e-12 * gain - 50e-12 * dc, -10e-12 * gain, 0.0, 10e-12 * gain, 10e-12 * gain + 50e-12 * dc])
    return sampled.ChargeCurve(skews, charges)


def prediction(gain=GAIN, offset_hz=0.0, p=LOOP):
    return sampled.step_response(p, charge_curve(gain), CYCLES - 1, phase_step_s=OFFSET, offset_hz=offset_hz).error


def run(skews, settled=0.0):
    """REF and FB pin edges with FB skews[k] after REF in cycle k, the run settled at settled."""
    t_ref = 1.5e-9 + np.arange(len(skews)) * TREF
    return t_ref, t_ref + settled + np.asarray(skews)


def noise(seed, size=CYCLES, sigma=5e-15):
    return np.random.default_rng(seed).normal(0.0, sigma, size)


# A LOOP THAT FOLLOWS THE MODEL

@pytest.mark.parametrize("settled", [0.0, 0.7e-12, -2.3e-12])
def test_settled_loop_following_the_model_is_locked(settled):
    figures = phase.step_lock_figures(*run(prediction() + noise(3), settled), prediction(), TREF)
    assert figures["locked"] == 1 and figures["fb_edges"] == CYCLES
    assert figures["correction_miss"] < 0.05
    assert figures["fit_amplitude"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("settled", [0.7e-12, -2.3e-12])
def test_static_phase_error_is_the_fitted_asymptote(settled):
    # the mean of the ten skews would read over 1 ps high here
    figures = phase.step_lock_figures(*run(prediction() + noise(4), settled), prediction(), TREF)
    assert figures["spe_ps"] == pytest.approx(abs(settled) * 1e12, abs=0.02)
    assert figures["spe_sign"] == (1 if settled > 0 else -1)
    assert abs(np.mean(prediction() + settled) - settled) > 1e-12


def test_asymptote_of_a_loop_left_off_its_settled_skew():
    # the whole deck settles 0.4 ps from where the settling run left it, so it starts 5.4 ps off
    skews = 0.4e-12 + prediction() * 5.4 / 5.0
    figures = phase.step_lock_figures(*run(skews), prediction(), TREF)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(0.4, abs=0.01)


def test_start_frequency_error_enters_the_prediction():
    # a ring 2 MHz fast drifts FB 0.5 ps earlier a cycle, and the loop that the model follows still reads locked
    drifting = prediction(offset_hz=2e6)
    assert drifting[-1] < prediction()[-1] - 1e-12
    assert phase.step_lock_figures(*run(drifting + noise(5)), drifting, TREF)["locked"] == 1
    assert phase.step_lock_figures(*run(prediction() + noise(5)), drifting, TREF)["locked"] == 0


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_a_gain_a_fifth_off_is_still_locked(scale):
    figures = phase.step_lock_figures(*run(prediction(GAIN * scale)), prediction(), TREF)
    assert figures["locked"] == 1 and figures["correction_miss"] < phase.CORRECTION_TOLERANCE


def test_lead_in_cycle_is_not_judged():
    # the lead-in cycle drifts 0.5 ps as the ring starts, and the judged cycles follow the model
    t_ref, t_fb = run(np.r_[0.1e-12, prediction()])
    t_fb[0] -= 0.5e-12
    figures = phase.step_lock_figures(t_ref, t_fb, prediction(), TREF, lead_in=1)
    assert figures["locked"] == 1 and figures["fb_edges"] == CYCLES + 1
    assert figures["errors"][0] == pytest.approx(OFFSET, abs=1e-18)


def test_late_corrections_within_the_floor_are_locked():
    # the whole deck followed the model's late corrections within 0.14 ps at tt
    scatter = np.r_[np.zeros(5), 0.14e-12 * (-1) ** np.arange(5)]
    assert phase.step_lock_figures(*run(prediction() + scatter), prediction(), TREF)["locked"] == 1
    assert phase.step_lock_figures(*run(prediction() + 2.5 * scatter), prediction(), TREF)["locked"] == 0


# LOOPS THAT MUST READ UNLOCKED

def test_missing_fb_edge_in_the_lead_in_is_not_locked():
    t_ref, t_fb = run(np.r_[0.1e-12, prediction()])
    figures = phase.step_lock_figures(t_ref, t_fb[1:], prediction(), TREF, lead_in=1)
    assert (figures["locked"], figures["fb_edges"]) == (0, CYCLES)


@pytest.mark.parametrize("drift", [0.3e-12, -0.3e-12])
@pytest.mark.parametrize("seed", range(20))
def test_dead_pump_drifting_is_not_locked(drift, seed):
    skews = OFFSET + drift * np.arange(CYCLES) + noise(seed)
    figures = phase.step_lock_figures(*run(skews, 0.2e-12), prediction(), TREF)
    assert figures["locked"] == 0
    assert figures["correction_miss"] > 0.5


def test_dead_pump_holding_its_skew_is_not_locked():
    figures = phase.step_lock_figures(*run(OFFSET + noise(1)), prediction(), TREF)
    assert figures["locked"] == 0


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_correction_of_the_wrong_size_is_not_locked(scale):
    figures = phase.step_lock_figures(*run(prediction(GAIN * scale) + noise(2)), prediction(), TREF)
    assert figures["locked"] == 0
    assert figures["correction_miss"] > phase.CORRECTION_TOLERANCE


def test_correction_of_the_wrong_sign_is_not_locked():
    # FB is pushed further away as fast as the model pulls it back
    skews = 2 * OFFSET - prediction()
    figures = phase.step_lock_figures(*run(skews), prediction(), TREF)
    assert figures["locked"] == 0
    assert figures["correction_miss"] > 1.5


def test_prediction_for_the_other_direction_is_not_locked():
    # the run started 5 ps late but the model was asked for 5 ps early
    early = sampled.step_response(LOOP, charge_curve(), CYCLES - 1, phase_step_s=-OFFSET).error
    assert phase.step_lock_figures(*run(prediction()), early, TREF)["locked"] == 0


@pytest.mark.parametrize("cycle", [1, 7])
def test_one_cycle_off_the_model_is_not_locked_early_or_late(cycle):
    skews = prediction().copy()
    skews[cycle:] += 0.5e-12
    figures = phase.step_lock_figures(*run(skews), prediction(), TREF)
    assert figures["locked"] == 0 and figures["worst_cycle"] == cycle - 1


def test_slow_model_against_a_fast_loop_is_not_locked():
    slow = prediction(p=replace(LOOP, kvco_hz_per_v=LOOP.kvco_hz_per_v / 2))
    assert phase.step_lock_figures(*run(prediction()), slow, TREF)["locked"] == 0


def test_skew_beyond_an_eighth_of_a_cycle_is_not_locked():
    assert phase.step_lock_figures(*run(prediction(), 490e-12), prediction(), TREF)["locked"] == 1
    assert phase.step_lock_figures(*run(prediction(), 500e-12), prediction(), TREF)["locked"] == 0


def test_missing_or_extra_fb_edge_is_not_locked():
    t_ref, t_fb = run(prediction())
    missing = phase.step_lock_figures(t_ref, np.delete(t_fb, 6), prediction(), TREF)
    extra = phase.step_lock_figures(t_ref, np.sort(np.append(t_fb, t_ref[6] + TREF / 4)), prediction(), TREF)
    assert (missing["locked"], missing["fb_edges"]) == (0, 9)
    assert (extra["locked"], extra["fb_edges"]) == (0, 11)


# BAD INPUT

def test_short_run_fails():
    t_ref, t_fb = run(prediction())
    with pytest.raises(ValueError):
        phase.step_lock_figures(t_ref[:9], t_fb[:9], prediction(), TREF)


@pytest.mark.parametrize("which", ["ref", "fb", "model"])
def test_garbled_input_fails(which):
    t_ref, t_fb, predicted = *run(prediction()), prediction()
    {"ref": t_ref, "fb": t_fb, "model": predicted}[which][4] = np.nan
    with pytest.raises(ValueError):
        phase.step_lock_figures(t_ref, t_fb, predicted, TREF)


def test_edges_out_of_order_fail():
    t_ref, t_fb = run(prediction())
    with pytest.raises(ValueError):
        phase.step_lock_figures(t_ref, t_fb[::-1], prediction(), TREF)


@pytest.mark.parametrize("predicted", [np.zeros(CYCLES), prediction()[:2]])
def test_prediction_without_a_step_fails(predicted):
    with pytest.raises(ValueError):
        phase.step_lock_figures(*run(prediction()), predicted, TREF)


# THE BENCH'S START AND PREDICTION

def test_reference_leads_in_at_the_settled_skew_then_steps_by_the_offset():
    fb_first, settled, delay = 2.1e-9, 0.6e-12, 17e-12
    edges = loop.lock_reference(fb_first, settled, delay)
    rises = np.array([rise for rise, _ in edges])
    assert len(edges) == loop.LOCK_LEAD_IN + loop.LOCK_CYCLES == 11
    # FB comes late at the REF pin by the settled skew, then by the offset more
    assert fb_first - (rises[0] + delay) == pytest.approx(settled, abs=1e-17)
    assert loop.LOCK_OFFSET == pytest.approx(5e-12)
    assert rises[1] - rises[0] == pytest.approx(TREF - loop.LOCK_OFFSET, abs=1e-17)
    assert np.allclose(np.diff(rises[1:]), TREF, rtol=0, atol=1e-17)
    assert all(fall > rise + TREF / 3 for rise, fall in edges)


def test_first_judged_skew_skips_the_lead_in():
    t_ref = 2e-9 + np.arange(11) * TREF
    t_fb = t_ref + np.r_[0.2e-12, 4.6e-12, np.zeros(9)]
    assert loop.first_judged_skew(t_ref, t_fb) == pytest.approx(4.6e-12, abs=1e-18)
    with pytest.raises(loop.spicerun.SimulationError):
        loop.first_judged_skew(t_ref[:1], t_fb)


def bench_pump(gain=GAIN, balance=0.0):
    curve = charge_curve(gain)
    return {"curve": sampled.ChargeCurve(curve.skew_s + balance, curve.charge_c), "icp": gain, "pfd_delay": 57e-12}


def test_prediction_starts_at_the_offset_and_pulls_fb_back():
    predicted = loop.predicted_skews("tt", bench_pump(), 23e9, 490e6, 0.0)
    assert len(predicted) == loop.LOCK_CYCLES
    assert predicted[0] == pytest.approx(loop.LOCK_OFFSET)
    assert predicted[1] < predicted[0] - 0.5e-12 and predicted[2] < predicted[1]


def test_prediction_is_taken_about_the_balance():
    centred = loop.predicted_skews("tt", bench_pump(), 23e9, 490e6, 0.0)
    moved = loop.predicted_skews("tt", bench_pump(balance=2e-12), 23e9, 490e6, 0.0)
    assert moved == pytest.approx(centred, abs=1e-16)


def test_prediction_follows_the_gain_and_the_start_frequency():
    base = loop.predicted_skews("tt", bench_pump(), 23e9, 490e6, 0.0)
    strong = loop.predicted_skews("tt", bench_pump(2 * GAIN), 23e9, 490e6, 0.0)
    fast = loop.predicted_skews("tt", bench_pump(), 23e9, 490e6, 2e6)
    assert strong[0] - strong[1] == pytest.approx(2 * (base[0] - base[1]), rel=0.05)
    assert np.all(fast[1:] < base[1:])


def test_reference_placed_from_the_first_fb_edge_after_the_regulator_settles():
    edges = [0.4e-9, loop.LOCK_FIRST + 0.7e-9, loop.LOCK_FIRST + 4.7e-9]
    assert loop.first_fb_edge(edges) == pytest.approx(loop.LOCK_FIRST + 0.7e-9)
    assert loop.first_fb_edge(list(reversed(edges))) == pytest.approx(loop.LOCK_FIRST + 0.7e-9)


@pytest.mark.parametrize("edges", [[], [0.2e-9, 1.0e-9]])
def test_no_fb_edge_after_the_regulator_settles_fails(edges):
    with pytest.raises(loop.spicerun.SimulationError):
        loop.first_fb_edge(edges)


def test_idle_reference_toggles_every_cycle_up_to_the_stop():
    stop = loop.LOCK_FIRST + 2.5 * loop.TREF
    edges = loop.idle_reference(stop)
    assert len(edges) == 3
    assert edges[0] == pytest.approx((loop.LOCK_FIRST, loop.LOCK_FIRST + 0.5 * loop.TREF))
    assert np.diff([rise for rise, _ in edges]) == pytest.approx([loop.TREF] * 2)
    assert all(rise < fall < rise + loop.TREF for rise, fall in edges)
    assert edges[-1][0] < stop
