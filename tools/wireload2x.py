#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/julep.toml"
PENDING = "signoff/pending"
OUTPUT = "doc/wireload2x.md"
WORK = "build/wireload2x"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a share of the limit means nothing for these units, nor for flags and counts, and reads badly for %
NO_SHARE = {"", "%", "dB", "dBc"}


class WireloadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    stretch: bool


@dataclass
class Run:
    bench: str
    corner: str
    load: str  # "before" or "after"
    folder: Path
    values: dict = field(default_factory=dict)  # row name: [figures]
    cpu_s: float = 0.0
    error: str = ""


# CONFIGURATION

def load_config(path, root=ROOT):
    """Corners, benches and rows of a configuration and of the files that it includes."""
    tables, queue = [], [Path(path)]
    while queue:
        current = queue.pop(0)
        full = current if current.is_absolute() else root / current
        try:
            table = tomllib.loads(full.read_text())
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise WireloadError(f"{current}: {failure}") from None
        included = table.get("include", [])
        queue = [Path(name) for name in ([included] if isinstance(included, str) else included)] + queue
        tables.append(table)

    # included files first, as signoff orders its table
    tables = tables[1:] + tables[:1]
    corners = {}
    for table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
    benches = {bench["name"]: bench for table in tables for bench in table.get("bench", [])}
    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            bench, dot, figure = spec["figure"].partition(".")
            if not dot or not figure:
                raise WireloadError(f"row {spec['name']}: figure {spec['figure']!r} is not BENCH.NAME")
            if "min" not in spec and "max" not in spec:
                raise WireloadError(f"row {spec['name']} has neither min nor max")
            unknown = set(spec.get("corners", [])) - set(corners)
            if unknown:
                raise WireloadError(f"row {spec['name']} names no such corner: {', '.join(sorted(unknown))}")
            rows.append(Row(
                name=spec["name"], bench=bench, figure=figure, unit=spec.get("unit", ""),
                minimum=spec.get("min"), maximum=spec.get("max"),
                corners=tuple(name for name in corners if name in spec.get("corners", corners)),
                stretch=bool(spec.get("stretch", False))))
    return corners, benches, rows


def pending_rows(text, config_name="julep"):
    """{row: reason} for the pending keys NAME:spec:ROW that cover this configuration."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]):
            found[parts[2]] = reason.strip()
    return found


def is_pending(row, pending):
    return next((reason for pattern, reason in pending.items() if fnmatch.fnmatchcase(row, pattern)), None)


# SIGNOFF OUTPUT

def parse_where(text):
    """('tt', {'cwire': 3e-16}) from signoff's 'tt cwire=3e-16'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise WireloadError(f"where {text!r} does not start with a corner")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not re.fullmatch(NUMBER, value):
            raise WireloadError(f"where {text!r}: {word!r} is not NAME=NUMBER")
        settings[name] = float(value)
    return words[0], settings


def parse_values(text, source="values.csv"):
    """{(row, corner, settings): [figures]} from signoff's values.csv, every line read or a failure."""
    lines = text.splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != COLUMNS:
        raise WireloadError(f"{source}: the first line is not {','.join(COLUMNS)}")
    found = {}
    for number, record in enumerate(csv.reader(lines[1:]), start=2):
        if not record:
            continue
        if len(record) != len(COLUMNS):
            raise WireloadError(f"{source} line {number}: {len(record)} fields, not {len(COLUMNS)}")
        row, where, value = record[0].strip(), record[1].strip(), record[2].strip()
        if not re.fullmatch(r"[A-Za-z_]\w*", row):
            raise WireloadError(f"{source} line {number}: {row!r} is not a row name")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise WireloadError(f"{source} line {number}: {value!r} is not a number")
        corner, settings = parse_where(where)
        key = (row, corner, tuple(sorted(settings.items())))
        found.setdefault(key, []).append(float(value))
    return found


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise WireloadError(f"{path}: {failure.strerror or failure}") from None
    return parse_values(text, str(path))


RUN_LINE = re.compile(rf"^(?P<bench>\w+) (?P<where>[^:]+): \w+={NUMBER}(?:, .*)?$")
ROW_LINE = re.compile(r"^(?:note: |fail |row )?(?:stretch row )?(?P<row>\w+)[,:] (?P<rest>.*)$")


def check_output(text, bench, where, returncode, rows=(), may_lack=()):
    """Raise unless signoff printed only the bench's figures, verdicts on rows and notes.

    rows are the configuration's row names; may_lack those that may go unmeasured (pending or stretch).
    """
    missed = unmeasured = False
    runs = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off"):
            continue
        run = RUN_LINE.match(line)
        if run and run["bench"] == bench:
            if run["where"] != where:
                raise WireloadError(f"signoff ran {bench} at {run['where']!r}, not {where!r}")
            runs += 1
            continue
        verdict = ROW_LINE.match(line)
        if verdict and verdict["row"] in rows:
            missed |= verdict["rest"].startswith("missed") or line.startswith("fail ")
            if re.search(r"not measured|gave no value|no line", verdict["rest"]):
                if verdict["row"] not in may_lack:
                    raise WireloadError(f"signoff: {line}")
                unmeasured = True
            continue
        if line.startswith("note:"):
            continue
        raise WireloadError(f"unread line from signoff: {line!r}")
    if runs == 0:
        raise WireloadError(f"signoff printed no figures of {bench} at {where}")

    # a missed row, or one that is allowed to go unmeasured, is a result; any other non-zero exit is a failed run
    if returncode != 0 and not (missed or unmeasured):
        raise WireloadError(f"signoff exited {returncode} with no missed row")


def bench_cpu(log_path):
    """The last cpu_s of the log, which every bench prints at its end (some print a figure or two
    after it); a bench that stopped before it has failed."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError:
        raise WireloadError(f"{log_path} was not written") from None
    figures = [value for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)
               if name == "cpu_s"]
    if not figures:
        raise WireloadError(f"{log_path} holds no cpu_s, so the bench did not finish")
    return float(figures[-1])


def check_wire_load(run_folder, cwire):
    """Raise unless the run's header and every deck that sets cwire set it to this value."""
    header = Path(run_folder) / "header.spice"
    decks = [header] + sorted(path for path in Path(run_folder).rglob("*.sp") if path != header)
    setting = re.compile(rf"(?im)^\s*\.param\s+cwire\s*=\s*({NUMBER})\s*$")
    seen = 0
    for deck in decks:
        try:
            values = setting.findall(deck.read_text(errors="replace"))
        except OSError:
            raise WireloadError(f"{deck} was not written") from None
        if deck == header and not values:
            raise WireloadError(f"{header} sets no cwire")
        for value in values:
            if not math.isclose(float(value), cwire, rel_tol=1e-9):
                raise WireloadError(f"{deck.name} sets cwire={value}, not {cwire:g}")
        seen += deck != header and bool(values)
    if seen == 0:
        raise WireloadError(f"no deck in {run_folder} sets cwire")


# RUNS

def signoff_command(config, bench, corner, folder, cwire=None):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    if cwire is not None:
        command += ["--at", f"cwire={cwire!r}"]
    return command


def where_of(corner, cwire=None):
    return corner if cwire is None else f"{corner} cwire={cwire!r}"


def run_bench(run, config, cwire, nominal, expected, rows=(), may_lack=(), execute=subprocess.run, root=ROOT,
              reuse=False):
    """One signoff sim of one bench at one corner; fills run.values, run.cpu_s or run.error."""
    doubled = run.load == "after"
    where = where_of(run.corner, cwire if doubled else None)
    try:
        run.folder.parent.mkdir(parents=True, exist_ok=True)
        saved = run.folder.parent / f"{run.folder.name}.stdout"
        status = run.folder.parent / f"{run.folder.name}.returncode"
        if reuse and saved.exists() and run.folder.exists():
            # an exit status that an earlier version did not record is taken as 0; the rows are
            # still judged from what signoff printed
            code = int(status.read_text()) if status.exists() else 0
            done = subprocess.CompletedProcess([], code, saved.read_text())
        else:
            done = execute(signoff_command(config, run.bench, run.corner, run.folder, cwire if doubled else None),
                           cwd=root, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
            saved.write_text(done.stdout)
            status.write_text(f"{done.returncode}\n")
        check_output(done.stdout, run.bench, where, done.returncode, rows, may_lack)

        logs = sorted((run.folder / "spec" / run.bench).glob("*/command.log"))
        if len(logs) != 1:
            raise WireloadError(f"{len(logs)} run folders of {run.bench} under {run.folder / 'spec'}, not one")
        run.cpu_s = bench_cpu(logs[0])
        check_wire_load(logs[0].parent, cwire if doubled else nominal)

        settings = (("cwire", cwire),) if doubled else ()
        found = read_values(run.folder / "spec" / "values.csv")
        for (row, corner, at), values in found.items():
            if corner != run.corner or at != settings:
                raise WireloadError(f"values.csv holds {row} at {corner} {dict(at)}, not at {where}")
            run.values[row] = values
        missing = [row for row in expected if row not in run.values]
        if missing:
            raise WireloadError(f"no figure for {', '.join(missing)} at {where}")
    except (WireloadError, OSError) as failure:
        run.error = f"{run.bench} {where}: {failure}"
    return run


# MARGINS

def margin(row, value):
    """Distance to the nearer limit in the row's unit, positive when met."""
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    return min(distances)


def share(row, value):
    """Margin in % of the limit that binds, or None where a share means nothing."""
    if row.unit in NO_SHARE:
        return None
    limits = [limit for limit in (row.minimum, row.maximum) if limit is not None]
    binding = min(limits, key=lambda limit: abs(value - limit))
    if binding == 0:
        return None
    return 100.0 * margin(row, value) / abs(binding)


def worst(row, values):
    if not values:
        raise WireloadError(f"row {row.name}: no figure to judge")
    return min(values, key=lambda value: margin(row, value))


# TABLE

@dataclass
class Line:
    row: Row
    corner: str
    before: float | None
    after: float | None
    note: str = ""
    absent: str = "not run"  # in place of a figure that is missing

    @property
    def verdict(self):
        if self.after is None:
            return self.note
        met = margin(self.row, self.after) >= 0
        word = "met" if met else "missed"
        return f"{word} (stretch)" if self.row.stretch else word


def table_lines(rows, benches, shown, before, after, pending):
    """A line for every row and corner of the shown benches; missing figures come back as failures."""
    lines, failures = [], []
    for row in rows:
        if row.bench not in shown:
            continue
        bench = benches.get(row.bench)
        for corner in row.corners:
            figures_before = before.get((row.name, corner))
            figures_after = after.get((row.name, corner))
            line = Line(row, corner, worst(row, figures_before) if figures_before else None,
                        worst(row, figures_after) if figures_after else None)
            reason = is_pending(row.name, pending)
            if bench is None:
                if reason is None:
                    failures.append(f"row {row.name}: no bench {row.bench} in the configuration, and not pending")
                line.note = f"not rerun: no bench {row.bench} yet" + (", pending" if reason else "")
            elif bench.get("no_corners"):
                line.after = None
                line.note = "not rerun: no corner bears on the bench, so it carries no wires"
            elif line.before is None and line.after is None:
                if reason is None and not row.stretch:
                    failures.append(f"row {row.name} at {corner}: no figure before or after")
                line.note = "not measured: " + ("pending" if reason else "stretch row")
                line.absent = "not printed"
            elif line.after is None:
                failures.append(f"row {row.name} at {corner}: no figure after doubling cwire")
                line.note = "figure missing after"
                line.absent = "not printed"
            elif line.before is None:
                failures.append(f"row {row.name} at {corner}: no figure at nominal load")
            lines.append(line)
    return lines, failures


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def figure_text(value, absent="not run"):
    return absent if value is None else f"{value:.5g}"


def margin_text(row, value):
    if value is None:
        return ""
    text = f"{margin(row, value):+.4g}" + (f" {row.unit}" if row.unit else "")
    percent = share(row, value)
    return text if percent is None else f"{text} ({percent:+.1f}%)"


def markdown(lines):
    out = ["| Row | Corner | Limit | Before | Margin before | After | Margin after | After doubling |",
           "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        row = line.row
        out.append(f"| {row.name} | {line.corner} | {limit_text(row)} | {figure_text(line.before, line.absent)} | "
                   f"{margin_text(row, line.before)} | {figure_text(line.after, line.absent)} | "
                   f"{margin_text(row, line.after)} | {line.verdict} |")
    return "\n".join(out) + "\n"


def missed_rows(lines):
    return [line for line in lines if line.after is not None and not line.row.stretch
            and margin(line.row, line.after) < 0]


def commit_text(root=ROOT):
    def git(*arguments):
        # no optional locks, so that status leaves the index alone
        done = subprocess.run(["git", "--no-optional-locks", *arguments], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise WireloadError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" with uncommitted changes" if git("status", "--porcelain") else "")


def document(lines, commit, cpu_s, runs, before_source, nominal, cwire, selected, skipped):
    if len(set(cwire.values())) == 1 and len(set(nominal.values())) == 1:
        loads = f"{next(iter(cwire.values())) * 1e15:g} fF in place of {next(iter(nominal.values())) * 1e15:g} fF"
    else:
        loads = ", ".join(f"{value * 1e15:g} fF at {corner}" for corner, value in cwire.items())
    text = [f"Generated by tools/wireload2x.py at commit {commit}, {runs} signoff runs, "
            f"{cpu_s:.0f} CPU seconds in all.", "",
            "# Wire loads doubled", "",
            "No analog block is drawn on ASAP7, so we stand in for layout by doubling the wire load "
            f"that every local net carries (cwire, {loads}). Every bench that simulates a corner is rerun "
            "with `signoff sim ... --at cwire=...`, and its figures are set against those at nominal load "
            f"({before_source}). The header of every run, and every deck in its folder that sets cwire, "
            "was checked for the load that the run was meant to have.", "",
            "Margins are the distance to the limit in the row's unit, positive when the limit is met, "
            "and in % of the limit where the unit allows it. The last column judges the figure after doubling.",
            "", f"Benches rerun: {', '.join(selected)}.", ""]
    if skipped:
        text += [f"Benches left out of this table: {', '.join(skipped)}.", ""]
    text += [markdown(lines).rstrip(), ""]
    missed = missed_rows(lines)
    text += ["## Rows missed at doubled load", ""]
    text += [f"- {line.row.name} at {line.corner}: {figure_text(line.after)} {line.row.unit} against "
             f"{limit_text(line.row)}".rstrip() for line in missed] or ["None."]
    return "\n".join(text) + "\n"


# MAIN

def plan(benches, rows, selected, corners, pending):
    """{(bench, corner): rows that its run must print}, longest benches first.

    Pending and stretch rows may lack a figure, so the table judges them in place of the run.
    """
    pairs = {}
    for name in sorted(selected, key=lambda name: -benches[name].get("minutes", 0)):
        for corner in corners:
            covered = [row for row in rows if row.bench == name and corner in row.corners]
            if covered:
                pairs[(name, corner)] = [row.name for row in covered
                                         if not row.stretch and is_pending(row.name, pending) is None]
    return pairs


def nominal_values(path):
    found = {}
    for (row, corner, settings), values in read_values(path).items():
        if settings:
            raise WireloadError(f"{path} holds {row} at {corner} {dict(settings)}, not at nominal load")
        found[(row, corner)] = values
    return found


def main(arguments=None, execute=subprocess.run):
    parser = argparse.ArgumentParser(description="every corner bench with its wire loads doubled")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--before", default="run",
                        help="values.csv of a signoff run at nominal load, or 'run' to simulate it here")
    parser.add_argument("--bench", action="append", help="only this bench (repeat for more)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already under --work instead of simulating them again")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # ROWS AND BENCHES
    corners, benches, rows = load_config(options.config)
    try:
        pending = pending_rows((ROOT / options.pending).read_text(), Path(options.config).stem)
    except OSError as failure:
        raise WireloadError(f"{options.pending}: {failure.strerror or failure}") from None
    unknown = sorted(set(options.bench or []) - set(benches))
    if unknown:
        raise WireloadError(f"no bench named {', '.join(unknown)} in {options.config}")
    simulated = [name for name, bench in benches.items() if not bench.get("no_corners")]
    selected = [name for name in simulated if not options.bench or name in options.bench]
    if options.bench:
        shown = list(selected)
    else:
        shown = list(benches) + sorted({row.bench for row in rows} - set(benches))
    skipped = [name for name in benches if name not in shown]
    if options.before == "run":
        before, source = {}, "signoff sim at nominal load on the same tree"
    else:
        before, source = nominal_values(ROOT / options.before), f"`{options.before}`"

    # RUNS
    nominal = {name: float(corner["params"]["cwire"]) for name, corner in corners.items()}
    cwire = {name: 2 * value for name, value in nominal.items()}
    expected = plan(benches, rows, selected, corners, pending)
    work = (ROOT / options.work).resolve()
    loads = ["after"] + (["before"] if options.before == "run" else [])
    runs = [Run(bench, corner, load, work / load / f"{bench}_{corner}")
            for bench, corner in expected for load in loads]

    names = [row.name for row in rows]
    may_lack = [row.name for row in rows if row.stretch or is_pending(row.name, pending) is not None]

    def one(run):
        return run_bench(run, options.config, cwire[run.corner], nominal[run.corner],
                         expected[(run.bench, run.corner)], names, may_lack, execute, reuse=options.reuse)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        finished = list(pool.map(one, runs))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    # reused runs cost nothing here, so their benches' own CPU stands in
    cpu_s = max(usage.ru_utime + usage.ru_stime, sum(run.cpu_s for run in finished))

    # TABLE
    failures = [run.error for run in finished if run.error]
    after = {}
    for run in finished:
        target = after if run.load == "after" else before
        for row, values in run.values.items():
            target[(row, run.corner)] = values
    lines, missing = table_lines(rows, benches, shown, before, after, pending)
    failures += missing
    print(markdown(lines), end="")
    for run in finished:
        print(f"{run.load} {run.bench} {run.corner}: bench cpu_s = {run.cpu_s:.1f}")
    print(f"cpu_s = {cpu_s:.1f}")
    if failures:
        for failure in failures:
            print(f"wireload2x: {failure}", file=sys.stderr)
        print(f"wireload2x: {len(failures)} failures, so {options.output} was not written", file=sys.stderr)
        return 2

    document_text = document(lines, commit_text(), cpu_s, len(finished), source, nominal, cwire,
                             selected, skipped)
    (ROOT / options.output).write_text(document_text)
    missed = missed_rows(lines)
    for line in missed:
        print(f"wireload2x: {line.row.name} at {line.corner} misses its limit with cwire doubled", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WireloadError as failure:
        sys.exit(f"wireload2x: {failure}")
