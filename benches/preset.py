#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

# The step the sink must make: the top of the window down to the bottom tap.
START = 0.55
TAP = 0.35

# Each corner also runs where its preset sink is slowest: ss cold, and ff with the passives at the
# slow end of their spread (the crossings of doc/crossings.md).
CROSSING = {
    "tt": {},
    "ss": {"temp": 0},
    "ff": {"rscale": 1.2, "cscale": 1.2},
}


def override_lines(moved):
    """.temp and .param lines that a deck reads after the corner's header."""
    lines = []
    for key, value in moved.items():
        lines.append(f".temp {value:g}\n" if key == "temp" else f".param {key}={value:g}\n")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description="preset step down to vlow at the corner and its slow crossing")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    folder = Path(options.dir or ROOT / "build" / "preset" / options.corner).resolve()
    if options.corner not in CROSSING:
        raise spicerun.SimulationError(f"no crossing for corner {options.corner!r}")

    worst = 0.0
    for name, moved in (("corner", {}), ("crossing", CROSSING[options.corner])):
        if name == "crossing" and not moved:
            continue
        settled, _, error = pumpdeck.preset_run(options.corner, TAP, folder / name, start=START,
                                                moved=override_lines(moved))
        if settled is None:
            raise spicerun.SimulationError(f"VCTRL never settles within 5 mV of {TAP} V ({name})")
        print(f"down_{name}_ns = {settled * 1e9:.1f}")
        print(f"down_{name}_error_mv = {error * 1e3:.2f}")
        worst = max(worst, settled)
    print(f"down_ns = {worst * 1e9:.1f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, OSError) as failure:
        sys.exit(f"preset: {failure}")
