"""The row template: every number of the row, read from template/tall16.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from portage import units

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "tall16.toml"

# sky130 floors: L 0.15 um and W 0.42 um. The rules allow an nfet of 0.36 um under areaid.standardc,
# but only as special_nfet_01v8, which no cell of this release uses.
FLOOR_LENGTH = 150
FLOOR_WIDTH = 420


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    data: dict
    path: str

    def value(self, section, key):
        try:
            return self.data[section][key]
        except (KeyError, TypeError):
            raise TemplateError(f"{self.path}: [{section}] {key} is missing") from None

    def length(self, section, key):
        return units.coord(self.value(section, key), f"{self.path}: [{section}] {key}")

    def count(self, section, key):
        value = self.value(section, key)
        if type(value) is not int or value < 1:
            raise TemplateError(f"{self.path}: [{section}] {key} must be a whole number above zero")
        return value

    def text(self, section, key):
        value = self.value(section, key)
        if not isinstance(value, str):
            raise TemplateError(f"{self.path}: [{section}] {key} must be a string")
        return value

    def span(self, section, key):
        value = self.value(section, key)
        if not isinstance(value, list) or len(value) != 2:
            raise TemplateError(f"{self.path}: [{section}] {key} must be a pair")
        what = f"{self.path}: [{section}] {key}"
        return units.coord(value[0], what), units.coord(value[1], what)

    @property
    def height(self):
        return self.length("row", "height")

    @property
    def site_width(self):
        return self.length("site", "width")

    def track_x(self, index):
        return self.length("tracks", "x_offset") + index * self.length("tracks", "x_pitch")

    def track_y(self, index):
        return self.length("tracks", "y_offset") + index * self.length("tracks", "y_pitch")

    def on_track(self, x, y):
        dx = (x - self.length("tracks", "x_offset")) % self.length("tracks", "x_pitch")
        dy = (y - self.length("tracks", "y_offset")) % self.length("tracks", "y_pitch")
        return dx == 0 and dy == 0

    def device_rules(self):
        from portage.cdl import DeviceRule

        width = self.length("devices", "min_width")
        length = self.length("devices", "min_length")

        # a finger is drawn upright, so its width is at most the height of its diffusion band
        edge = self.length("bands", "edge_clearance")
        bands = {
            "nfet": self.length("bands", "ndiff_top") - edge,
            "pfet": self.height - edge - self.length("bands", "pdiff_bottom"),
        }
        return {
            self.text("devices", kind): DeviceRule(self.text("devices", kind), width, length, bands[kind])
            for kind in bands
        }


# the kind of every entry; an entry not listed here is refused
KINDS = {
    ("row", "tracks"): "count",
    ("row", "track_pitch"): "size",
    ("row", "height"): "size",
    ("row", "rule"): "text",

    ("site", "name"): "text",
    ("site", "width"): "size",
    ("site", "class"): "text",
    ("site", "symmetry"): "text",
    ("site", "rule"): "text",

    ("tracks", "x_offset"): "site position",
    ("tracks", "x_pitch"): "size",
    ("tracks", "y_offset"): "track origin",
    ("tracks", "y_pitch"): "size",
    ("tracks", "rule"): "text",

    ("rails", "metal_layer"): "text",
    ("rails", "metal_width"): "size",
    ("rails", "local_layer"): "text",
    ("rails", "local_width"): "size",
    ("rails", "contact_size"): "size",
    ("rails", "contact_pitch"): "size",
    ("rails", "contact_x_offset"): "rail contact",
    ("rails", "rule"): "text",

    ("nwell", "bottom"): "row position",
    ("nwell", "top_overhang"): "clearance",
    ("nwell", "side_overhang"): "clearance",
    ("nwell", "rule"): "text",

    ("implants", "nsdm"): "span",
    ("implants", "psdm"): "span",
    ("implants", "tap_psdm"): "span",
    ("implants", "tap_nsdm"): "span",
    ("implants", "tap_edge_nsdm"): "span",
    ("implants", "tap_edge_psdm"): "span",
    ("implants", "rule"): "text",

    ("bands", "edge_clearance"): "clearance",
    ("bands", "ndiff_top"): "row position",
    ("bands", "pdiff_bottom"): "row position",
    ("bands", "rule"): "text",

    ("devices", "nfet"): "text",
    ("devices", "pfet"): "text",
    ("devices", "magic_nfet"): "text",
    ("devices", "magic_pfet"): "text",
    ("devices", "min_length"): "gate length",
    ("devices", "min_width"): "gate width",
    ("devices", "rule"): "text",

    ("marker", "stdcell"): "text",
    ("marker", "rule"): "text",

    ("taps", "cell"): "text",
    ("taps", "max_distance"): "size",
    ("taps", "rule"): "text",
}

# kinds whose range needs the row height, the site width or another entry
PLACED = ("site position", "track origin", "rail contact", "row position", "span")

# orderings the frame relies on, as (lower, higher, strict)
ORDERS = (
    (("bands", "ndiff_top"), ("nwell", "bottom"), True),
    (("nwell", "bottom"), ("bands", "pdiff_bottom"), True),
    (("rails", "contact_size"), ("rails", "local_width"), False),
    (("rails", "local_width"), ("rails", "metal_width"), False),
    (("rails", "metal_width"), ("row", "height"), True),
)


def read(template, section, key):
    kind = KINDS[section, key]
    if kind == "text":
        return template.text(section, key)
    if kind == "count":
        return template.count(section, key)
    if kind == "span":
        return template.span(section, key)
    return template.length(section, key)


def complaint(template, kind, value):
    """Why value is out of range for its kind, or None."""
    if kind == "size" and value <= 0:
        return "must be greater than zero"
    if kind == "clearance" and value < 0:
        return "must be zero or more"
    if kind == "gate length" and value < FLOOR_LENGTH:
        return f"must be at least {FLOOR_LENGTH}, the sky130 minimum L"
    if kind == "gate width" and value < FLOOR_WIDTH:
        return (f"must be at least {FLOOR_WIDTH}, because Magic extracts a narrower scnfet as "
                f"sky130_fd_pr__special_nfet_01v8 and the nfet_01v8 and pfet_01v8 model bins start at {FLOOR_WIDTH}")
    if kind not in PLACED:
        return None

    height = template.height
    if kind == "row position" and not 0 < value < height:
        return f"must lie inside the row, above 0 and below the height {height}"
    if kind == "span" and not 0 <= value[0] < value[1] <= height:
        return f"must run upward inside the row, 0 <= low < high <= {height}"

    width = template.site_width
    if kind == "site position" and not 0 <= value < width:
        return f"must lie inside the site, from 0 to below the width {width}"
    pitch = template.length("tracks", "y_pitch")
    if kind == "track origin" and not 0 <= value < pitch:
        return f"must lie from 0 to below [tracks] y_pitch {pitch}"
    size = template.length("rails", "contact_size")
    if kind == "rail contact" and not size <= 2 * value <= 2 * width - size:
        return f"must keep a rail contact of [rails] contact_size {size} inside the site of width {width}"
    return None


def check(template, section, key):
    kind = KINDS[section, key]
    value = read(template, section, key)
    problem = complaint(template, kind, value)
    if problem:
        shown = list(value) if kind == "span" else value
        raise TemplateError(f"{template.path}: [{section}] {key} {problem}, not {shown}")


def load(path=TEMPLATE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None

    if data.get("unit") != units.DECLARED.symbol:
        raise units.UnitError(f"{path}: unit {data.get('unit')!r} is not the declared {units.DECLARED.symbol}")
    grid = data.get("grid")
    if type(grid) is not int or grid != units.GRID:
        raise units.UnitError(f"{path}: grid {grid!r} is not the {units.GRID} {units.DECLARED.symbol} grid")
    template = Template(data, str(path))

    # forms, then ranges that stand alone
    for section, key in KINDS:
        read(template, section, key)
    for section, key in KINDS:
        if KINDS[section, key] not in PLACED:
            check(template, section, key)
    tracks, pitch = template.count("row", "tracks"), template.length("row", "track_pitch")
    if template.height != tracks * pitch:
        raise TemplateError(f"{path}: [row] height {template.height} is not tracks times track pitch, {tracks} x {pitch}")

    # positions and spans against the row and the site
    for section, key in KINDS:
        if KINDS[section, key] in PLACED:
            check(template, section, key)

    for lower, higher, strict in ORDERS:
        low, high = template.length(*lower), template.length(*higher)
        if low > high or (strict and low == high):
            relation = "less than" if strict else "at most"
            raise TemplateError(f"{path}: [{lower[0]}] {lower[1]} {low} must be {relation} [{higher[0]}] {higher[1]} {high}")

    # nothing escapes the table
    for name, table in data.items():
        if name in ("unit", "grid"):
            continue
        if not isinstance(table, dict):
            raise TemplateError(f"{path}: {name} is not a template key")
        for key in table:
            if (name, key) not in KINDS:
                raise TemplateError(f"{path}: [{name}] {key} is not a template key")
    return template
