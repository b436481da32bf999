#!/usr/bin/env python3
import argparse
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from pumpdeck import ICP, leakage, preset_run, pump_currents  # noqa: E402

VCTRL_POINTS = (0.35, 0.45, 0.55)
CODES = (0, 16, 31)
PRESET_WINDOW = 256 * 4e-9  # the controller's 256 reference cycles before the first count
LEAK_LIMIT = 15e-9

# Iup must sit inside the trim span at every VCTRL, with this share of Icp to spare
SPAN_MARGIN = 0.02


def main():
    parser = argparse.ArgumentParser(description="charge pump currents, trim span, preset and leakage")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    options = parser.parse_args()
    folder = Path(options.dir or ROOT / "build" / "cp" / options.corner)
    started = time.process_time()
    failures = []

    # PUMP CURRENTS
    for vctrl in VCTRL_POINTS:
        currents = {code: pump_currents(options.corner, vctrl, code, folder) for code in CODES}
        up = currents[16][0]
        tag = f"{round(vctrl * 100):d}"
        print(f"iup_ua_{tag} = {up * 1e6:.3f}")
        for code in CODES:
            down = currents[code][1]
            print(f"idn_ua_{tag}_code{code} = {down * 1e6:.3f}")
            print(f"mismatch_pct_{tag}_code{code} = {(up - down) / ICP * 100:.2f}")
        low, high = currents[0][1], currents[31][1]
        if not low + SPAN_MARGIN * ICP < up < high - SPAN_MARGIN * ICP:
            failures.append(f"Iup at {vctrl} V is outside the trim span")
        if abs(up - ICP) > 0.1 * ICP:
            failures.append(f"Iup at {vctrl} V is more than 10% from 25 uA")

    # LEAKAGE
    worst = max((leakage(options.corner, vctrl, folder) for vctrl in VCTRL_POINTS), key=abs)
    print(f"leak_na = {worst * 1e9:.3f}")
    if abs(worst) > LEAK_LIMIT:
        failures.append("VCTRL leakage above 15 nA")

    # PRESET
    # Up: the whole charge from 0 V to the top tap. Down: the largest step the
    # sink must make, the top of the window to the bottom tap.
    for name, start, vtap in (("up", 0.0, max(VCTRL_POINTS)), ("down", max(VCTRL_POINTS), min(VCTRL_POINTS))):
        vctrl_time, stored_time, error = preset_run(options.corner, vtap, folder, start=start)
        print(f"preset_{name}_vctrl_ns = {vctrl_time * 1e9:.1f}" if vctrl_time is not None
              else f"preset_{name}_vctrl_ns = -1")
        print(f"preset_{name}_c1_ns = {stored_time * 1e9:.1f}" if stored_time is not None
              else f"preset_{name}_c1_ns = -1")
        print(f"preset_{name}_error_mv = {error * 1e3:.2f}")
        if vctrl_time is None or vctrl_time > PRESET_WINDOW:
            failures.append(f"VCTRL does not settle within 5 mV of {vtap} V from {start} V in 256 cycles")

    print(f"cpu_s = {time.process_time() - started + child_seconds():.1f}")
    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
