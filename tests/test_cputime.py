import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import cputime  # noqa: E402


def write(folder, bench, corner, text):
    path = folder / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_reads_the_last_cpu_line_of_each_run(tmp_path):
    write(tmp_path, "loop", "tt", "locked = 1\ncpu_s = 10.0\ncpu_s = 1234.5\n")
    write(tmp_path, "vco", "ss", "cpu_s = 400\n")
    assert cputime.table(tmp_path) == {("loop", "tt"): 1234.5, ("vco", "ss"): 400.0}


def test_a_run_without_the_line_is_none(tmp_path):
    write(tmp_path, "model", "ff", "Traceback\n")
    assert cputime.table(tmp_path) == {("model", "ff"): None}


def test_no_logs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["cputime", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        cputime.main()
    assert stop.value.code != 0
