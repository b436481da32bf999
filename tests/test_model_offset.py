import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, sampled  # noqa: E402
import phase  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 40e-12
CYCLES = 200
NAMES = ("r", "c1", "c2", "kvco_hz_per_v", "n", "f_reg_pole", "t_delay")


def load_case(path):
    """Loop parameters and charge curve of a model bench run: `name value` lines and `curve SKEW CHARGE` lines."""
    values, skews, charges = {}, [], []
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "curve" and len(words) == 3:
            skews.append(float(words[1]))
            charges.append(float(words[2]))
        elif len(words) == 2 and words[0] in NAMES:
            values[words[0]] = float(words[1])
        else:
            raise ValueError(f"{Path(path).name}: cannot read {line!r}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{Path(path).name} lacks {', '.join(missing)}")
    curve = sampled.ChargeCurve(np.array(skews), np.array(charges))
    values["n"] = int(values["n"])
    p = loop.LoopParameters(icp=sampled.small_signal_gain(curve), **values)
    return p, curve


def agreement_pct(start_offset):
    p, curve = load_case(CASES / "sampled_loop_tt.txt")
    reference = sampled.step_response(p, curve, CYCLES, phase_step_s=STEP).error
    offset_hz = start_offset * p.n * p.fref
    shifted = sampled.step_response(p, curve, CYCLES, phase_step_s=STEP, offset_hz=offset_hz).error
    return phase.model_error_pct(shifted, reference, STEP)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_tenth_of_a_percent_start_offset_fails_model_agreement(sign):
    """DR-6: a model copy whose ring starts 0.1% off must read above the specification's 20%."""
    assert agreement_pct(sign * 1e-3) > 20


def test_a_start_offset_within_the_search_tolerance_passes():
    assert agreement_pct(2e-4) < 20


def test_a_case_without_its_filter_fails(tmp_path):
    text = (CASES / "sampled_loop_tt.txt").read_text()
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("c1 ")))
    with pytest.raises(ValueError):
        load_case(broken)
