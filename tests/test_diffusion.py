from pathlib import Path

import pytest

import diffusion

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests" / "cases" / "diffusion_inverter_pair.sp").read_text()
BLOCKS = ["bias", "reg", "ring", "buf", "div", "pfd", "cp", "lf",
          "rxbuf", "dline", "dstart", "psmp", "pi", "smp", "dcap"]


def test_a_fully_carried_netlist_has_no_problem():
    assert diffusion.problems(CASE) == []


def test_fins_add_up_over_drains_and_sources_and_skip_the_rails():
    fins = diffusion.fins_by_net(diffusion._cards(CASE))
    assert fins == {"m": 5, "y": 8, "s": 8}


def test_a_missing_capacitor_is_named():
    text = CASE.replace("Cj2 y vss {8*cjfin}\n", "")
    assert diffusion.problems(text) == ["y: 8 fins, no diffusion capacitor"]


def test_a_capacitor_for_half_the_fins_is_named():
    text = CASE.replace("{8*cjfin}", "{4*cjfin}", 1)
    assert diffusion.problems(text) == ["y: 8 fins, capacitor for 4 fins"]


def test_a_capacitor_on_a_gate_only_net_is_named():
    text = CASE.replace(".ends", "Cj4 a vss {2*cjfin}\n.ends")
    assert diffusion.problems(text) == ["a: capacitor for 2 fins on a net with none"]


@pytest.mark.parametrize("text", [
    CASE.replace("{5*cjfin}", "{5*cjfin*2}"),
    CASE.replace("Cj1 m vss", "Cj1 m vdd"),
    CASE.replace(".ends", "Cj5 m vss {5*cjfin}\n.ends"),
    CASE.replace("nfin=2", "w=2"),
    "just words\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(diffusion.NetlistError):
        diffusion.problems(text)


@pytest.mark.parametrize("block", BLOCKS)
def test_every_block_carries_its_diffusion(block):
    assert diffusion.problems((ROOT / "ip" / f"{block}.sp").read_text()) == []
