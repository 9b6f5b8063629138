"""Build the layout views of cells: .mag, GDS, LEF, and the function-only Verilog."""

import argparse
import sys
from pathlib import Path

from portage import cells, template as template_module, views
from portage.gdswrite import gds_shapes, write_gds
from portage.magwrite import write_mag

BUILD = template_module.ROOT / "build"


def build_layout(name, template):
    module = cells.generator(name)
    layout = module.build(template)

    # every view is made before any is written, so a failure leaves no partial set
    lef_text = views.lef_text(layout, getattr(module, "LEF_CLASS", "CORE"), template)
    gds_shapes(layout)
    write_mag(layout, BUILD / "mag")
    write_gds(layout, BUILD / "gds")
    lef = BUILD / "lef" / f"{name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(lef_text)
    return layout


def build_verilog(name, template):
    module = cells.generator(name)
    subckt = cells.schematic(name, template).subckt
    path = BUILD / "verilog" / f"{name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(views.verilog_text(name, list(subckt.ports), module.DIRECTIONS, module.MODEL))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.build")
    parser.add_argument("view", choices=("layout", "verilog", "site"))
    parser.add_argument("--cells", nargs="*", default=list(cells.CENTRAL))
    args = parser.parse_args(argv)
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
    for name in args.cells:
        try:
            if args.view == "layout":
                build_layout(name, template)
            else:
                build_verilog(name, template)
        except (ValueError, KeyError, FileNotFoundError) as error:
            print(f"build {args.view} {name}: {error}", file=sys.stderr)
            return 1
        print(f"{args.view} {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
