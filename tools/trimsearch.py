import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

BITS = 5
PERIOD = 4e-9
STROBE_READ = 1.5e-9
# The operating point with cal_rst high is already the precharged state, so the replica is
# released soon after the start. Over a 4 ns precharge no node moved by more than 1.3 uV (tt).
PRECHARGE = 0.5e-9
READ_MARGIN = 0.1e-9


class TrimPinned(RuntimeError):
    """Every decision went one way, so the balance lies outside the trim range."""

    def __init__(self, code):
        super().__init__(f"trim search pinned at code {code}")
        self.code = code


def binary_search(decide):
    """MSB-first search; decide(code) is True when DN is still too weak at that code.

    Returns the largest code at which DN is too weak (0 when none is) and whether the
    search is pinned, meaning the balance is below code 0 or above code 31.
    """
    code = 0
    decisions = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        weak = decide(trial)
        if not isinstance(weak, bool):
            raise TypeError(f"decision at code {trial} is {weak!r}, not a bool")
        decisions.append(weak)
        if weak:
            code = trial
    if all(decisions):
        return code, True

    # Code 0 is never a trial, so an all-low search checks it once more.
    if not any(decisions):
        weak = decide(0)
        if not isinstance(weak, bool):
            raise TypeError(f"decision at code 0 is {weak!r}, not a bool")
        return 0, not weak
    return code, False


def flip_search(decide, guess):
    """The code that the controller's MSB-first search reaches, found by walking from a guess.

    decide(code) is True while DN is too weak. For decisions that fall once with the code, the
    search ends on the last True code; this walk confirms that flip with two decisions when the
    guess is right. Returns (code, pinned) as trimsearch.binary_search does."""
    def ask(code):
        weak = decide(code)
        if not isinstance(weak, bool):
            raise TypeError(f"decision at code {code} is {weak!r}, not a bool")
        return weak

    code = min(max(int(guess), 0), 2 ** BITS - 1)
    if ask(code):
        while code < 2 ** BITS - 1:
            if not ask(code + 1):
                return code, False
            code += 1
        return code, True
    while code > 0:
        code -= 1
        if ask(code):
            return code, False
    return 0, True


def decision(level, vdd):
    """Read cmp_out as a logic level; a level between the rails is no decision."""
    if level is None or not -0.1 * vdd < level < 1.1 * vdd:
        raise spicerun.SimulationError(f"cmp_out read {level!r}, not a level")
    if 0.2 * vdd < level < 0.8 * vdd:
        raise spicerun.SimulationError(f"cmp_out at {level:.3f} V did not resolve")
    return level > 0.5 * vdd


def compare(corner, vctrl, code, folder):
    """One calibration cycle on transistors: precharge, integrate one period, strobe, read."""
    vdd = spicerun.corner_value(corner, "vdd")
    release, strobe = PRECHARGE, PRECHARGE + PERIOD
    deck = (f"cp trim step {corner} vctrl={vctrl} code={code}\n"
            + pumpdeck.fixture(corner, code, cal_rst=(1, [(release, 0), (strobe + 1e-9, 1)]),
                               cal_clk=(0, [(strobe, 1), (strobe + PERIOD / 2, 0)]))
            + f"Vam vc vctrl 0\nVhold s_hold 0 {vctrl}\nRhold s_hold vctrl 1Meg\n"
            + f".ic v(vctrl)={vctrl} v(xlf.nz)={vctrl}\n"
            + f".control\ntran 2p {strobe + STROBE_READ + READ_MARGIN:g} 0 5p\n"
            + f"meas tran cmp find v(cmp_out) at={strobe + STROBE_READ:g}\n"
            + f"meas tran vrep find v(xcp.vrep) at={strobe:g}\n"
            + f"meas tran vnow find v(vctrl) at={strobe:g}\n"
            + "let swing_mv = (vrep - vnow) * 1000\nprint cmp swing_mv\n.endc\n.end\n")
    result = run_robust(deck, folder, f"step_{code:02d}")
    return decision(result.get("cmp"), vdd), result.get("swing_mv")


# A decision near balance regenerates slowly and then very fast, and the trapezoidal step can
# collapse there. The same deck is then rerun with backward Euler at the same cap, then at a
# finer one, then with gear. Backward Euler at 5 ps decided as the trapezoidal run in all 66 trim
# steps of the pump bench at tt, ss and ff, and as the 1 ps run in the three steps that collapsed.
FALLBACKS = [("method=trap", "5p"), ("method=trap maxord=1", "5p"), ("method=trap maxord=1", "1p"),
             ("method=gear", "0.5p")]


def run_robust(deck, folder, name):
    failure = None
    for method, step in FALLBACKS:
        trial = deck.replace(".option method=trap ", f".option {method} ")
        trial = re.sub(r"(?m)^(tran \S+ \S+ 0 )\S+$", rf"\g<1>{step}", trial)
        try:
            return spicerun.run(trial, folder, name)
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            failure = error
    raise failure


def search(corner, vctrl, folder):
    """Trim code found on transistors at this corner and VCTRL; raises TrimPinned at an end."""
    folder = Path(folder)
    trace = []

    def decide(code):
        weak, swing = compare(corner, vctrl, code, folder)
        trace.append((code, weak, swing))
        return weak

    code, pinned = binary_search(decide)
    for step, (trial, weak, swing) in enumerate(trace):
        print(f"step {step}: code {trial:2d} cmp_out {int(weak)} vrep-vctrl {swing:.1f} mV")
    if pinned:
        raise TrimPinned(code)
    return code
