"""Draw a PNG of the routed block for the documentation, with KLayout's layout view."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 GDS numbers, fill and frame colours, KLayout stipple numbers, lowest layer first.
# The cell layers are pale and solid, and the wide met1 rails and met4 straps are hatched,
# so that the narrow met2 and met3 wires read over both.
LAYERS = [
    ("nwell", (64, 20), 0xF4EED0, 0xDCD2A0, 0),
    ("diff", (65, 20), 0xB8E0B0, 0x78B878, 0),
    ("tap", (65, 44), 0x70B890, 0x3C8C5C, 0),
    ("poly", (66, 20), 0xE87878, 0xC84848, 0),
    ("li1", (67, 20), 0xB89CE0, 0x9878C8, 5),
    ("met1", (68, 20), 0x3C6EDC, 0x2850C8, 9),
    ("met2", (69, 20), 0xD02CA0, 0xD02CA0, 0),
    ("met3", (70, 20), 0x109C9C, 0x109C9C, 0),
    ("met4", (71, 20), 0xF0A020, 0xC87800, 13),
]
BOUNDARY = (235, 4)
BACKGROUND = 0xFFFFFF
WIDTH = 900
MARGIN = 0.02


class PictureError(RuntimeError):
    pass


def read(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: not readable as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PictureError(f"{gds}: needs exactly one top cell, has {names}")
    return layout


def style(name, layer, fill, frame, stipple):
    properties = lay.LayerProperties()
    properties.name = name
    properties.source = f"{layer[0]}/{layer[1]}@1"
    properties.fill_color = fill
    properties.frame_color = frame
    properties.dither_pattern = stipple
    properties.width = 1
    return properties


def boundary_style():
    properties = style("boundary", BOUNDARY, 0x000000, 0x000000, 1)
    properties.width = 2

    # every cell carries its own 235/4 outline, so take the die's from the top cell only
    # (levels count from the top cell at 0, and the upper limit is exclusive)
    properties.set_upper_hier_level(1, False)
    return properties


def view_of(layout):
    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-visible", "false")

    # the view takes the layout already read, so a GDS rewritten meanwhile is never mixed in
    view.show_layout(layout, False)
    view.clear_layers()

    # the last entry of the list is drawn on top
    for entry in LAYERS:
        view.insert_layer(view.end_layers(), style(*entry))
    view.insert_layer(view.end_layers(), boundary_style())

    view.max_hier()
    return view


def save(view, out, width, height, target):
    view.save_image_with_options(str(out), width, height, 1, 1, 1, target, False)


def draw(gds, out, width=WIDTH):
    out = Path(out)
    if out.is_dir():
        raise PictureError(f"{out}: is a folder, not a PNG file")
    if out.exists() and Path(gds).exists() and os.path.samefile(out, gds):
        raise PictureError(f"{out}: is the GDS drawn")
    layout = read(gds)
    die = layout.top_cell().dbbox()
    if die.empty() or die.width() <= 0 or die.height() <= 0:
        raise PictureError(f"{gds}: top cell {layout.top_cell().name} is empty")
    view = view_of(layout)

    margin = MARGIN * max(die.width(), die.height())
    target = die.enlarged(margin, margin)
    height = round(width * target.height() / target.width())

    partial = out.with_name(f".partial.{out.name}")
    partial.unlink(missing_ok=True)
    try:
        save(view, partial, width, height, target)
    except RuntimeError as error:
        partial.unlink(missing_ok=True)
        raise PictureError(f"{out}: not written ({error})") from None
    if not partial.is_file() or partial.stat().st_size == 0:
        partial.unlink(missing_ok=True)
        raise PictureError(f"{out}: the picture came out missing or empty")
    os.replace(partial, out)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/picture.py")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        width, height = draw(args.gds, args.out)
    except (PictureError, OSError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: {args.out} {width}x{height} from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
