"""The row template: every number of the row, read from template/tall16.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from portage import units

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "tall16.toml"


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
        return units.coord(self.value(section, key), f"{self.path} [{section}] {key}")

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
        what = f"{self.path} [{section}] {key}"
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
        return {self.text("devices", kind): DeviceRule(self.text("devices", kind), width, length) for kind in ("nfet", "pfet")}


# entries that are not single lengths
COUNTS = {("row", "tracks")}
SPANS = {("implants", key) for key in ("nsdm", "psdm", "tap_nsdm", "tap_psdm", "tap_edge_nsdm", "tap_edge_psdm")}

# lengths that step a grid or a loop
POSITIVE = (
    ("row", "track_pitch"),
    ("site", "width"),
    ("tracks", "x_pitch"),
    ("tracks", "y_pitch"),
    ("rails", "contact_pitch"),
)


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
    for section, key in sorted(SPANS):
        template.span(section, key)

    # every other number is a length
    for section, table in data.items():
        if not isinstance(table, dict):
            continue
        for key, value in table.items():
            if (section, key) in SPANS or (section, key) in COUNTS or isinstance(value, str):
                continue
            if isinstance(value, list):
                template.span(section, key)
            else:
                template.length(section, key)

    for section, key in POSITIVE:
        if template.length(section, key) <= 0:
            raise TemplateError(f"{path}: [{section}] {key} must be greater than zero")
    if template.height != template.count("row", "tracks") * template.length("row", "track_pitch"):
        raise TemplateError(f"{path}: row height is not tracks times track pitch")
    return template
