"""Model bench: block measurements at the corner, and the fitted loop over N."""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import kitcell  # noqa: E402
from blocks import N_ALL, N_LOOP, cpu_seconds, lock_point, measure_blocks, model_figures  # noqa: E402

INVERTER = "INVx1_ASAP7_75t_L"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    folder = Path(options.dir or f"build/model/{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
    (folder / "trim").mkdir(exist_ok=True)
    (folder / "trim" / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    began = time.time()

    blocks = measure_blocks(options.corner, folder)
    print(f"trim_code = {blocks['code']}")
    print(f"icp_ua = {blocks['icp'] * 1e6:.3f}")

    # the other N need their lock points only to 0.5%, which moves Kvco by far less
    points = {n: lock_point(options.corner, n, folder, 5e-3) for n in N_ALL if n != N_LOOP}
    points[N_LOOP] = blocks
    for name, value in model_figures(options.corner, blocks, points).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
