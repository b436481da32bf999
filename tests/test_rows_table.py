from pathlib import Path

import pytest

import rows_table

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "rows_table_config.toml"
PENDING = CASES / "rows_table_pending"


def loaded(values="rows_table_values.csv"):
    corners, rows = rows_table.load_rows(CONFIG)
    return corners, rows, rows_table.load_values(CASES / values, rows, corners)


def row_named(rows, name):
    return next(row for row in rows if row["name"] == name)


def line_of(lines, name):
    return next(line for line in lines if line.startswith(f"| `{name}`"))


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


# LIMITS AND ROWS

def test_rows_come_from_limits_then_project():
    corners, rows = rows_table.load_rows(CONFIG)
    assert corners == ["tt", "ss", "ff"]
    assert [row["name"] for row in rows] == ["bandwidth_low", "random_jitter", "lock_time", "power",
                                             "setup_slack", "range_high_vmid"]
    assert [row["project"] for row in rows] == [False] * 5 + [True]
    assert row_named(rows, "power")["corners"] == ["tt"]
    assert row_named(rows, "lock_time")["stretch"]


def test_pending_keeps_spec_rows_only():
    assert rows_table.load_pending(PENDING) == {"setup_slack"}


# MARGINS

def test_margin_of_max_and_min_rows():
    _, rows = rows_table.load_rows(CONFIG)
    jitter, bandwidth = row_named(rows, "random_jitter"), row_named(rows, "bandwidth_low")
    assert rows_table.margin(jitter, 2.6) == pytest.approx(1.4)
    assert rows_table.margin(jitter, 5.0) == pytest.approx(-1.0)
    assert rows_table.margin(bandwidth, 13.5) == pytest.approx(9.5)
    assert rows_table.margin(bandwidth, 3.0) == pytest.approx(-1.0)


def test_least_margin_in_both_orders():
    _, rows = rows_table.load_rows(CONFIG)
    jitter, bandwidth = row_named(rows, "random_jitter"), row_named(rows, "bandwidth_low")
    for order in ({"ss": 2.6, "ff": 1.9}, {"ff": 1.9, "ss": 2.6}):
        assert rows_table.least_margin(jitter, order) == (["ss"], pytest.approx(1.4))
    for order in ({"ss": 13.5, "ff": 15.5}, {"ff": 15.5, "ss": 13.5}):
        assert rows_table.least_margin(bandwidth, order) == (["ss"], pytest.approx(9.5))


def test_least_margin_names_every_tied_corner():
    _, rows = rows_table.load_rows(CONFIG)
    corners, least = rows_table.least_margin(row_named(rows, "lock_time"), {"tt": 3.13, "ss": 3.13, "ff": 3.13})
    assert corners == ["tt", "ss", "ff"]
    assert least == pytest.approx(-0.13)


# TABLE

def test_known_table():
    corners, rows, values = loaded()
    lines = rows_table.table(corners, rows, values, rows_table.load_pending(PENDING))
    assert len(lines) == 2 + len(rows)
    assert cells(line_of(lines, "random_jitter")) == ["`random_jitter`", "at most 4 ps", "2.1", "2.6", "1.9",
                                                      "+1.4 ps (ss)", "model", "schematic"]
    assert cells(line_of(lines, "bandwidth_low"))[5] == "+9.5 MHz (ss)"
    assert cells(line_of(lines, "power"))[2:6] == ["3.4", "", "", "+16.6 mW"]
    assert cells(line_of(lines, "range_high_vmid"))[0] == "`range_high_vmid` (project)"
    assert cells(line_of(lines, "range_high_vmid"))[5] == "+0.5 GHz (ss)"


def test_stretch_row_is_marked_and_missed():
    corners, rows, values = loaded()
    line = cells(line_of(rows_table.table(corners, rows, values, {"setup_slack"}), "lock_time"))
    assert line[1] == "at most 3 us (stretch)"
    assert line[5] == "-0.13 us (tt, ss, ff), stretch"


def test_missed_row_gives_a_negative_margin():
    corners, rows, values = loaded("rows_table_missed.csv")
    line = cells(line_of(rows_table.table(corners, rows, values, {"setup_slack"}), "random_jitter"))
    assert line[5] == "-0.5 ps (ss)"


def test_pending_row_without_figures():
    corners, rows, values = loaded()
    line = cells(line_of(rows_table.table(corners, rows, values, {"setup_slack"}), "setup_slack"))
    assert line[2:7] == ["pending", "", "", "not measured", "flow"]


def test_unmeasured_row_off_the_pending_list_fails():
    corners, rows, values = loaded()
    with pytest.raises(rows_table.TableError, match="setup_slack"):
        rows_table.table(corners, rows, values, set())


# BROKEN INPUTS

def test_missing_corner_fails():
    corners, rows, values = loaded("rows_table_missing.csv")
    with pytest.raises(rows_table.TableError, match="random_jitter has no figure at ff"):
        rows_table.table(corners, rows, values, {"setup_slack"})


def test_garbled_value_fails():
    with pytest.raises(rows_table.TableError, match="not a number"):
        loaded("rows_table_garbled.csv")


def test_bad_lines_fail(tmp_path):
    _, rows = rows_table.load_rows(CONFIG)
    header = "row,where,value,unit,netlist\n"
    broken = {
        "short": header + "random_jitter,tt,2.1,ps\n",
        "unknown": header + "jitter,tt,2.1,ps,schematic\n",
        "corner": header + "random_jitter,nokit,2.1,ps,schematic\n",
        "off-corner": header + "power,ss,3.4,mW,schematic\n",
        "unit": header + "random_jitter,tt,2.1,ns,schematic\n",
        "twice": header + "random_jitter,tt,2.1,ps,schematic\nrandom_jitter,tt,2.2,ps,schematic\n",
        "nan": header + "random_jitter,tt,nan,ps,schematic\n",
        "header": "row,where,value\nrandom_jitter,tt,2.1\n",
        "empty": "",
    }
    for name, text in broken.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        with pytest.raises(rows_table.TableError):
            rows_table.load_values(path, rows, ["tt", "ss", "ff"])
    with pytest.raises(rows_table.TableError):
        rows_table.load_values(tmp_path / "absent.csv", rows, ["tt", "ss", "ff"])


def test_command_prints_the_table_and_fails_on_a_broken_input(capsys):
    arguments = ["--config", str(CONFIG), "--pending", str(PENDING)]
    assert rows_table.main([str(CASES / "rows_table_values.csv")] + arguments) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "| Row | Limit | tt | ss | ff | Least margin | Bench | Netlist |"
    assert len(printed) == 8
    assert rows_table.main([str(CASES / "rows_table_garbled.csv")] + arguments) == 1
    assert rows_table.main([str(CASES / "rows_table_missing.csv")] + arguments) == 1


def test_missing_limits_fail(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/rows_table_absent.toml"\n')
    with pytest.raises(rows_table.TableError):
        rows_table.load_rows(config)
    with pytest.raises(rows_table.TableError):
        rows_table.load_rows(tmp_path / "absent.toml")
