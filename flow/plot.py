import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 640
METALS = {   # name: (GDS layer, colour)
    "M2": (20, 0xFF4040),
    "M3": (30, 0x40D040),
    "M4": (40, 0xE0C020),
    "M5": (50, 0xD040D0),
    "M6": (60, 0x40D0D0),
    "M7": (70, 0xFFFFFF),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "julep_ctrl_routed.png")
    args = parser.parse_args()

    gds = args.dir / "orfs" / "results" / "asap7" / "julep_ctrl" / "base" / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"plot: no {gds}, run flow/flow.py first")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()

    # Only the routing metals and the cell boundaries are drawn, because wells,
    # fins and the cells' own M1 hide the wires at this size.
    for name, (layer, colour) in METALS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/0@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    outline = lay.LayerPropertiesNode()
    outline.source = "100/0@1"
    outline.frame_color = 0x505050
    outline.dither_pattern = 1   # hollow
    view.insert_layer(view.end_layers(), outline)
    view.zoom_fit()

    bounds = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(WIDTH * bounds.height() / bounds.width()))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), WIDTH, height)
    print(f"plot: wrote {args.out} from {gds}")


if __name__ == "__main__":
    main()
