import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]
import loop  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
from model import loop as model  # noqa: E402

TARGET = 4e9
TREF = 4e-9


def ring_points(vlock=0.452, gain=5.4, curve=-15.0, iring=2.9e-3, exponent=3.8, volts=(0.44, 0.452, 0.464)):
    points = []
    for v in volts:
        offset = v - vlock
        points.append((v, TARGET * math.exp(gain * offset + curve * offset ** 2), iring * (v / vlock) ** exponent))
    return points


# RING FIT

def test_fit_recovers_the_lock_point_and_gain():
    ring = loop.fit_ring(ring_points(), TARGET)
    assert ring["vlock"] == pytest.approx(0.452, abs=1e-6)
    assert ring["gain"] == pytest.approx(5.4, rel=1e-4)
    assert ring["curve"] == pytest.approx(-15.0, rel=1e-3)
    assert ring["lnf0"] == pytest.approx(math.log(TARGET), abs=1e-9)
    assert ring["iring"] == pytest.approx(2.9e-3, rel=1e-6)
    assert ring["exponent"] == pytest.approx(3.8, rel=1e-6)
    assert ring["residual"] < 1e-9 and ring["current_residual"] < 1e-9


def test_fit_of_a_lock_point_off_centre():
    ring = loop.fit_ring(ring_points(vlock=0.47, volts=(0.45, 0.46, 0.47, 0.48)), TARGET)
    assert ring["vlock"] == pytest.approx(0.47, abs=1e-6)
    assert loop.ring_hertz(ring, 0.47) == pytest.approx(TARGET, rel=1e-9)
    assert loop.ring_hertz(ring, 0.48) > loop.ring_hertz(ring, 0.46)


@pytest.mark.parametrize("points", [
    ring_points()[:2],
    [(v, f, i) for (v, _, i), (_, f, _) in zip(ring_points(), ring_points()[::-1])],
    [(v, f, i) for (v, f, i) in ring_points()[:2]] + [(0.464, float("nan"), 3e-3)],
])
def test_fit_refuses_bad_points(points):
    with pytest.raises(ValueError):
        loop.fit_ring(points, TARGET)


def test_fit_refuses_a_lock_point_far_outside_the_points():
    with pytest.raises(ValueError):
        loop.fit_ring(ring_points(vlock=0.52), TARGET)


def test_quadratic_root_nearest_zero():
    # (d - 0.01)(d + 0.3) = d^2 + 0.29 d - 0.003
    assert loop.quadratic_root([1.0, 0.29, 0.0], 0.003) == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(ValueError):
        loop.quadratic_root([1.0, 0.0, 1.0], 0.0)


# MISMATCH

NETLIST = """.subckt demo vdd vss a y
N1 y a vss vss nmos_lvt l=21n nfin=2
N2 y a vdd vdd pmos_lvt l=21n nfin=8   $ pull-up
C1 y vss {1f*cscale}
.ends demo
"""


def test_every_transistor_gets_its_own_offset():
    lines = spicerun.mismatched(NETLIST, 7).splitlines()
    assert "delvtrand=" in lines[1] and "delvtrand=" in lines[2]
    assert lines[2].endswith("$ pull-up")
    assert lines[2].index("delvtrand=") < lines[2].index("$")
    assert lines[0] == ".subckt demo vdd vss a y" and lines[3] == "C1 y vss {1f*cscale}"


def test_the_same_seed_gives_the_same_netlist():
    assert spicerun.mismatched(NETLIST, 7) == spicerun.mismatched(NETLIST, 7)
    assert spicerun.mismatched(NETLIST, 7) != spicerun.mismatched(NETLIST, 8)


def test_a_mismatched_netlist_is_not_mismatched_again():
    with pytest.raises(ValueError, match="already carries an offset"):
        spicerun.mismatched(spicerun.mismatched(NETLIST, 7), 8)


@pytest.mark.parametrize("fins, sigma", [(2, 10e-3), (8, 5e-3)])
def test_offset_spread_follows_the_fin_count(fins, sigma):
    netlist = "".join(f"N{k} d g s b nmos_lvt l=21n nfin={fins}\n" for k in range(4000))
    offsets = [float(line.split("delvtrand=")[1]) for line in spicerun.mismatched(netlist, 3).splitlines()]
    assert np.std(offsets) == pytest.approx(sigma, rel=0.05)


# SETTLING LENGTH AND STATIC PHASE ERROR (DR-16)

def linear_loop():
    return model.LoopParameters(icp=25e-6, r=1.3e3, c1=170e-12, c2=2.8e-12, kvco_hz_per_v=21.5e9, n=16,
                                f_reg_pole=150e6, t_delay=TREF / 2)


def test_settling_run_lasts_five_time_constants():
    r, c1, _ = loop.filter_values("ss")
    assert loop.settle_cycles("ss") * TREF >= 5 * r * c1
    assert loop.settle_cycles("ss") * TREF < 5 * r * c1 + TREF


def edges_from(errors):
    t_ref = (np.arange(len(errors)) + 0.5) * TREF
    return t_ref, t_ref + np.asarray(errors)


def test_a_settling_tail_does_not_read_as_static_error():
    # This loop has no static error. Cycles 17 to 56 after a 40 ps step still read about 2.7 ps.
    cycles = loop.settle_cycles("tt")
    errors = model.phase_step_response(linear_loop(), 40e-12, cycles).error
    assert abs(np.mean(errors[17:57])) > 2e-12
    end_skew = np.mean(errors[-loop.SETTLED_CYCLES:])
    assert abs(end_skew) < 0.1e-12

    # the ten cycles start off the settled skew, and their fitted asymptote is the static error
    predicted = model.phase_step_response(linear_loop(), loop.LOCK_OFFSET, loop.LOCK_CYCLES - 1).error
    figures = phase.step_lock_figures(*edges_from(end_skew + predicted), predicted, TREF)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(abs(end_skew) * 1e12, abs=0.01)
    assert abs(np.mean(predicted)) > 2e-12


# TIME GRID

def grid_corners(text):
    body = text.split("PWL(", 1)[1].split(")", 1)[0].replace("\n+ ", " ")
    words = body.split()
    return np.array([float(word) for word in words[0::2]])


def test_grid_is_fine_where_fb_can_rise_and_coarse_between():
    first, stop = 1e-9, 1e-9 + 5.5 * TREF
    corners = grid_corners(loop.time_grid(first, stop))
    assert np.all(np.diff(corners) > 0) and corners[-1] < stop
    low, high = loop.FB_WINDOW
    for k in range(5):
        centre = first + k * TREF
        inside = corners[(corners >= centre + low - 20e-12) & (corners <= centre + high + 20e-12)]
        assert np.max(np.diff(inside)) <= loop.GRID_FINE * 1.001
    # nothing between the windows, so the step may grow there
    assert not np.any(np.abs(corners - (first + 0.25 * TREF)) < 0.1 * TREF)
    finer = grid_corners(loop.time_grid(first, stop, 0.5))
    assert len(finer) > 1.9 * len(corners)


def test_window_mean_weights_by_time():
    # 1 V for the first nanosecond in two samples, 0 V after it in many
    time = np.concatenate([[0.0, 0.999e-9], np.linspace(1.001e-9, 3e-9, 300)])
    values = np.where(time < 1e-9, 1.0, 0.0)
    assert loop.window_mean(time, values, 0.0, 2e-9) == pytest.approx(0.5, rel=1e-3)
    assert loop.window_mean(time, values, 1.5e-9, 3e-9) == pytest.approx(0.0, abs=1e-12)

