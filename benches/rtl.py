"""Logic bench: model checks, the closed-loop controller bench, the reset test and bring-up in Icarus and Verilator."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the package comes first, Icarus reads files in order
MODELS = [
    "model/julep_params.sv",
    "model/julep_pfd.sv",
    "model/julep_pump.sv",
    "model/julep_filter.sv",
    "model/julep_reg.sv",
    "model/julep_ring.sv",
    "model/julep_div.sv",
    "model/julep_analog.sv",
]
N_ALL = (10, 12, 14, 16)
BRINGUP_SOURCE = ROOT / "sw" / "bringup.c"

# wall-clock bounds, far above what each step takes
BUILD_TIMEOUT_S = 120
BENCH_TIMEOUT_S = 600
BRINGUP_TIMEOUT_S = 600

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
CASE = re.compile(r"^(PASS|FAIL) \S+")
COLD_START = re.compile(r"^PASS cold_start_n(\d+): lock \S+ us, band (\S+),")
BRINGUP_LINE = re.compile(r"^bringup N=(\d+): (.+)$")
BRINGUP_LOCKED = re.compile(r"^locked after ([0-9.]+) us$")


class BenchError(Exception):
    """A step that could not run or whose output cannot be read."""


# PARSING

def figures(text, names):
    """{name: int} for each name printed exactly once as 'name = N' with N a whole number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line")
    return found


def case_summary(text):
    """failures and cases of a self-checking run, checked against its PASS and FAIL lines."""
    counts = figures(text, ("failures", "cases"))
    results = [CASE.match(line).group(1) for line in text.splitlines() if CASE.match(line)]
    failed = results.count("FAIL")
    if counts["cases"] != len(results) or counts["failures"] != failed:
        raise BenchError(f"summary says {counts['failures']} of {counts['cases']} failed, "
                         f"the case lines say {failed} of {len(results)}")
    if counts["cases"] == 0:
        raise BenchError("no case ran")
    return counts


def bringup_result(text, n):
    """(locked, summary) from the last 'bringup N=' line, which the firmware prints once at its end."""
    summaries = [line.strip() for line in text.splitlines() if line.startswith("bringup N=")]
    if not summaries:
        raise BenchError(f"bring-up N={n} printed no summary line")
    match = BRINGUP_LINE.match(summaries[-1])
    if not match:
        raise BenchError(f"bring-up N={n} printed a garbled summary: {summaries[-1]!r}")
    if int(match.group(1)) != n:
        raise BenchError(f"bring-up for N={n} reported N={match.group(1)}")
    return bool(BRINGUP_LOCKED.match(match.group(2))), summaries[-1]


def lock_time(text):
    """The single lock_time_us figure of a cold start, in us."""
    values = [FIGURE.match(line.strip()) for line in text.splitlines()]
    values = [match.group(2) for match in values if match and match.group(1) == "lock_time_us"]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lock_time_us lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"lock_time_us = {values[0]} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"lock_time_us = {values[0]} is not a positive time")
    return value


def cold_start_band(text, n):
    """The band of the single passing cold start at N."""
    found = [COLD_START.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} passing cold start lines, expected one")
    ratio, band = found[0].groups()
    if int(ratio) != n:
        raise BenchError(f"the cold start ran at N = {ratio}, not {n}")
    if not re.fullmatch(r"\d+", band) or not 0 <= int(band) < 16:
        raise BenchError(f"band {band} is not a band code")
    return int(band)


# RUNNING

def run(command, folder, timeout, log_name):
    """Output of a command run from the project root; a time-out or a missing tool raises."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from None
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    output = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(output)
    return done.returncode, output


def need_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")


def rtl_sources():
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    return sources


def icarus(name, sources, folder):
    """Compiled vvp image of the sources, or BenchError with the compiler's words."""
    image = Path(folder) / name
    image.unlink(missing_ok=True)
    code, output = run(["iverilog", "-g2012", "-o", str(image), *sources], folder, BUILD_TIMEOUT_S, f"{name}.build.log")
    if code != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {name}: {output.strip()[-400:]}")
    return image


def simulate(image, folder, arguments=()):
    code, output = run(["vvp", "-n", str(image), *arguments], folder, BENCH_TIMEOUT_S, f"{Path(image).name}.log")
    return code, output


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# STEPS

def model_checks(folder):
    image = icarus("model_tb", [*MODELS, "tb/model_tb.sv"], folder)
    code, output = simulate(image, folder, ["+cases=tests/cases"])
    if code != 0:
        raise BenchError(f"model_tb exited with {code}")
    return case_summary(output)


def logic_bench(folder):
    image = icarus("julep_tb", [*MODELS, *rtl_sources(), "tb/julep_tb.sv"], folder)
    code, output = simulate(image, folder, ["+params_dir=tb/params"])
    if code != 0:
        raise BenchError(f"julep_tb exited with {code}")
    for line in output.splitlines():
        if CASE.match(line):
            print(line)
    return case_summary(output)


def reset_test(folder):
    """unknown_outputs of the reset test; it exits non-zero when the count is not zero."""
    image = icarus("reset_tb", [*rtl_sources(), "tb/reset_tb.sv"], folder)
    code, output = simulate(image, folder)
    count = figures(output, ("unknown_outputs",))["unknown_outputs"]
    if code != 0 and count == 0:
        raise BenchError(f"reset_tb exited with {code} and no unknown output")
    return count


def bringup(folder):
    """Bring-up runs that did not lock, of len(N_ALL); a run without its summary line raises."""
    failed = 0
    for n in N_ALL:
        code, output = run(["make", "--no-print-directory", "bringup", f"N={n}", "CORNER=tt"],
                           folder, BRINGUP_TIMEOUT_S, f"bringup_n{n}.log")
        locked, line = bringup_result(output, n)
        if locked and code != 0:
            locked, line = False, f"{line} (make exited with {code})"
        print(f"{'PASS' if locked else 'FAIL'} bringup_n{n}: {line}")
        failed += not locked
    return failed


def bench(folder):
    need_tools("iverilog", "vvp")
    models = model_checks(folder)
    print(f"model checks: {models['failures']} of {models['cases']} failed")
    logic = logic_bench(folder)
    unknown = reset_test(folder)
    failures = models["failures"] + logic["failures"]
    cases = models["cases"] + logic["cases"]
    if not BRINGUP_SOURCE.exists():
        raise BenchError("sw/bringup.c is not there, so bring-up cannot run")
    need_tools("make", "verilator", "gcc")
    failures += bringup(folder)
    cases += len(N_ALL)
    return failures, cases, unknown


def cold_start(folder, params, n):
    return cold_start_result(folder, params, n)["lock_us"]


def cold_start_result(folder, params, n):
    """Lock time in us and the band of one real-number cold start at N."""
    need_tools("iverilog", "vvp")
    params = Path(params).resolve()
    if not params.is_file():
        raise BenchError(f"no parameter file {params}")
    image = icarus("julep_tb", [*MODELS, *rtl_sources(), "tb/julep_tb.sv"], folder)
    code, output = simulate(image, folder, ["+coldstart", f"+params={params}", f"+n={n}"])
    for line in output.splitlines():
        if CASE.match(line) or line.startswith("params:"):
            print(line, file=sys.stderr)
    if code != 0:
        raise BenchError(f"the cold start at N = {n} failed (exit {code})")
    return {"lock_us": lock_time(output), "band": cold_start_band(output, n)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", choices=("bench", "coldstart"), default="bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="parameter file for coldstart")
    parser.add_argument("--n", type=int, choices=N_ALL, default=16)
    options = parser.parse_args(arguments)
    folder = Path(options.dir or ROOT / "build" / "rtl").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    try:
        if options.action == "coldstart":
            if not options.params:
                raise BenchError("coldstart needs --params FILE")
            print(f"lock_time_us = {cold_start(folder, options.params, options.n):.4f}")
            return 0
        failures, cases, unknown = bench(folder)
    except BenchError as problem:
        print(f"rtl bench: {problem}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
