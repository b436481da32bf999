import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]
import loop  # noqa: E402
import spicerun  # noqa: E402

VREG = 0.4466


# RING READING

def ring_record(hertz=4.2e9, middle=0.49, amperes=3.3e-3, periods=12):
    """p0 - p4, the current into the VREG source and p0 + p4 of a ring held at VREG."""
    time_s = np.linspace(0.0, loop.RING_SETTLE + periods / hertz, 20000)
    swing = 0.5 * VREG * np.sin(2 * math.pi * hertz * time_s)
    common = 2 * middle * VREG + 0.02 * np.sin(4 * math.pi * hertz * time_s)
    return time_s, swing, np.full_like(time_s, -amperes), common


def test_ring_reading_of_a_known_ring():
    hertz, amperes, middle = loop.ring_reading(*ring_record(), VREG)
    assert hertz == pytest.approx(4.2e9, rel=1e-4)
    assert amperes == pytest.approx(3.3e-3, rel=1e-6)
    assert middle == pytest.approx(0.49, abs=1e-4)


@pytest.mark.parametrize("middle", [0.47, 0.52])
def test_ring_reading_follows_the_phase_level(middle):
    assert loop.ring_reading(*ring_record(middle=middle), VREG)[2] == pytest.approx(middle, abs=1e-4)


def test_ring_reading_of_too_short_a_run_is_none():
    assert loop.ring_reading(*ring_record(periods=loop.RING_PERIODS - 1), VREG) is None


def test_ring_reading_refuses_phases_off_the_supply():
    time_s, swing, current, common = ring_record()
    with pytest.raises(spicerun.SimulationError):
        loop.ring_reading(time_s, swing, current, np.zeros_like(common), VREG)


# BAND TERMINALS

def phases():
    return loop.ring_snapshot(VREG, "xpll.")


def test_terminals_swing_about_vreg_with_their_phase():
    middle = 0.49 * VREG
    terminals = loop.band_terminals(phases(), VREG, middle)
    assert len(terminals) == 32
    for bit in range(4):
        for k in range(8):
            expected = VREG + phases()[f"xpll.p{k}"] - middle
            assert terminals[f"xpll.xring.s{bit}_{k}"] == pytest.approx(expected, abs=1e-12)
    # p0 is high and p4 low in the snapshot
    assert terminals["xpll.xring.s3_0"] > VREG > terminals["xpll.xring.s3_4"]


def test_terminals_need_every_phase():
    partial = {node: value for node, value in phases().items() if node != "xpll.p5"}
    with pytest.raises(KeyError):
        loop.band_terminals(partial, VREG, VREG / 2)


def ring_fit():
    return {"band": 14, "middle": 0.49}


def initial_conditions(text):
    return {node: float(value) for node, value in re.findall(r"v\(([\w.]+)\)=([-0-9.e]+)", text)}


def lock_state(**extra):
    return {"vctrl": 0.4436, "nz": 0.4437, "vreg": VREG, "gate": 0.4202, "regulator_gain": 0.98} | extra


def test_first_run_starts_terminals_from_the_ring_fit():
    values = initial_conditions(loop.lock_values("ss", ring_fit(), 11, lock_state(), [], False, 8e-9))
    assert values["xpll.xring.s3_0"] == pytest.approx(VREG + values["xpll.p0"] - 0.49 * VREG, abs=2e-6)
    assert values["xpll.xring.s1_4"] == pytest.approx(VREG + values["xpll.p4"] - 0.49 * VREG, abs=2e-6)
    assert values["xpll.xcp.dump"] == pytest.approx(0.4436, abs=1e-6)


# RESTART FROM THE LAST TIME POINT

def last_log(skip=None, garble=None):
    lines = ["No. of Data Rows : 18154"]
    for index, node in enumerate(loop.LAST_VALUES):
        if node == skip:
            continue
        value = "nan" if node == garble else f"{0.1 + 0.01 * index:.10e}"
        lines.append(f"v({node})[last] = {value}")
    lines.reverse()
    return "\n".join(lines) + "\nngspice-45 done\n"


def test_last_values_of_every_node():
    values = loop.last_values(last_log())
    assert list(values) == loop.LAST_VALUES
    assert values["xpll.p0"] == pytest.approx(0.1)
    assert values["xpll.xcp.dump"] == pytest.approx(0.1 + 0.01 * (len(loop.LAST_VALUES) - 1))


def test_a_missing_last_value_fails():
    with pytest.raises(spicerun.SimulationError, match="xpll.xring.s2_6"):
        loop.last_values(last_log(skip="xpll.xring.s2_6"))


def test_a_garbled_last_value_fails():
    with pytest.raises(spicerun.SimulationError):
        loop.last_values(last_log(garble="vreg"))
    with pytest.raises(spicerun.SimulationError):
        loop.last_values(last_log().replace("v(xpll.p3)[last] = 1.3", "v(xpll.p3)[last] = x1.3"))


def test_the_lock_deck_prints_every_last_value():
    deck = (ROOT / "benches" / "loop_lock.sp").read_text()
    printed = re.findall(r"v\(([\w.]+)\)\[last\]", deck)
    assert sorted(printed) == sorted(loop.LAST_VALUES)


@pytest.mark.parametrize("shift", [0.2e-3, -0.3e-3])
def test_restart_moves_what_sits_on_vctrl_and_vreg(shift):
    last = loop.last_values(last_log())
    state = loop.restart_state(lock_state(), last, shift)
    lift = 0.98 * shift
    assert state["vctrl"] == pytest.approx(0.4436 + shift, abs=1e-12)
    assert state["nz"] == pytest.approx(0.4437 + shift, abs=1e-12)
    assert state["vreg"] == pytest.approx(last["vreg"] + lift, abs=1e-12)
    assert state["gate"] == pytest.approx(last["xpll.xreg.gate"], abs=1e-12)
    assert state["dump"] == pytest.approx(last["xpll.xcp.dump"] + shift, abs=1e-12)
    assert state["phases"]["xpll.xring.s1_5"] == pytest.approx(last["xpll.xring.s1_5"] + lift, abs=1e-12)
    assert state["phases"]["xpll.p6"] == pytest.approx(last["xpll.p6"], abs=1e-12)
    assert len(state["phases"]) == 40


def test_later_runs_start_from_the_last_time_point():
    last = loop.last_values(last_log())
    state = loop.restart_state(lock_state(), last, 0.0)
    values = initial_conditions(loop.lock_values("ss", ring_fit(), 11, state, [], True, 3.2e-9))
    for node in loop.RING_SNAPSHOT + ["vreg", "xpll.xreg.gate", "xpll.xcp.dump"]:
        assert values[node] == pytest.approx(last[node], abs=1e-6)
    assert values["xpll.xcp.vrep"] == pytest.approx(0.4436, abs=1e-6)


# FREQUENCY TRIM

@pytest.mark.parametrize("deck_gain, offset", [(1.1, 2e-5), (0.9, -3e-5)])
def test_second_trim_step_removes_the_gain_error(deck_gain, offset):
    """A deck whose gain is off the fitted one and whose restart adds its own error ends within a
    few percent of that first error after the check's step, and far closer than after one step."""
    kvco = 24e9
    hertz = loop.N_LOOP * loop.FREF
    base = lock_state()
    last = loop.last_values(last_log())

    def deck_error(trial):
        return -9e-4 + offset + deck_gain * kvco * (trial["vctrl"] - base["vctrl"]) / hertz

    state, check_error = loop.frequency_trim(base, last, -9e-4, kvco, deck_error)
    assert check_error == pytest.approx(offset + (deck_gain - 1) * 9e-4, rel=1e-6)
    assert abs(deck_error(state)) < 0.15 * abs(check_error)
    assert abs(deck_error(state)) < 1.5e-5
    # VCTRL moved up, since the ring ran slow
    assert state["vctrl"] > base["vctrl"]
