#!/usr/bin/env python3
import argparse
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]
import blocks  # noqa: E402
import spicerun  # noqa: E402
from pumpdeck import ICP, fixture, held, leakage, preset_run, pump_currents  # noqa: E402

VLOW, VHIGH = 0.35, 0.55
CODES = (0, 16, 31)
PRESET_WINDOW = 256 * 4e-9  # the controller's 256 reference cycles before the first count
LEAK_LIMIT = 15e-9

# Iup must sit inside the trim span at every VCTRL, with this share of Icp to spare
SPAN_MARGIN = 0.02


def headroom(corner, vctrl, folder):
    """Voltage across the UP source and the DN sink, each steered into VCTRL held at vctrl, and the
    dump node's offset from VCTRL with both currents dumped, from operating points."""
    vdd = spicerun.corner_value(corner, "vdd")
    tag = f"{round(vctrl * 1000):d}"
    up = blocks._operating_point(corner, fixture(corner, 16, up=(1, [])) + held(vctrl), folder,
                                 f"up_on_{tag}", {"nup": "v(xcp.nup)"})["nup"]
    down = blocks._operating_point(corner, fixture(corner, 16, dn=(1, [])) + held(vctrl), folder,
                                   f"dn_on_{tag}", {"ndn": "v(xcp.ndn)"})["ndn"]
    dump = blocks._operating_point(corner, fixture(corner, 16) + held(vctrl), folder, f"dumped_{tag}",
                                   {"offset": "v(xcp.dump)-v(vctrl)"})["offset"]
    return {"up_v": vdd - up, "down_v": down, "dump_offset_v": dump}


def main():
    parser = argparse.ArgumentParser(description="charge pump currents, trim span, headroom, preset and leakage")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--vctrl", type=float, nargs="+",
                        help="VCTRL points, by default the window edges and the corner's vmid tap")
    options = parser.parse_args()
    folder = Path(options.dir or ROOT / "build" / "cp" / options.corner)
    started = time.process_time()
    failures = []
    points = options.vctrl or (VLOW, blocks.vmid_tap(options.corner, folder / "bias"), VHIGH)

    # PUMP CURRENTS
    for vctrl in points:
        currents = {code: pump_currents(options.corner, vctrl, code, folder) for code in CODES}
        up = currents[16][0]
        tag = f"{round(vctrl * 1000):d}"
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

        # HEADROOM AND DUMP NODE
        room = headroom(options.corner, vctrl, folder)
        print(f"vsd_up_mv_{tag} = {room['up_v'] * 1e3:.1f}")
        print(f"vds_dn_mv_{tag} = {room['down_v'] * 1e3:.1f}")
        print(f"dump_offset_mv_{tag} = {room['dump_offset_v'] * 1e3:.2f}")

    # LEAKAGE
    worst = max((leakage(options.corner, vctrl, folder) for vctrl in points), key=abs)
    print(f"leak_na = {worst * 1e9:.3f}")
    if abs(worst) > LEAK_LIMIT:
        failures.append("VCTRL leakage above 15 nA")

    # PRESET
    # Up: the whole charge from 0 V to the top tap. Down: the largest step the
    # sink must make, the top of the window to the bottom tap.
    for name, start, vtap in (("up", 0.0, VHIGH), ("down", VHIGH, VLOW)):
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
