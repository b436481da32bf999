from pathlib import Path

import pytest

import rtl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# FIGURES

def test_figures_reads_each_count():
    text = "noise\nfailures = 3\ncases = 27\nunknown_outputs = 0\n"
    assert rtl.figures(text, ("failures", "cases")) == {"failures": 3, "cases": 27}


@pytest.mark.parametrize("text", [
    "cases = 4\n",
    "failures = 1\nfailures = 0\ncases = 4\n",
    "failures = 1.5\ncases = 4\n",
    "failures = -1\ncases = 4\n",
    "failures = nan\ncases = 4\n",
    "",
])
def test_figures_rejects_missing_repeated_or_garbled_counts(text):
    with pytest.raises(rtl.BenchError):
        rtl.figures(text, ("failures", "cases"))


# CASE SUMMARY

def test_case_summary_counts_a_failed_case():
    text = (CASES / "rtl_bench_one_failure.txt").read_text()
    assert rtl.case_summary(text) == {"failures": 1, "cases": 4}


def test_case_summary_of_a_crashed_run_fails():
    with pytest.raises(rtl.BenchError):
        rtl.case_summary((CASES / "rtl_bench_crashed.txt").read_text())


@pytest.mark.parametrize("summary", ["failures = 0\ncases = 4\n", "failures = 1\ncases = 3\n",
                                     "failures = 1\ncases = 5\n"])
def test_case_summary_must_agree_with_the_case_lines(summary):
    lines = (CASES / "rtl_bench_one_failure.txt").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith(("failures", "cases"))) + "\n" + summary
    with pytest.raises(rtl.BenchError):
        rtl.case_summary(text)


def test_case_summary_with_no_case_fails():
    with pytest.raises(rtl.BenchError):
        rtl.case_summary("failures = 0\ncases = 0\n")


# BRING-UP

def test_bringup_lock_line():
    locked, line = rtl.bringup_result((CASES / "rtl_bringup_n12.txt").read_text(), 12)
    assert locked
    assert line == "bringup N=12: locked after 3.00 us"


@pytest.mark.parametrize("last", ["bringup N=12: error 3", "bringup N=12: no lock and no error after 400 polls",
                                  "bringup N=12: simulation stopped, no event pending at 2.100 us"])
def test_bringup_error_lines_are_not_locked(last):
    locked, line = rtl.bringup_result(f"    0.092 us  read  0x14 ID     0x4a4c4b31\n{last}\n", 12)
    assert not locked
    assert line == last


@pytest.mark.parametrize("text", ["", "make: *** [Makefile:62: bringup] Error 1\n",
                                  "bringup N=16: locked after 3.13 us\n", "bringup N=twelve: locked\n"])
def test_bringup_without_its_own_summary_fails(text):
    with pytest.raises(rtl.BenchError):
        rtl.bringup_result(text, 12)


# LOCK TIME

def test_lock_time_reads_the_figure():
    assert rtl.lock_time("PASS cold_start_n16: lock 3.13 us\nlock_time_us = 3.1300\n") == pytest.approx(3.13)


@pytest.mark.parametrize("text", ["", "lock_time_us = 3.0\nlock_time_us = 3.1\n", "lock_time_us = nan\n",
                                  "lock_time_us = -1.0000\n", "lock_time_us = 3.0 us\n"])
def test_lock_time_rejects_missing_repeated_or_garbled_figures(text):
    with pytest.raises(rtl.BenchError):
        rtl.lock_time(text)


# RUNS THAT CANNOT RUN

def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(rtl.BenchError):
        rtl.run(["no-such-simulator-here"], tmp_path, 10, "x.log")


def test_a_time_out_fails(tmp_path):
    with pytest.raises(rtl.BenchError):
        rtl.run(["sleep", "5"], tmp_path, 0.2, "x.log")


def test_main_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl.shutil, "which", lambda tool: None)
    assert rtl.main(["--dir", str(tmp_path)]) != 0


def test_a_bench_that_exits_non_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "icarus", lambda name, sources, folder: tmp_path / name)
    monkeypatch.setattr(rtl, "run", lambda *args: (1, "PASS a\nfailures = 0\ncases = 1\n"))
    with pytest.raises(rtl.BenchError):
        rtl.logic_bench(tmp_path)


@pytest.mark.parametrize("code, output, expected", [(0, "unknown_outputs = 0\n", 0), (1, "unknown_outputs = 2\n", 2)])
def test_reset_test_count(tmp_path, monkeypatch, code, output, expected):
    monkeypatch.setattr(rtl, "icarus", lambda name, sources, folder: tmp_path / name)
    monkeypatch.setattr(rtl, "run", lambda *args: (code, output))
    assert rtl.reset_test(tmp_path) == expected


@pytest.mark.parametrize("code, output", [(1, "unknown_outputs = 0\n"), (0, "Segmentation fault\n")])
def test_reset_test_that_crashed_fails(tmp_path, monkeypatch, code, output):
    monkeypatch.setattr(rtl, "icarus", lambda name, sources, folder: tmp_path / name)
    monkeypatch.setattr(rtl, "run", lambda *args: (code, output))
    with pytest.raises(rtl.BenchError):
        rtl.reset_test(tmp_path)


def test_coldstart_without_a_parameter_file_fails(tmp_path):
    assert rtl.main(["coldstart", "--params", str(tmp_path / "nokit.txt"), "--dir", str(tmp_path)]) != 0


# MODEL CHECKS IN ICARUS

def test_model_checks_pass_on_the_known_parameters(tmp_path):
    assert rtl.model_checks(tmp_path) == {"failures": 0, "cases": 13}


# BRING-UP RUNS

def test_bringup_counts_runs_that_end_in_an_error(tmp_path, monkeypatch):
    def answer(command, folder, timeout, log):
        n = int(command[3].split("=")[1])
        return (0, f"bringup N={n}: locked after 3.04 us\n") if n != 14 else (3, "bringup N=14: error 3\n")
    monkeypatch.setattr(rtl, "run", answer)
    assert rtl.bringup(tmp_path) == 1


def test_bringup_lock_with_a_failed_make_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "run", lambda command, *args: (2, f"bringup {command[3]}: locked after 3.04 us\n"))
    assert rtl.bringup(tmp_path) == len(rtl.N_ALL)


def test_bringup_that_cannot_build_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "run", lambda *args: (2, "make: *** [Makefile:62: bringup] Error 1\n"))
    with pytest.raises(rtl.BenchError):
        rtl.bringup(tmp_path)


def test_cold_start_band_read_from_its_line():
    text = "PASS cold_start_n16: lock 2.81 us, band 15, trim 13, VCTRL 0.416 V\nlock_time_us = 2.8100\n"
    assert rtl.cold_start_band(text, 16) == 15
    assert rtl.cold_start_band(text.replace("band 15", "band 8"), 16) == 8


def test_cold_start_band_refuses_other_ratio_failure_and_garble():
    line = "PASS cold_start_n16: lock 2.81 us, band 15, trim 13, VCTRL 0.416 V\n"
    with pytest.raises(rtl.BenchError):
        rtl.cold_start_band(line, 12)
    with pytest.raises(rtl.BenchError):
        rtl.cold_start_band(line.replace("PASS", "FAIL"), 16)
    with pytest.raises(rtl.BenchError):
        rtl.cold_start_band(line.replace("band 15", "band x"), 16)
    with pytest.raises(rtl.BenchError):
        rtl.cold_start_band(line.replace("band 15", "band 16"), 16)
    with pytest.raises(rtl.BenchError):
        rtl.cold_start_band(line + line, 16)
    with pytest.raises(rtl.BenchError):
        rtl.cold_start_band("", 16)
