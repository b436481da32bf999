import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "julep_ctrl"
NUM_CORES = 1
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}

# The stock flow is run up to the final report and GDS. Its 'make lvs' fails as
# installed on this machine, so it is left out and no LVS figure is printed.
TARGET = "finish"

SECTION = re.compile(r"^corner (\S+) (setup|hold)$")
SLACK_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class FlowError(Exception):
    pass


# REPORT PARSING
def parse_corner_slacks(text):
    """Read 6_corners.rpt into {(corner, check): {path group: slack in ps}}."""
    table = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or set(line) == {"-"} or line.split() == ["Group", "Slack"]:
            continue
        section = SECTION.match(line)
        if section:
            current = (section.group(1), section.group(2))
            if current in table:
                raise FlowError(f"corner report line {number}: {line!r} repeated")
            table[current] = {}
            continue
        row = SLACK_ROW.match(line)
        if row is None or current is None:
            raise FlowError(f"corner report line {number}: cannot parse {line!r}")
        table[current][row.group(1)] = float(row.group(2))

    for corner in CORNERS:
        for check in CHECKS:
            if not table.get((corner, check)):
                raise FlowError(f"corner report has no {check} slack at {corner}")
    return table


def worst_slacks(table):
    worst = {}
    for check in CHECKS:
        worst[check] = min(
            slack
            for corner in CORNERS
            for slack in table[(corner, check)].values()
        )
    return worst


def count_route_violations(report_text, log_text):
    """Count the detailed router's DRC report and check it against its log."""
    violations = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        line = line.strip()
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith(("srcs:", "bbox =")) and violations:
            continue
        elif line:
            raise FlowError(f"route DRC report line {number}: cannot parse {line!r}")

    counts = re.findall(r"Number of violations = (\S+?)\.?$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("route log has no violation count")
    if not NUMBER.match(counts[-1]):
        raise FlowError(f"route log violation count {counts[-1]!r} is not a number")
    if int(counts[-1]) != violations:
        raise FlowError(f"route log ends with {counts[-1]} violations, its report lists {violations}")
    return violations


def read_derates(sdc_text):
    derates = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise FlowError(f"final SDC: cannot parse {line.strip()!r}")
        if not NUMBER.match(words[2]):
            raise FlowError(f"final SDC: derate {words[2]!r} is not a number")
        derates[words[1][1:]] = float(words[2])
    if derates != DERATES:
        raise FlowError(f"final SDC carries derates {derates}, not {DERATES}")
    return derates


# FLOW
def run_flow(work):
    # Start from an empty work folder, so that make never reuses an old step.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={NUM_CORES}",
        TARGET,
    ]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with code {result.returncode}, see {work / 'make.log'}")


def read_text(path):
    try:
        return path.read_text()
    except OSError as failure:
        raise FlowError(f"missing report: {failure}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--no-run", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    started = time.process_time()
    work = args.dir.resolve() / "orfs"
    if not args.no_run:
        run_flow(work)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    read_derates(read_text(results / "6_1_fill.sdc"))
    worst = worst_slacks(parse_corner_slacks(read_text(reports / "6_corners.rpt")))
    violations = count_route_violations(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))
    if not (results / "6_final.gds").is_file():
        raise FlowError("flow wrote no 6_final.gds")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"setup_slack_ps = {worst['setup']:.2f}")
    print(f"hold_slack_ps = {worst['hold']:.2f}")
    print(f"violations = {violations}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as failure:
        sys.exit(f"flow: {failure}")
