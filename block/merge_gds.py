"""Merge the routed DEF with the cells' GDS into the block's GDS, with KLayout's LEF/DEF reader."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS numbers of the routing layers: drawing, pin and label
METALS = {
    "li1": (67, 20, 16, 5),
    "met1": (68, 20, 16, 5),
    "met2": (69, 20, 16, 5),
    "met3": (70, 20, 16, 5),
    "met4": (71, 20, 16, 5),
    "met5": (72, 20, 16, 5),
}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
BOUNDARY = (235, 4)


def layer_map_text():
    lines = [f"DIEAREA ALL {BOUNDARY[0]} {BOUNDARY[1]}"]
    for name, (layer, drawing, pin, label) in METALS.items():
        lines.append(f"{name} NET,SPNET,VIA,FILL {layer} {drawing}")
        lines.append(f"{name} PIN {layer} {pin}")
        lines.append(f"NAME {name}/PIN {layer} {label}")
    for name, (layer, datatype) in CUTS.items():
        lines.append(f"{name} NET,SPNET,VIA,FILL {layer} {datatype}")
    return "\n".join(lines) + "\n"


class MergeError(RuntimeError):
    pass


def merge(def_path, lefs, gds_files, top, out, work):
    for path in [def_path, *lefs, *gds_files]:
        if not Path(path).is_file():
            raise MergeError(f"{path}: no such file")

    # every cell of the block comes from its own GDS; no LEF geometry stands in for one
    cells = db.Layout()
    for path in gds_files:
        cells.read(str(path))
    names = {cell.name for cell in cells.each_cell()}

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    layer_map = work / "layers.map"
    layer_map.write_text(layer_map_text())
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.map_file = str(layer_map.resolve())
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1 or tops[0].name != top:
        raise MergeError(f"{def_path}: top cells {[cell.name for cell in tops]}, not {top} alone")
    macros = set()
    for path in lefs:
        macros |= set(re.findall(r"^MACRO\s+(\S+)", Path(path).read_text(), re.MULTILINE))
    used = {layout.cell(index).name for index in tops[0].called_cells()} & macros
    missing = sorted(name for name in used if name not in names)
    if missing:
        raise MergeError(f"{def_path}: cells with no GDS: {', '.join(missing)}")
    for name in used:
        cell = layout.cell(name)
        if cell.is_empty() or cell.bbox().empty():
            raise MergeError(f"{def_path}: cell {name} came out empty")

    out = Path(out)
    out.unlink(missing_ok=True)
    partial = out.with_name(f".partial.{out.name}")
    layout.write(str(partial))
    os.replace(partial, out)
    return sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/merge_gds.py")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the site and cells")
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", required=True)
    args = parser.parse_args(argv)
    Path(args.out).unlink(missing_ok=True)
    try:
        used = merge(args.def_path, args.lef, args.gds, args.top, args.out, args.work)
    except (MergeError, RuntimeError) as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 1
    print(f"merge_gds: {args.out} with {len(used)} cells: {', '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
