"""LEF, site LEF and Verilog views through jinja2."""

from pathlib import Path

import jinja2

from portage import antenna, template as template_module
from portage.geometry import Region
from portage.sky130.layers import DRAWN

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

LEF_LAYERS = (("locali", "li1"), ("metal1", "met1"))
VERILOG_DIRECTIONS = ("input", "output", "inout")
LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "tristate": "OUTPUT TRISTATE"}


def microns(value):
    return f"{value / 1000:.3f}"


def _rects(region):
    return [" ".join(microns(v) for v in (r.x0, r.y0, r.x1, r.y1)) for r in region.rects()]


def lef_text(layout, cell_class="CORE", template=None):
    template = template or template_module.load()
    bound = layout.boundary
    if bound is None:
        raise ValueError(f"{layout.name}: no boundary to size the macro")
    if (bound.x0, bound.y0) != (0, 0):
        raise ValueError(f"{layout.name}: boundary starts at ({bound.x0}, {bound.y0}), not at the macro origin")

    ports = layout.ports()
    trace = None
    pins = []
    covered = {plane: Region() for plane, _ in LEF_LAYERS}
    for index, (name, direction, use) in ports.items():
        entry = {"name": name, "direction": LEF_DIRECTIONS[direction], "use": use.upper(), "shape": None, "layers": [],
                 "antenna": []}
        if use in ("power", "ground"):
            well = [label for label in layout.labels if label.text == name and label.type in ("nwell", "pwell")]
            if well:
                well_type = well[0].type
                entry["layers"].append((well_type, _rects(layout.region(well_type))))
                pins.append(entry)
                continue
            entry["shape"] = "ABUTMENT"
            planes = (("metal1", "met1"),)
        else:
            planes = LEF_LAYERS
        for plane, lef_layer in planes:
            region = layout.net_region(plane, name)
            if region:
                entry["layers"].append((lef_layer, _rects(region)))
                covered[plane] = covered[plane] | region
        if not entry["layers"]:
            raise ValueError(f"{layout.name}: pin {name} has no metal")
        if use not in ("power", "ground"):
            trace = trace or antenna.Trace(layout)
            areas = trace.pin_areas(name)
            for keyword, area in (("ANTENNAGATEAREA", areas.gate), ("ANTENNADIFFAREA", areas.diffusion)):
                if area:
                    entry["antenna"].append((keyword, f"{area:.6f}"))
        pins.append(entry)
    obstructions = []
    for plane, lef_layer in LEF_LAYERS:
        metal = Region()
        for type_name, region in layout.drawn.items():
            if plane in DRAWN[type_name].planes:
                metal = metal | region
        rest = metal - covered[plane]
        if rest:
            obstructions.append((lef_layer, _rects(rest)))
    return TEMPLATES.get_template("cell.lef.j2").render(
        name=layout.name,
        width=microns(bound.x1 - bound.x0),
        height=microns(bound.y1 - bound.y0),
        site=template.text("site", "name"),
        pins=pins,
        obstructions=obstructions,
        **{"class": cell_class},
    )


def site_lef_text(template=None):
    template = template or template_module.load()
    return TEMPLATES.get_template("site.lef.j2").render(
        name=template.text("site", "name"),
        symmetry=template.text("site", "symmetry"),
        width=microns(template.site_width),
        height=microns(template.height),
        **{"class": template.text("site", "class")},
    )


def verilog_text(name, ports, directions, body, specify=()):
    """ports in schematic order; directions {port: input|output|inout}; body lines of the model; specify lines."""
    declarations = []
    for port in ports:
        direction = directions.get(port)
        if direction not in VERILOG_DIRECTIONS:
            raise ValueError(f"{name}: port {port} has direction {direction!r}")
        declarations.append(f"{direction} {port}")
    return TEMPLATES.get_template("cell.v.j2").render(name=name, ports=ports, declarations=declarations, body=body,
                                                      specify=list(specify))
