"""Writes doc/ota1_layout.png and doc/integrator1_layout.png from the GDS in build/layout."""
import os
import sys
from pathlib import Path

import klayout.db
import klayout.lay

ROOT = Path(__file__).resolve().parent.parent
WIDTHS = {"ota1": 1000, "integrator1": 1600}


def layer_properties():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}")
    return str(path)


def draw(gds, png, width, properties):
    layout = klayout.db.Layout()
    layout.read(str(gds))
    outline = layout.top_cell().dbbox()
    height = round(width * outline.height() / outline.width() * 1.08) + 20

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    layout_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout"
    doc_dir = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    properties = layer_properties()
    for cell, width in WIDTHS.items():
        gds = layout_dir / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds} is missing, run make layout first")
        png = doc_dir / f"{cell}_layout.png"
        draw(gds, png, width, properties)
        print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
