"""Picture of the drawn core"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LEAVES = ["trng_pump", "trng_thresh", "trng_comp"]
GAP = 5.0


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    output = sys.argv[2] if len(sys.argv) > 2 else "doc/trng_josc_layout.png"
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # place the three leaves side by side in one picture
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("picture")
    x = 0.0
    for name in LEAVES:
        source = db.Layout()
        source.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
        print(f"plot_layout: {name} {box.width():.1f} x {box.height():.1f} um")

    # draw it with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(write_temporary(layout)), True)
    view.load_layer_props(str(layers))
    view.active_cellview().cell_name = "picture"
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 1600, 520)
    print(f"plot_layout: wrote {output}")
    return index


def write_temporary(layout):
    path = Path("build/picture.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    main()
