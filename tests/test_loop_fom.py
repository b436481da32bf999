import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]
import loop  # noqa: E402
from model import loop as model  # noqa: E402

PARAMS = model.LoopParameters(icp=59e-6, r=1.3e3, c1=170e-12, c2=2.8e-12, kvco_hz_per_v=23e9, n=16,
                              f_reg_pole=500e6, t_delay=57e-12)
LOCK = {"vctrl": 0.44, "code": 13, "gain": 59e-6, "params": PARAMS}


def fake_budget(monkeypatch, tmp_path, seed_icps, nominal_icp=26e-6):
    """A trimmed pump whose Icp depends on the netlist it runs on, and a budget that records the gains."""
    (tmp_path / "seed.sp").write_text("* seed\n")
    (tmp_path / "nominal.sp").write_text("* nominal\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "seed.sp"))
    seen = {}

    def seed_pump(corner, vctrl, folder):
        seen["nominal_netlist"] = Path(os.environ["SIGNOFF_NETLIST"]).stem
        return {"code": 16, "icp": nominal_icp}

    def seed_gains(corner, folder, vctrl, nominal, gain, cells):
        assert nominal == nominal_icp and cells == "* nominal\n"
        return {seed: {"icp": icp, "gain": gain * icp / nominal} for seed, icp in seed_icps.items()}

    def seed_jitter(corner, folder, lock, gains):
        seen["lock"], seen["gains"] = lock, gains
        worst = max(gains, key=lambda seed: -gains[seed])
        return {"nominal": {"rj_ps": 2.0}, "worst": {"rj_ps": 2.5}, "worst_seed": worst, "by_seed": {}}

    monkeypatch.setattr(loop.budget, "seed_pump", seed_pump)
    monkeypatch.setattr(loop.budget, "seed_gains", seed_gains)
    monkeypatch.setattr(loop.budget, "seed_jitter", seed_jitter)
    return seen


def test_nominal_gain_is_the_seed_gain_scaled_by_icp(monkeypatch, tmp_path):
    seen = fake_budget(monkeypatch, tmp_path, {1: 40e-6, 2: 20e-6, 3: 26e-6})
    found = loop.fom_jitter("tt", tmp_path / "budget", LOCK, tmp_path / "nominal.sp")
    assert found["gain"] == pytest.approx(59e-6 * 26 / 40)
    assert seen["nominal_netlist"] == "nominal"
    assert seen["lock"]["gain"] == pytest.approx(found["gain"])
    assert seen["lock"]["params"].icp == pytest.approx(found["gain"])
    assert seen["lock"]["params"].kvco_hz_per_v == PARAMS.kvco_hz_per_v


def test_each_seed_gain_follows_its_icp(monkeypatch, tmp_path):
    seen = fake_budget(monkeypatch, tmp_path, {1: 40e-6, 2: 20e-6, 3: 26e-6})
    found = loop.fom_jitter("tt", tmp_path / "budget", LOCK, tmp_path / "nominal.sp")
    # the bench's own seed keeps its own gain, and the weak seed gets half of it
    assert seen["gains"][1] == pytest.approx(59e-6)
    assert seen["gains"][2] == pytest.approx(59e-6 / 2)
    assert seen["gains"][3] == pytest.approx(found["gain"])
    assert found["worst_seed"] == 2 and found["worst"]["rj_ps"] == 2.5


@pytest.mark.parametrize("seed_icp", [40e-6, 13e-6])
def test_a_stronger_or_weaker_own_seed_scales_either_way(monkeypatch, tmp_path, seed_icp):
    fake_budget(monkeypatch, tmp_path, {1: seed_icp, 2: 26e-6})
    found = loop.fom_jitter("tt", tmp_path / "budget", LOCK, tmp_path / "nominal.sp")
    assert found["gain"] == pytest.approx(59e-6 * 26e-6 / seed_icp)


def test_the_seed_netlist_is_put_back(monkeypatch, tmp_path):
    fake_budget(monkeypatch, tmp_path, {1: 40e-6})
    loop.fom_jitter("tt", tmp_path / "budget", LOCK, tmp_path / "nominal.sp")
    assert os.environ["SIGNOFF_NETLIST"] == str(tmp_path / "seed.sp")


def test_a_seed_list_without_the_bench_seed_fails(monkeypatch, tmp_path):
    fake_budget(monkeypatch, tmp_path, {2: 20e-6, 3: 26e-6})
    with pytest.raises(KeyError):
        loop.fom_jitter("tt", tmp_path / "budget", LOCK, tmp_path / "nominal.sp")


def test_the_figure_of_merit_takes_the_worse_of_nominal_and_worst_seed():
    seeds_worse = {"nominal": {"rj_ps": 2.1}, "worst": {"rj_ps": 2.3}, "worst_seed": 4}
    nominal_worse = {"nominal": {"rj_ps": 2.4}, "worst": {"rj_ps": 2.2}, "worst_seed": 7}
    assert loop.fom_pick(seeds_worse) == (4, 2.3)
    assert loop.fom_pick(nominal_worse) == (0, 2.4)
    with pytest.raises(ValueError):
        loop.fom_pick({"nominal": {"rj_ps": float("nan")}, "worst": {"rj_ps": 2.2}, "worst_seed": 7})
