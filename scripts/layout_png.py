#!/usr/bin/env python3
"""Picture of a GDS cell for the documents, in KLayout (run it with $PYTHON_EXE)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE_LIMIT = 150_000

# sky130 layer, datatype, colour and KLayout stipple, bottom first
LAYERS = [
    ("nwell", 64, 20, 0xe6dcc0, 0),
    ("diff", 65, 20, 0x2e9e3e, 0),
    ("tap", 65, 44, 0x8fd67e, 0),
    ("poly", 66, 20, 0xd23a2a, 0),
    ("li1", 67, 20, 0x9b4fd0, 5),
    ("met1", 68, 20, 0x2f6fe0, 9),
    ("met2", 69, 20, 0xe08a1f, 5),
    ("met3", 70, 20, 0x139aa8, 9),
    ("capm", 89, 44, 0xb8a000, 12),
    ("met4", 71, 20, 0x6b3d1f, 1),
    ("met5", 72, 20, 0x505050, 1),
]


class PictureError(RuntimeError):
    pass


def cell_box(path, name):
    if not path.is_file():
        raise PictureError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"GDS {path} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise PictureError(f"cell {name} is not in {path} (top cells: {tops})")
    if cell.bbox().empty():
        raise PictureError(f"cell {name} in {path} is empty")
    return cell.dbbox()


def render(path, name, out, width):
    box = cell_box(path, name)
    height = max(200, min(2 * width, round(width * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(path), False)
    view.select_cell(view.cellview(index).layout().cell(name).cell_index(), index)
    view.clear_layers()

    for label, layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = label
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 1, 0, db.DBox(), False)
    size = out.stat().st_size
    if size > SIZE_LIMIT:
        raise PictureError(f"{out} is {size // 1000} kB, over {SIZE_LIMIT // 1000} kB; try a smaller --width")
    return width, height, size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=Path("build/gds/core.gds"))
    parser.add_argument("--cell", default="core")
    parser.add_argument("--out", type=Path, default=Path("doc/core_layout.png"))
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    try:
        width, height, size = render(args.gds, args.cell, args.out, args.width)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {width} x {height} px, {size // 1000} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
