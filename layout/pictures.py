# Layout pictures
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        sys.exit(f"pictures: no layer properties at {path}")
    return path


def draw(gds, png, width, properties):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        sys.exit(f"pictures: {gds} holds no cell")

    # show every level of the hierarchy on a white page
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # keep the page's proportions and leave a small border
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), width, height)
    view.erase_cellview(index)
    return box, height


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of each cell's layout.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/extracted", help="folder of CELL.gds")
    parser.add_argument("--out", default="doc/pictures", help="folder for CELL.png")
    parser.add_argument("--width", type=int, default=640, help="picture width in pixels")
    args = parser.parse_args()

    properties = layer_properties()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # check every input first, so nothing is half written
    sources = [(cell, ROOT / args.gds / f"{cell}.gds") for cell in args.cells]
    missing = [str(path) for _, path in sources if not path.is_file()]
    if missing:
        sys.exit("pictures: no GDS at " + ", ".join(missing))

    for cell, gds in sources:
        png = out / f"{cell}.png"
        box, height = draw(gds, png, args.width, properties)
        print(f"{cell}: {box.width():.2f} x {box.height():.2f} um -> {png.relative_to(ROOT)} "
              f"({args.width} x {height} px, {png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
