import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^bringup N=(\d+): (.*)$")


@pytest.fixture(scope="module")
def firmware(tmp_path_factory):
    compiler = shutil.which("gcc")
    assert compiler, "gcc is needed to build the bring-up firmware"
    binary = tmp_path_factory.mktemp("bringup") / "bringup_fake"
    subprocess.run([compiler, "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-I", str(ROOT / "sw"),
                    "-o", str(binary), str(ROOT / "sw" / "bringup.c"), str(ROOT / "sw" / "bringup_fake.c")],
                   check=True)
    return binary


def run(firmware, n, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("FAKE_")}
    environment.update({f"FAKE_{key.upper()}": str(value) for key, value in settings.items()})
    result = subprocess.run([str(firmware), str(n)], capture_output=True, text=True, env=environment, timeout=10)
    lines = result.stdout.splitlines()
    accesses = [line.split() for line in lines if line.startswith("access ")]
    summary = SUMMARY.match(lines[-1])
    assert summary and int(summary.group(1)) == n
    return result.returncode, summary.group(2), accesses


def reads_of(accesses, addr):
    return [access for access in accesses if access[1] == "read" and int(access[2], 16) == addr]


# LOCK

def test_lock_time_from_start_to_the_lock_bit(firmware):
    code, text, _ = run(firmware, 12, lock_cycle=1000)
    assert code == 0
    microseconds = float(re.fullmatch(r"locked after ([\d.]+) us", text).group(1))
    assert 4.0 <= microseconds <= 4.0 + 19 * 0.004


@pytest.mark.parametrize("n, ctrl", [(10, 0x13), (12, 0x17), (14, 0x1B), (16, 0x1F)])
def test_ctrl_carries_nsel_enable_start_and_relock(firmware, n, ctrl):
    code, _, accesses = run(firmware, n, lock_cycle=700)
    writes = [access for access in accesses if access[1] == "write"]
    assert code == 0
    assert [(int(w[2], 16), int(w[3], 16)) for w in writes] == [(0x00, ctrl)]


def test_id_is_read_before_the_start(firmware):
    _, _, accesses = run(firmware, 16, lock_cycle=700)
    assert accesses[0][1:3] == ["read", "0x14"]
    assert accesses[1][1:3] == ["write", "0x00"]


def test_trim_is_read_only_after_the_retrim(firmware):
    code, _, accesses = run(firmware, 14, lock_cycle=700, retrim_cycles=200)
    assert code == 0
    trim_cycle = int(reads_of(accesses, 0x0C)[0][5])
    status = reads_of(accesses, 0x04)
    first_lock = next(int(access[5]) for access in status if int(access[3], 16) & 1)
    assert trim_cycle - first_lock >= 200
    assert int(status[-1][3], 16) >> 4 & 0xF == 6


def test_report_gives_band_trim_and_count(firmware):
    result = subprocess.run([str(firmware), "16"], capture_output=True, text=True, timeout=10,
                            env={**os.environ, "FAKE_LOCK_CYCLE": "900", "FAKE_BAND": "11", "FAKE_TRIM": "21"})
    assert "band 11, trim 21, count 32" in result.stdout


def test_sticky_loss_of_lock_is_cleared_once(firmware):
    code, _, accesses = run(firmware, 12, lock_cycle=800, loss=1)
    writes = [(int(access[2], 16), int(access[3], 16)) for access in accesses if access[1] == "write"]
    assert code == 0
    assert writes[1:] == [(0x04, 0x2)]


def test_no_status_write_without_a_loss_of_lock(firmware):
    _, _, accesses = run(firmware, 12, lock_cycle=800)
    assert not [access for access in accesses if access[1] == "write" and int(access[2], 16) == 0x04]


# FAILURES

@pytest.mark.parametrize("error", [1, 2, 3, 4])
def test_error_code_is_printed_and_returned(firmware, error):
    code, text, _ = run(firmware, 12, error_cycle=2300, error=error)
    assert (code, text) == (error, f"error {error}")


def test_error_wins_over_a_later_lock(firmware):
    code, text, _ = run(firmware, 12, error_cycle=400, error=1, lock_cycle=900)
    assert (code, text) == (1, "error 1")


def test_wrong_id_stops_before_any_write(firmware):
    code, text, accesses = run(firmware, 12, id=0x4A4C4B30, lock_cycle=700)
    assert code == 10
    assert text == "wrong ID 0x4a4c4b30"
    assert all(access[1] == "read" for access in accesses)


def test_polling_is_bounded_by_count(firmware):
    code, text, accesses = run(firmware, 10)
    assert code == 11
    assert text.startswith("no lock and no error after")
    assert len(reads_of(accesses, 0x04)) == int(re.search(r"after (\d+) polls", text).group(1))


def test_retrim_that_never_ends_fails(firmware):
    code, text, _ = run(firmware, 10, lock_cycle=700, retrim_cycles=100000)
    assert code == 11
    assert text.startswith("retrim still running")


def test_lock_lost_during_the_retrim_fails(firmware):
    code, text, _ = run(firmware, 10, lock_cycle=700, retrim_cycles=400, unlock_cycle=800)
    assert code == 11
    assert text.startswith("lock lost during the retrim")


@pytest.mark.parametrize("n", [0, 11, 18])
def test_unsupported_n_makes_no_access(firmware, n):
    code, _, accesses = run(firmware, n, lock_cycle=700)
    assert code == 12
    assert accesses == []
