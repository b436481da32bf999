import re
from pathlib import Path

import numpy as np
import pytest

import phase
import power

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOP = (ROOT / "ip" / "pll.sp").read_text()


# SPLIT SUPPLIES

def test_every_block_gets_its_own_supply():
    text = power.split_supplies(TOP)
    header = re.search(r"(?m)^\.subckt pll (.*)$", text).group(1).split()
    assert header[:8] == ["vdd_bias", "vdd_reg", "vdd_buf", "vdd_div", "vdd_pfd", "vdd_cp", "vreg_ring", "vss"]
    for block, pin, _ in power.SUPPLIES:
        assert re.search(rf"(?m)^X{block} {pin}_{block} vss ", text)
    assert not re.search(r"\bvdd\b", text)


def test_the_deck_connects_the_supplies_in_header_order():
    deck = (ROOT / "benches" / "aids" / "power.sp").read_text()
    instance = re.search(r"(?m)^Xpll (.*)$", deck).group(1).split()
    header = re.search(r"(?m)^\.subckt pll (.*)$", power.split_supplies(TOP)).group(1).split()
    assert instance[:8] == header[:7] + ["0"]


def test_a_block_left_on_the_shared_supply_fails():
    with pytest.raises(power.PowerError, match="shared vdd"):
        power.split_supplies(TOP.replace(".ends pll", "Xspare vss vdd a b spare\n.ends pll"))


def test_a_missing_block_fails():
    without = re.sub(r"(?m)^Xpfd .*$", "", TOP)
    with pytest.raises(power.PowerError, match="pfd"):
        power.split_supplies(without)


# MEAN POWER

def test_mean_power_of_a_known_current():
    time_s = np.linspace(0.0, 8e-9, 801)
    # 2 mA with a ripple of whole periods in the window
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time_s)
    found = power.block_powers(time_s, {"vmbuf": current}, 0.7, 0.0, 8e-9)
    assert found["vmbuf"] == pytest.approx(1.4, rel=1e-4)


def test_mean_power_takes_only_the_window():
    time_s = np.linspace(0.0, 8e-9, 801)
    current = np.where(time_s < 4e-9, 1e-3, 3e-3)
    found = power.block_powers(time_s, {"vmdiv": current}, 0.7, 4e-9, 8e-9)
    assert found["vmdiv"] == pytest.approx(2.1, rel=1e-3)


def test_a_reversed_ammeter_fails():
    time_s = np.linspace(0.0, 4e-9, 101)
    with pytest.raises(power.PowerError, match="reversed"):
        power.block_powers(time_s, {"vmcp": np.full_like(time_s, -1e-3)}, 0.7, 0.0, 4e-9)


def test_a_window_outside_the_record_fails():
    time_s = np.linspace(0.0, 4e-9, 101)
    with pytest.raises(power.PowerError):
        power.block_powers(time_s, {"vmcp": np.full_like(time_s, 1e-3)}, 0.7, 1e-9, 5e-9)


# RECORD

def test_shares_of_a_known_record():
    time_s, vectors, names = phase.read_wrdata(CASES / "power_record.txt")
    shares, total = power.supply_shares(time_s, vectors, names, 0.7, 0.0, 4e-9)
    assert total == pytest.approx(3.5 * 0.7)
    expected = {"bias": 0.02, "reg": 0.1, "ring": 2.0, "buf": 0.9, "div": 0.4, "pfd": 0.05, "cp": 0.03}
    assert shares == pytest.approx({block: ma * 0.7 for block, ma in expected.items()})
    assert sum(shares.values()) == pytest.approx(total)


def test_a_missing_column_fails():
    time_s, vectors, names = phase.read_wrdata(CASES / "power_record_no_divider.txt")
    with pytest.raises(power.PowerError, match="vmdiv"):
        power.supply_shares(time_s, vectors, names, 0.7, 0.0, 4e-9)


def test_a_record_without_names_fails():
    time_s, vectors, _ = phase.read_wrdata(CASES / "power_record.txt")
    with pytest.raises(power.PowerError, match="names"):
        power.supply_shares(time_s, vectors, None, 0.7, 0.0, 4e-9)


def test_meters_that_miss_the_supply_fail():
    metered = {"vmbias": 0.014, "vmreg": 1.47, "vmring": 1.4, "vmbuf": 0.63, "vmdiv": 0.28, "vmpfd": 0.035,
               "vmcp": 0.021}
    assert power.breakdown(metered, 2.45)["reg"] == pytest.approx(0.07)
    with pytest.raises(power.PowerError, match="add up"):
        power.breakdown(metered, 2.6)
    with pytest.raises(power.PowerError, match="ring"):
        power.breakdown(metered | {"vmring": 1.6}, 2.45)
