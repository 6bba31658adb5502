# Render the drawn layouts

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["saimp_driver", "saimp_bias"]
WIDTH = 640

# drawn layers shown, bottom to top; the rest stay hidden
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]


def properties():
    """Find the kit's layer colours, or None for KLayout's defaults."""
    pdk = os.environ.get("PDK_ROOT", "")
    path = pathlib.Path(pdk) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    return path if pdk and path.exists() else None


def render(cell, gds, png, colours):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    if colours:
        view.load_layer_props(str(colours))
    else:
        view.add_missing_layers()
    view.max_hier()

    # hide all but the main layers
    layout = view.cellview(index).layout()
    shown = {layout.find_layer(*pair) for pair in SHOWN}
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        node.visible = node.layer_index() in shown
        view.set_layer_properties(item, node)
        item.next()

    # size the picture to the cell's aspect
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(str(png), WIDTH, height, 1, 2, 0, db.DBox(), False)
    print(f"plot_layout: {cell} ({box.width():.1f} x {box.height():.1f} um) to "
          f"{png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")


def main():
    parser = argparse.ArgumentParser(description="Render drawn layouts to PNG")
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to render (default: all drawn blocks)")
    args = parser.parse_args()
    colours = properties()
    missing = []
    for cell in args.cells:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.exists():
            print(f"plot_layout: {gds.relative_to(ROOT)} is missing; run $PYTHON_EXE layout/{cell}.py first",
                  file=sys.stderr)
            missing.append(cell)
            continue
        render(cell, gds, ROOT / "doc" / f"{cell}_layout.png", colours)
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
