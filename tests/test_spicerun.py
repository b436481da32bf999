import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import spicerun  # noqa: E402

GOOD = "Doing analysis at TEMP = 25.000000\nfmax_ghz = 4.125\nlocked = 1\nspe_ps = -3.5e+00\n"


def test_figures_parse_names_and_signs():
    assert spicerun.figures(GOOD) == {"fmax_ghz": 4.125, "locked": 1.0, "spe_ps": -3.5}


def test_last_value_of_a_name_wins():
    assert spicerun.figures("x = 1\nx = 2\n")["x"] == 2.0


def test_clean_log_passes():
    spicerun.check(GOOD, 0)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 3.1e-24: trouble with node \"ref\"",
    "tran simulation(s) aborted",
    "Error: measure  cmp  find(AT) : out of interval",
    " meas tran cmp find v(cmp_out) at=9.5e-09 failed!",
    "Warning : IC on non-existent node - xpll.xdiv.x0, ignored",
])
def test_abort_or_failed_measure_fails_even_with_exit_zero(line):
    with pytest.raises(spicerun.SimulationError):
        spicerun.check(GOOD + line + "\n", 0)


def test_timestep_message_survives_a_nonzero_exit():
    with pytest.raises(spicerun.SimulationError, match="(?i)timestep too small"):
        spicerun.check(GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 1)


def test_nonzero_exit_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.check(GOOD, 1)


def test_log_without_analysis_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.check("fmax_ghz = 4.1\n", 0)


def test_unknown_corner_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.header("nokit")


def test_header_carries_the_corner():
    text = spicerun.header("ss")
    assert "7nm_SS.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text
    assert ".param rscale=1.2" in text


# VALUES SET BY SIGNOFF

def test_signoff_environment_moves_its_own_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    monkeypatch.setenv("SIGNOFF_CWIRE", "3e-16")
    assert spicerun.corner_value("ss", "temp") == 0
    assert spicerun.corner_value("ss", "cwire") == pytest.approx(3e-16)
    assert spicerun.corner_value("ss", "vdd") == pytest.approx(0.665)
    assert spicerun.corner_value("tt", "cwire") == pytest.approx(0.15e-15)
    text = spicerun.header("ss")
    assert ".temp 0" in text and ".param cwire=3e-16" in text


def test_garbled_signoff_value_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(spicerun.SimulationError):
        spicerun.corner_value("tt", "vdd")


# MISMATCH STREAMS

BLOCK_A = ".subckt alpha vdd vss a y\nN1 y a vss vss nmos_lvt l=21n nfin=2\nN2 y a vdd vdd pmos_lvt l=21n nfin=2\n.ends alpha\n"
BLOCK_B = ".subckt beta vdd vss a y\nN1 y a vss vss nmos_lvt l=21n nfin=2\n.ends beta\n"


def offsets(text, block):
    inside, found = False, []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1] == block
        elif "delvtrand=" in line and inside:
            found.append(float(line.split("delvtrand=")[1].split()[0]))
    return found


def test_a_block_keeps_its_offsets_whatever_comes_before_it():
    alone = offsets(spicerun.mismatched(BLOCK_A, 4), "alpha")
    after = offsets(spicerun.mismatched(BLOCK_B + BLOCK_A, 4), "alpha")
    assert len(alone) == 2 and alone == after
    assert offsets(spicerun.mismatched(BLOCK_A, 5), "alpha") != alone


def test_blocks_draw_from_different_streams():
    both = spicerun.mismatched(BLOCK_A + BLOCK_B.replace("beta", "gamma"), 4)
    assert offsets(both, "alpha")[0] != offsets(both, "gamma")[0]


# FILTER VALUES

def test_filter_values_come_from_the_netlist_the_bench_runs(tmp_path, monkeypatch):
    cells = tmp_path / "cells.inc"
    cells.write_text(".subckt cp a b\n.ends cp\n.subckt lf vctrl vss\nR1 vctrl nz {2k*rscale}\n"
                     "C1 nz vss {300p*cscale}\nC2 vctrl vss {4p*cscale}\n.ends lf\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    r, c1, c2 = spicerun.filter_values("ss")
    assert r == pytest.approx(2e3 * 1.2) and c1 == pytest.approx(300e-12 * 1.2) and c2 == pytest.approx(4e-12 * 1.2)


def test_filter_values_without_a_filter_fail(tmp_path, monkeypatch):
    cells = tmp_path / "cells.inc"
    cells.write_text(".subckt cp a b\n.ends cp\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(spicerun.SimulationError):
        spicerun.filter_values("tt")


def test_use_points_at_the_deskew_limits(monkeypatch):
    for name in ("LIMITS", "CONFIG", "BLOCKS"):
        monkeypatch.setattr(spicerun, name, getattr(spicerun, name))
    spicerun.use("deskew")
    assert spicerun.LIMITS.name == "deskew.limits.toml"
    assert spicerun.CONFIG.name == "deskew.toml"
    assert "dline" in spicerun.BLOCKS and "ring" not in spicerun.BLOCKS
    assert spicerun.missed_rows("line", {"delay_min_ps": 230.0, "delay_max_ps": 450.0}) == ["delay_min"]
    assert spicerun.missed_rows("line", {"delay_min_ps": 200.0, "delay_max_ps": 430.0}) == ["delay_max"]


def test_unknown_configuration_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.use("nokit")


def test_use_takes_the_blocks_from_the_configuration(monkeypatch):
    for name in ("LIMITS", "CONFIG", "BLOCKS"):
        monkeypatch.setattr(spicerun, name, getattr(spicerun, name))
    spicerun.use("julep")
    assert spicerun.BLOCKS == ["bias", "reg", "ring", "buf", "div", "pfd", "cp", "lf"]
