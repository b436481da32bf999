#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]
import blocks  # noqa: E402
import pumpdeck  # noqa: E402
from trimsearch import TrimPinned, search  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="DN trim search on transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vctrl", type=float, help="VCTRL held, by default the corner's vmid tap")
    parser.add_argument("--dir", default=None)
    options = parser.parse_args()
    folder = Path(options.dir or ROOT / "build" / "cp" / f"trim_{options.corner}")
    if options.vctrl is None:
        options.vctrl = blocks.vmid_tap(options.corner, folder / "bias")
        print(f"vmid_v = {options.vctrl:.4f}")
    try:
        code = search(options.corner, options.vctrl, folder)
        pinned = 0
    except TrimPinned as error:
        code, pinned = error.code, 1
    print(f"trim_code = {code}")
    print(f"trim_pinned = {pinned}")
    up, down = pumpdeck.pump_currents(options.corner, options.vctrl, code, folder)
    print(f"residual_pct = {(up - down) / pumpdeck.ICP * 100:.2f}")
    return 1 if pinned else 0


if __name__ == "__main__":
    sys.exit(main())
