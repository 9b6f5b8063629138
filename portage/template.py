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

    def length(self, section, key):
        try:
            value = self.data[section][key]
        except KeyError:
            raise TemplateError(f"{self.path}: [{section}] {key} is missing") from None
        return units.coord(value, f"{self.path} [{section}] {key}")

    def text(self, section, key):
        try:
            value = self.data[section][key]
        except KeyError:
            raise TemplateError(f"{self.path}: [{section}] {key} is missing") from None
        if not isinstance(value, str):
            raise TemplateError(f"{self.path}: [{section}] {key} must be a string")
        return value

    def span(self, section, key):
        try:
            low, high = self.data[section][key]
        except (KeyError, TypeError, ValueError):
            raise TemplateError(f"{self.path}: [{section}] {key} must be a pair") from None
        what = f"{self.path} [{section}] {key}"
        return units.coord(low, what), units.coord(high, what)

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


def load(path=TEMPLATE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    template = Template(data, str(path))
    if data.get("unit") != units.DECLARED.symbol:
        raise units.UnitError(f"{path}: unit {data.get('unit')!r} is not the declared {units.DECLARED.symbol}")
    if template.length("row", "height") != data["row"]["tracks"] * template.length("row", "track_pitch"):
        raise TemplateError(f"{path}: row height is not tracks times track pitch")
    return template
