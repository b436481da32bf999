import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import plots  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_lock_plot_from_the_bench_record(tmp_path):
    record = write(tmp_path / "lock.csv", "time,vctrl,error\n0,0.45,\n4e-9,0.451,4e-11\n8e-9,0.4505,1e-11\n")
    assert plots.main(["lock", str(record), str(tmp_path / "lock.png")]) == 0
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_agreement_plot(tmp_path):
    record = write(tmp_path / "agreement.csv", "model_error_s,loop_error_s\n4e-11,4e-11\n3e-11,3.1e-11\n1e-11,1.2e-11\n")
    assert plots.main(["agreement", str(record), str(tmp_path / "agreement.png")]) == 0
    assert (tmp_path / "agreement.png").stat().st_size > 1000


@pytest.mark.parametrize("kind, text", [
    ("agreement", "model_error_s,other\n1,2\n"),
    ("lock", "time,vctrl\n0,0.45\n"),
])
def test_plot_of_a_record_without_its_columns_fails(tmp_path, kind, text):
    record = write(tmp_path / "bad.csv", text)
    assert plots.main([kind, str(record), str(tmp_path / "bad.png")]) == 1
    assert not (tmp_path / "bad.png").exists()


def test_plot_of_a_missing_record_fails(tmp_path):
    assert plots.main(["lock", str(tmp_path / "absent.csv"), str(tmp_path / "out.png")]) == 1
