"""Markdown table of every row's limit, figure at each corner and least margin, from a signoff values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "julep.toml"
PENDING = ROOT / "signoff" / "pending"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
PROJECT = "julep"


class TableError(ValueError):
    pass


# INPUTS

def load_rows(config_path):
    """Corner names and [[spec]] rows: the included limits' rows first, then the project's own."""
    config_path = Path(config_path)
    try:
        config = tomllib.loads(config_path.read_text())
        limits_path = ROOT / config["include"]
        limits = tomllib.loads(limits_path.read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        raise TableError(f"{config_path}: {problem}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise TableError(f"{limits_path.name} names no corner")
    rows = []
    for source, project in ((limits, False), (config, True)):
        for row in source.get("spec", []):
            if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
                raise TableError(f"a [[spec]] row without a name, a figure or a limit: {row}")
            rows.append({"name": row["name"], "bench": row["figure"].partition(".")[0],
                         "min": row.get("min"), "max": row.get("max"),
                         "unit": row.get("unit", ""), "about": row.get("about", ""),
                         "stretch": bool(row.get("stretch", False)), "project": project,
                         "corners": list(row.get("corners", corners))})
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError("two [[spec]] rows share a name")
    return corners, rows


def load_pending(path, project=PROJECT):
    """Row names that stand on the pending list as project:spec:ROW."""
    found = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[0] == project and parts[1] == "spec":
            found.add(parts[2])
    return found


def load_values(path, rows, corners):
    """{(row, corner): (value, netlist)} from values.csv; any line that does not fit a row fails."""
    known = {row["name"]: row for row in rows}
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise TableError(f"{path}: {problem}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or [word.strip() for word in lines[0]] != COLUMNS:
        raise TableError(f"{path.name}: the first line is not {','.join(COLUMNS)}")
    values = {}
    for number, words in enumerate(lines[1:], start=2):
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise TableError(f"{path.name} line {number}: {len(words)} fields, {len(COLUMNS)} expected")
        name, where, value, unit, netlist = (word.strip() for word in words)
        if name not in known:
            raise TableError(f"{path.name} line {number}: no row named {name!r}")
        row = known[name]
        if where not in corners or where not in row["corners"]:
            raise TableError(f"{path.name} line {number}: {name} is not judged at {where!r}")
        try:
            figure = float(value)
        except ValueError:
            raise TableError(f"{path.name} line {number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise TableError(f"{path.name} line {number}: {name} at {where} is {value}")
        if unit != row["unit"]:
            raise TableError(f"{path.name} line {number}: unit {unit!r}, the row's is {row['unit']!r}")
        if (name, where) in values:
            raise TableError(f"{path.name} line {number}: {name} at {where} appears twice")
        values[(name, where)] = (figure, netlist)
    return values


# MARGINS

def margin(row, value):
    """Distance to the limit in the row's unit, negative when the value misses it."""
    found = []
    if row["min"] is not None:
        found.append(value - row["min"])
    if row["max"] is not None:
        found.append(row["max"] - value)
    if not found:
        raise TableError(f"{row['name']} has no limit")
    return min(found)


def least_margin(row, figures):
    """The least margin and the corners that share it; figures maps corner to value."""
    if not figures:
        raise TableError(f"{row['name']} has no figure")
    margins = {where: margin(row, value) for where, value in figures.items()}
    least = min(margins.values())
    return [where for where, value in margins.items() if value == least], least


# TABLE

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {number(row['min'])}{unit}")
    if row["max"] is not None:
        parts.append(f"at most {number(row['max'])}{unit}")
    return ", ".join(parts) + (" (stretch)" if row["stretch"] else "")


def table(corners, rows, values, pending):
    """Markdown lines, one a row. A row with no figure at all must stand on the pending list."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Least margin | Bench | Netlist |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in rows:
        figures = {where: values[(row["name"], where)][0] for where in row["corners"] if (row["name"], where) in values}
        netlists = sorted({values[(row["name"], where)][1] for where in figures})
        label = f"`{row['name']}`" + (" (project)" if row["project"] else "")
        if not figures:
            if row["name"] not in pending:
                raise TableError(f"{row['name']} has no figure and is not on the pending list")
            cells = ["pending" if where in row["corners"] else "" for where in corners]
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | not measured | {row['bench']} | |")
            continue
        missing = [where for where in row["corners"] if where not in figures]
        if missing:
            raise TableError(f"{row['name']} has no figure at {', '.join(missing)}")
        worst, least = least_margin(row, figures)
        unit = f" {row['unit']}" if row["unit"] else ""
        shown = f"{'+' if least >= 0 else ''}{number(least)}{unit}"
        if len(row["corners"]) > 1:
            shown += f" ({', '.join(worst)})"
        if row["stretch"]:
            shown += ", stretch"
        cells = [number(figures[corner]) if corner in figures else "" for corner in corners]
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {shown} | {row['bench']} | {', '.join(netlists)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    options = parser.parse_args(argv)
    try:
        corners, rows = load_rows(options.config)
        pending = load_pending(options.pending)
        values = load_values(options.values, rows, corners)
        lines = table(corners, rows, values, pending)
    except (TableError, OSError) as problem:
        print(f"rows_table: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
