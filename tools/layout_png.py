"""Render a GDS to a PNG with the kit's layer colours (python tools/layout_png.py GDS PNG)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layers worth seeing: wells, diffusion, poly, resistor marker, metals, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}


def render(gds: Path, png: Path, width: int) -> None:
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = view.cellview(0).cell.dbbox()
    if box.empty():
        raise SystemExit(f"{gds} has nothing drawn")
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv: list[str]) -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args(argv)
    render(arguments.gds, arguments.png, arguments.width)


if __name__ == "__main__":
    main(sys.argv[1:])
