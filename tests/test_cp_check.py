import pytest

import blocks
import cp_check
import spicerun


def fake_runs(values):
    """A stand-in for spicerun.run that prints the given figures for each operating point by name."""
    def run(deck, folder, name):
        kind = name.rsplit("_", 1)[0]
        return dict(values.get(kind, {}))
    return run


def test_headroom_reads_each_device_against_its_own_rail(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spicerun, "run", fake_runs({
        "up_on": {"nup": 0.52}, "dn_on": {"ndn": 0.21}, "dumped": {"offset": -0.0093}}))
    room = cp_check.headroom("ss", 0.4285, tmp_path)
    vdd = spicerun.corner_value("ss", "vdd")
    assert room["up_v"] == pytest.approx(vdd - 0.52)
    assert room["down_v"] == pytest.approx(0.21)
    assert room["dump_offset_v"] == pytest.approx(-0.0093)


def test_headroom_without_a_printed_node_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spicerun, "run", fake_runs({"up_on": {"nup": 0.52}, "dumped": {"offset": 0.0}}))
    with pytest.raises(spicerun.SimulationError):
        cp_check.headroom("ss", 0.4285, tmp_path)
