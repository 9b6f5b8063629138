"""Read Magic's GDS back through the inverse derivation and compare with the painted types."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from portage import cells, template as template_module
from portage.geometry import Rect, Region
from portage.roundtrip import RoundTripError, read_gds
from portage.sky130 import layers


def gds_regions(path, cell=None):
    """{(layer, datatype): Region} of the flattened top cell, in nm; texts are left out."""
    layout = read_gds(Path(path))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise RoundTripError(f"{path}: database unit {layout.dbu} um is not 1 nm")
    top = layout.top_cell()
    if cell is not None and top.name != cell:
        raise RoundTripError(f"{path}: top cell is {top.name}, not {cell}")
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        region = db.Region(shapes)
        if region.is_empty():
            continue
        rects = []
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids():
                if not piece.is_box():
                    raise RoundTripError(f"{path}: layer {info.layer}/{info.datatype} has a non-Manhattan shape near {piece.bbox()}")
                box = piece.bbox()
                try:
                    rects.append(Rect(box.left, box.bottom, box.right, box.top))
                except ValueError as error:
                    raise RoundTripError(f"{path}: layer {info.layer}/{info.datatype}: {error}") from None
        result[(info.layer, info.datatype)] = Region(rects)
    return result


def compare(painted, read):
    """{type: area in nm^2 that differs}, for every type either side holds."""
    differences = {}
    for name in sorted(set(painted) | set(read)):
        area = (painted.get(name, Region()) ^ read.get(name, Region())).area()
        if area:
            differences[name] = area
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.readback")
    parser.add_argument("--gds", required=True, help="Magic's GDS of the cell")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        read = layers.read_back(gds_regions(args.gds, args.cell))
        painted = cells.build(args.cell, template_module.load()).drawn
    except (RoundTripError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"{args.cell}: {error}", file=sys.stderr)
        return 1
    differences = compare({k: v for k, v in painted.items() if v}, read)
    for name, area in differences.items():
        print(f"read back {args.cell} {name}: {area} nm^2 differ")
    if differences:
        return 1
    print(f"read back {args.cell}: drawn types equal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
