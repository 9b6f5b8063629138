"""Build the layout views of cells: .mag, GDS, LEF, and the function-only Verilog."""

import argparse
import sys
import traceback
from pathlib import Path

from portage import cells, template as template_module, views
from portage.char import cellspec
from portage.char.liberty import LibertyError
from portage.char.specify import specify_lines
from portage.gdswrite import gds_shapes, write_gds
from portage.magwrite import write_mag

BUILD = template_module.ROOT / "build"
TYPICAL_LIBERTY = BUILD / "lib" / "portage_central_tt_025C_1v80.lib"

# folder and suffix of each view that a step writes
VIEWS = {
    "layout": (("mag", "mag"), ("gds", "gds"), ("lef", "lef")),
    "verilog": (("verilog", "v"),),
}


def view_paths(view, name):
    return [BUILD / folder / f"{name}.{suffix}" for folder, suffix in VIEWS[view]]


def remove_views(view, names):
    for name in names:
        for path in view_paths(view, name):
            path.unlink(missing_ok=True)


def build_layout(name, template):
    module = cells.generator(name)
    layout = cells.layout_of(module, template)

    # every view is made before any is written, so a failure leaves no partial set
    lef_text = views.lef_text(layout, getattr(module, "LEF_CLASS", "CORE"), template)
    gds_shapes(layout)
    write_mag(layout, BUILD / "mag")
    write_gds(layout, BUILD / "gds")
    lef = BUILD / "lef" / f"{name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(lef_text)
    return layout


def build_verilog(name, template, liberty):
    """The Verilog model, with specify delays from the typical Liberty's cell where it has timing arcs."""
    module = cells.generator(name)
    subckt = cells.schematic(name, template).subckt
    liberty = Path(liberty)
    if not liberty.exists():
        raise FileNotFoundError(f"no typical Liberty {liberty} to take the delays from; run make lib first")
    # a path runs from an input port of the module to one of its outputs
    inputs = [port for port in subckt.ports if module.DIRECTIONS.get(port) == "input"]
    outputs = [port for port in subckt.ports if module.DIRECTIONS.get(port) in ("output", "inout")]
    arcs = cellspec.arcs(cellspec.cell(name))
    specify = specify_lines(liberty.read_text(), name, inputs, str(liberty), outputs, arcs)
    text = views.verilog_text(name, list(subckt.ports), module.DIRECTIONS, module.MODEL, specify)
    path = BUILD / "verilog" / f"{name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.build")
    parser.add_argument("view", choices=("layout", "verilog", "site"))
    parser.add_argument("--cells", nargs="+", default=list(cells.CENTRAL))
    parser.add_argument("--liberty", default=str(TYPICAL_LIBERTY), help="typical Liberty for the Verilog delays")
    args = parser.parse_args(argv)
    names = [name for name in args.cells if name.strip()]
    if not names:
        parser.error("--cells names no cell")

    # views of the named cells from an earlier build must not outlive a failure of this one
    if args.view != "site":
        remove_views(args.view, names)
    try:
        template = template_module.load()
    except ValueError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    if args.view == "site":
        path = BUILD / "lef" / f"{template.text('site', 'name')}.lef"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(views.site_lef_text(template))
        return 0

    for name in names:
        try:
            if args.view == "layout":
                build_layout(name, template)
            else:
                build_verilog(name, template, args.liberty)
        except (ValueError, KeyError, FileNotFoundError, LibertyError) as error:
            print(f"build {args.view} {name}: {error}", file=sys.stderr)
            remove_views(args.view, names)
            return 1
        except Exception as error:
            traceback.print_exc()
            print(f"build {args.view} {name}: {type(error).__name__} in the generator or a writer", file=sys.stderr)
            remove_views(args.view, names)
            return 1
        print(f"{args.view} {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
