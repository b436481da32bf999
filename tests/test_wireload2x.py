import shutil
import subprocess
from pathlib import Path

import pytest

import wireload2x
from wireload2x import Row, WireloadError

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = str(CASES / "wireload_config.toml")
PENDING = str(CASES / "wireload_pending")

MIN_ROW = Row("bandwidth_low", "model", "bw_min_mhz", "MHz", 4, None, ("tt", "ss", "ff"), False)
MAX_ROW = Row("peaking", "model", "peaking_db", "dB", None, 1.5, ("tt", "ss", "ff"), False)
SPUR_ROW = Row("reference_spur", "pump", "spur_dbc", "dBc", None, -35, ("tt", "ss", "ff"), False)
FLAG_ROW = Row("div_clockless", "divstop", "fb_edges", "", None, 0, ("tt", "ss", "ff"), False)
WINDOW_ROW = Row("gain", "ring", "kvco_ghz_per_v", "GHz/V", 1.5, 6, ("tt", "ss", "ff"), False)


# VALUES.CSV

def test_values_are_read_by_row_corner_and_setting():
    found = wireload2x.read_values(CASES / "wireload_values_after.csv")
    assert found[("div_clockless", "tt", (("cwire", 3e-16),))] == [0.0]
    assert found[("range_low", "ss", (("cwire", 3e-16),))] == [0.5482, 0.61]
    assert len(found) == 2


def test_a_signoff_run_at_nominal_load_has_no_setting():
    found = wireload2x.read_values(CASES / "wireload_values_nominal.csv")
    assert found[("speed", "ss", ())] == [4.4]
    assert found[("cases", "tt", ())] == [44.0]


@pytest.mark.parametrize("name", ["wireload_values_garbled.csv", "wireload_values_short.csv",
                                  "wireload_values_noheader.csv", "wireload_no_such_file.csv"])
def test_garbled_short_headless_or_missing_values_fail(name):
    with pytest.raises(WireloadError):
        wireload2x.read_values(CASES / name)


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\nspeed,tt cwire,6.2,GHz,schematic\n",
                                  "row,where,value,unit,netlist\nspeed,cwire=3e-16,6.2,GHz,schematic\n",
                                  "row,where,value,unit,netlist\nspeed,tt,nan,GHz,schematic\n",
                                  "row,where,value,unit,netlist\nspeed,tt,,GHz,schematic\n"])
def test_a_bad_where_or_value_fails(text):
    with pytest.raises(WireloadError):
        wireload2x.parse_values(text)


def test_where_splits_corner_and_settings():
    assert wireload2x.parse_where("ss cwire=3e-16") == ("ss", {"cwire": 3e-16})
    assert wireload2x.parse_where("ff") == ("ff", {})


# SIGNOFF PRINTOUT

ROWS = ["div_clockless", "random_jitter", "fom", "bandwidth_low"]
MAY_LACK = ["random_jitter", "fom"]


def check(name, where="tt cwire=3e-16", returncode=0, bench="divstop"):
    text = (CASES / name).read_text()
    wireload2x.check_output(text, bench, where, returncode, ROWS, MAY_LACK)


def test_a_met_run_reads_clean():
    check("wireload_stdout_met.txt")


def test_a_missed_row_explains_a_non_zero_exit():
    check("wireload_stdout_missed.txt", returncode=1)
    with pytest.raises(WireloadError, match="no missed row"):
        check("wireload_stdout_met.txt", returncode=1)


def test_a_pending_row_without_a_figure_explains_a_non_zero_exit():
    check("wireload_stdout_pending.txt", where="tt", returncode=1, bench="model")


def test_a_row_that_must_be_measured_but_was_not_fails():
    with pytest.raises(WireloadError, match="bandwidth_low"):
        check("wireload_stdout_unmeasured.txt", where="tt", returncode=1, bench="model")


def test_an_unread_line_fails():
    with pytest.raises(WireloadError, match="unread line"):
        check("wireload_stdout_crashed.txt")


def test_a_row_line_of_another_configuration_is_unread():
    text = (CASES / "wireload_stdout_met.txt").read_text()
    with pytest.raises(WireloadError, match="unread line"):
        wireload2x.check_output(text, "divstop", "tt cwire=3e-16", 0, ["bandwidth_low"], [])


def test_a_run_at_the_wrong_load_or_of_no_bench_fails():
    with pytest.raises(WireloadError, match="not 'tt'"):
        check("wireload_stdout_met.txt", where="tt")
    with pytest.raises(WireloadError, match="unread line"):
        check("wireload_stdout_met.txt", bench="model")
    with pytest.raises(WireloadError, match="no figures"):
        wireload2x.check_output("row div_clockless, met on the schematic: 0 (at most 0) at tt\nNot a sign-off.\n",
                                "divstop", "tt", 0, ROWS, MAY_LACK)


def test_cpu_is_the_last_cpu_line_of_the_bench(tmp_path):
    assert wireload2x.bench_cpu(CASES / "wireload_command_log.txt") == 31.0
    # the model and start-up benches print a figure or two after their cpu_s
    (tmp_path / "after.log").write_text("cpu_s = 10.0\nlocked = 1\ncpu_s = 486.2\nwall_s = 490.0\n")
    assert wireload2x.bench_cpu(tmp_path / "after.log") == 486.2
    with pytest.raises(WireloadError, match="did not finish"):
        wireload2x.bench_cpu(CASES / "wireload_command_log_cut.txt")
    with pytest.raises(WireloadError):
        wireload2x.bench_cpu(tmp_path / "command.log")


# WIRE LOAD IN THE DECKS

def test_decks_at_doubled_load_pass():
    wireload2x.check_wire_load(CASES / "wireload_run_doubled", 3e-16)


def test_decks_at_nominal_load_fail_as_doubled():
    with pytest.raises(WireloadError, match="not 1.5e-16"):
        wireload2x.check_wire_load(CASES / "wireload_run_doubled", 1.5e-16)


def test_one_deck_at_another_load_fails(tmp_path):
    shutil.copytree(CASES / "wireload_run_doubled", tmp_path, dirs_exist_ok=True)
    deck = tmp_path / "clock_low.sp"
    deck.write_text((tmp_path / "clock_high.sp").read_text().replace("cwire=3e-16", "cwire=1.5e-16"))
    with pytest.raises(WireloadError, match="clock_low.sp"):
        wireload2x.check_wire_load(tmp_path, 3e-16)


def test_a_header_without_cwire_or_no_deck_fails(tmp_path):
    shutil.copytree(CASES / "wireload_run_doubled", tmp_path, dirs_exist_ok=True)
    (tmp_path / "clock_high.sp").unlink()
    with pytest.raises(WireloadError, match="no deck"):
        wireload2x.check_wire_load(tmp_path, 3e-16)
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    with pytest.raises(WireloadError, match="sets no cwire"):
        wireload2x.check_wire_load(tmp_path, 3e-16)


# MARGINS

def test_min_row_margin_in_unit_and_share():
    assert wireload2x.margin(MIN_ROW, 13.747) == pytest.approx(9.747)
    assert wireload2x.share(MIN_ROW, 13.747) == pytest.approx(243.675)
    assert wireload2x.margin(MIN_ROW, 3.0) == pytest.approx(-1.0)
    assert wireload2x.margin_text(MIN_ROW, 13.747) == "+9.747 MHz (+243.7%)"


def test_max_row_margin_is_positive_below_the_limit():
    assert wireload2x.margin(MAX_ROW, 0.677) == pytest.approx(0.823)
    assert wireload2x.margin(MAX_ROW, 2.0) == pytest.approx(-0.5)
    assert wireload2x.share(MAX_ROW, 0.677) is None
    assert wireload2x.margin_text(MAX_ROW, 0.677) == "+0.823 dB"


def test_no_share_for_log_units_flags_or_a_zero_limit():
    assert wireload2x.margin(SPUR_ROW, -41.0) == pytest.approx(6.0)
    assert wireload2x.share(SPUR_ROW, -41.0) is None
    assert wireload2x.margin(FLAG_ROW, 2.0) == -2.0
    assert wireload2x.share(FLAG_ROW, 2.0) is None
    overlap = Row("band_overlap", "vco", "overlap_pct", "%", 25, None, ("tt",), False)
    assert wireload2x.margin_text(overlap, 75.27) == "+50.27 %"


def test_a_row_with_both_limits_takes_the_nearer():
    assert wireload2x.margin(WINDOW_ROW, 2.0) == pytest.approx(0.5)
    assert wireload2x.margin(WINDOW_ROW, 5.0) == pytest.approx(1.0)
    assert wireload2x.share(WINDOW_ROW, 5.0) == pytest.approx(100 / 6)
    assert wireload2x.margin(WINDOW_ROW, 7.0) == pytest.approx(-1.0)


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_is_picked_in_either_order(values):
    assert wireload2x.worst(MAX_ROW, values) == 2.0
    assert wireload2x.worst(MIN_ROW, values) == 1.0


@pytest.mark.parametrize("values", [[1.2, 6.1, 4.0], [6.1, 4.0, 1.2]])
def test_worst_of_a_window_is_the_farthest_outside(values):
    assert wireload2x.worst(WINDOW_ROW, values) == 1.2


# CONFIGURATION

def test_rows_come_from_the_include_first_with_their_corners():
    corners, benches, rows = wireload2x.load_config(CONFIG)
    assert list(corners) == ["tt", "ss", "ff"]
    assert [row.name for row in rows] == ["speed", "settle", "lock_time", "power", "spur", "cases", "gain"]
    found = {row.name: row for row in rows}
    assert found["power"].corners == ("tt",)
    assert found["speed"].corners == ("tt", "ss", "ff")
    assert found["lock_time"].stretch and not found["settle"].stretch
    assert (found["gain"].minimum, found["gain"].maximum) == (1.5, 6)
    assert benches["logic"]["no_corners"]


def test_pending_keys_of_other_configurations_or_checks_are_left_out():
    found = wireload2x.pending_rows((CASES / "wireload_pending").read_text(), "wireload_config")
    assert found == {"spur": "the pump bench is not built yet"}


# WHOLE RUNS ON CANNED SIGNOFF OUTPUT

NOMINAL = {"speed": 6.2, "settle": 4.0, "lock_time": 2.9, "power": 3.41, "gain": 3.0}


def canned_signoff(after=None, drop=(), drop_nominal=(), printout=None):
    """A stand-in for signoff sim that writes what it leaves, from figures per row."""
    calls = []

    def execute(command, **_):
        calls.append(command)
        bench, corner, out = command[3], command[command.index("--corner") + 1], Path(command[command.index("--out") + 1])
        doubled = "--at" in command
        where = f"{corner} cwire=3e-16" if doubled else corner
        figures = dict(NOMINAL, **(after or {})) if doubled else dict(NOMINAL)
        if corner != "tt":
            figures.pop("power")
        for row in drop if doubled else drop_nominal:
            figures.pop(row, None)
        shutil.rmtree(out, ignore_errors=True)
        run_folder = out / "spec" / bench / where.replace(" ", "_")
        run_folder.mkdir(parents=True)
        cwire = "3e-16" if doubled else "1.5e-16"
        (run_folder / "header.spice").write_text(f"* {where}\n.param cwire={cwire}\n")
        (run_folder / "run.sp").write_text(f"title\n.param cwire={cwire}\n.end\n")
        (run_folder / "command.log").write_text("".join(f"x_{row} = {value}\n" for row, value in figures.items())
                                                + "cpu_s = 2.0\n")
        (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
            f"{row},{where},{value},,schematic\n" for row, value in figures.items()))
        text = printout or (f"{bench} {where}: " + ", ".join(f"x_{row}={value}" for row, value in figures.items())
                            + ", cpu_s=2\nNot a sign-off. Schematic of ring\n")
        return subprocess.CompletedProcess(command, 0, stdout=text)

    return execute, calls


def run_main(tmp_path, execute, *extra):
    arguments = ["--config", CONFIG, "--pending", PENDING, "--work", str(tmp_path / "work"),
                 "--output", str(tmp_path / "wireload2x.md"), *extra]
    return wireload2x.main(arguments, execute)


def test_all_rows_met_writes_the_table(tmp_path, capsys):
    execute, calls = canned_signoff(after={"speed": 5.9, "settle": 4.5})
    assert run_main(tmp_path, execute) == 0
    assert len(calls) == 6
    assert sum("--at" in call for call in calls) == 3
    assert all(call[call.index("--at") + 1] == "cwire=3e-16" for call in calls if "--at" in call)

    text = (tmp_path / "wireload2x.md").read_text()
    assert text.splitlines()[0].startswith("Generated by tools/wireload2x.py at commit ")
    assert "| speed | ss | at least 4 GHz | 6.2 | +2.2 GHz (+55.0%) | 5.9 | +1.9 GHz (+47.5%) | met |" in text
    assert "| settle | tt | at most 10 ns | 4 | +6 ns (+60.0%) | 4.5 | +5.5 ns (+55.0%) | met |" in text
    assert "| power | tt |" in text and "| power | ss |" not in text
    assert "| spur | ff | at most -35 dBc | not run |" in text
    assert "| spur | tt | at most -35 dBc | not run |  | not run |  | not rerun: no bench pump yet, pending |" in text
    assert "| cases | tt | at least 8 | not run |  | not run |  | not rerun: no corner bears on the bench" in text
    assert "cpu_s = " in capsys.readouterr().out


def test_a_stretch_row_missed_after_does_not_gate(tmp_path):
    execute, _ = canned_signoff(after={"lock_time": 3.2})
    assert run_main(tmp_path, execute) == 0
    assert "| lock_time | ff | at most 3 us | 2.9 | +0.1 us (+3.3%) | 3.2 | -0.2 us (-6.7%) | missed (stretch) |" \
        in (tmp_path / "wireload2x.md").read_text()


def test_a_row_missed_after_is_listed_and_fails(tmp_path):
    execute, _ = canned_signoff(after={"power": 25.0})
    assert run_main(tmp_path, execute) == 1
    text = (tmp_path / "wireload2x.md").read_text()
    assert "| power | tt | at most 20 mW | 3.41 | +16.59 mW (+83.0%) | 25 | -5 mW (-25.0%) | missed |" in text
    assert "- power at tt: 25 mW against at most 20 mW" in text


def test_a_stretch_row_never_printed_is_listed_but_does_not_fail(tmp_path):
    execute, _ = canned_signoff(drop=["lock_time"], drop_nominal=["lock_time"])
    assert run_main(tmp_path, execute) == 0
    assert "| lock_time | ss | at most 3 us | not printed |  | not printed |  | not measured: stretch row |" \
        in (tmp_path / "wireload2x.md").read_text()


def test_a_stretch_row_printed_before_but_not_after_fails(tmp_path):
    execute, _ = canned_signoff(drop=["lock_time"])
    assert run_main(tmp_path, execute) == 2


def test_a_figure_missing_after_fails_and_writes_nothing(tmp_path, capsys):
    execute, _ = canned_signoff(drop=["settle"])
    assert run_main(tmp_path, execute) == 2
    assert not (tmp_path / "wireload2x.md").exists()
    assert "no figure for settle" in capsys.readouterr().err


def test_a_crashed_run_fails(tmp_path):
    execute, _ = canned_signoff(printout=(CASES / "wireload_stdout_crashed.txt").read_text())
    assert run_main(tmp_path, execute) == 2
    assert not (tmp_path / "wireload2x.md").exists()


def test_before_from_a_file_runs_only_the_doubled_load(tmp_path):
    execute, calls = canned_signoff(after={"gain": 5.0})
    assert run_main(tmp_path, execute, "--before", str(CASES / "wireload_values_nominal.csv")) == 0
    assert len(calls) == 3 and all("--at" in call for call in calls)
    text = (tmp_path / "wireload2x.md").read_text()
    assert "| gain | ff | at least 1.5 and at most 6 GHz/V | 5.5 | +0.5 GHz/V (+8.3%) | 5 | +1 GHz/V (+16.7%) | met |" \
        in text
    assert "| cases | tt | at least 8 | 44 |" in text


@pytest.mark.parametrize("name", ["wireload_values_garbled.csv", "wireload_values_after.csv", "no_such_file.csv"])
def test_a_garbled_or_doubled_before_file_fails_before_any_run(tmp_path, name):
    execute, calls = canned_signoff()
    with pytest.raises(WireloadError):
        run_main(tmp_path, execute, "--before", str(CASES / name))
    assert calls == []


def test_an_unknown_bench_fails(tmp_path):
    execute, calls = canned_signoff()
    with pytest.raises(WireloadError, match="nokit"):
        run_main(tmp_path, execute, "--bench", "nokit")
    assert calls == []


def test_reuse_reads_the_runs_already_made(tmp_path):
    execute, calls = canned_signoff(after={"speed": 5.9, "settle": 4.5})
    assert run_main(tmp_path, execute) == 0
    first = (tmp_path / "wireload2x.md").read_text()

    def refuse(command, **_):
        raise AssertionError("a reused run was simulated again")

    assert run_main(tmp_path, refuse, "--reuse") == 0
    assert (tmp_path / "wireload2x.md").read_text().splitlines()[2:] == first.splitlines()[2:]
    assert len(calls) == 6
