"""A cell layout in drawn types, with labels, boundary and mask hints."""

from dataclasses import dataclass, field

from portage import units
from portage.geometry import Rect, Region
from portage.sky130 import layers
from portage.sky130.layers import LayerError


@dataclass(frozen=True)
class Label:
    type: str
    rect: Rect
    text: str
    port: int | None = None
    direction: str = "inout"
    use: str = "signal"


DIRECTIONS = {"input", "output", "inout", "tristate"}
USES = {"signal", "power", "ground", "clock"}
HINTS = {step.split()[1] for entry in layers.DERIVED for step in entry.steps if step.startswith("mask-hints ")}


@dataclass
class Layout:
    name: str
    unit: units.Unit = units.DECLARED
    boundary: Rect | None = None
    drawn: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)
    properties: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.unit != units.DECLARED:
            raise units.UnitError(f"{self.name}: layout unit {self.unit.name} is not the declared {units.DECLARED.name}")

    def region(self, type_name):
        layers.check_type(type_name)
        return self.drawn.get(type_name, Region())

    def paint(self, type_name, shape, net=None):
        """Paint a rect or region; a contact replaces its residues, any other overlap on a plane is an error."""
        item = layers.check_type(type_name)
        area = shape if isinstance(shape, Region) else Region([shape])
        if not area:
            return

        # residues are cut only once the whole paint is known to be legal
        trimmed = {}
        for other_name, other in self.drawn.items():
            if other_name == type_name or not other:
                continue
            other_type = layers.DRAWN[other_name]
            shared = set(item.planes) & set(other_type.planes)
            if not shared:
                continue
            overlap = other & area
            if not overlap:
                continue
            if item.is_contact and other_name in item.residues:
                trimmed[other_name] = other - area
            elif other_type.is_contact and type_name in other_type.residues:
                area = area - other
            else:
                where = overlap.bbox()
                raise LayerError(f"{self.name}: {type_name} overlaps {other_name} at {where}")
        self.drawn.update(trimmed)
        if not area:
            return
        self.drawn[type_name] = self.drawn.get(type_name, Region()) | area
        if net is not None:
            for plane in item.planes:
                key = (plane, net)
                self.nets[key] = self.nets.get(key, Region()) | area

    def label(self, type_name, rect, text, port=None, direction="inout", use="signal"):
        layers.check_type(type_name)
        if not text or any(character.isspace() for character in text):
            raise ValueError(f"{self.name}: label {text!r} must be one word")
        if direction not in DIRECTIONS:
            raise ValueError(f"{self.name}: label {text}: direction {direction!r}")
        if use not in USES:
            raise ValueError(f"{self.name}: label {text}: use {use!r}")
        try:
            rect.center
        except units.OffGridError as error:
            raise units.OffGridError(f"{self.name}: label {text}: {error}") from None
        self.labels.append(Label(type_name, rect, text, port, direction, use))

    def hint(self, name, rect):
        if name not in HINTS:
            raise LayerError(f"{self.name}: {name!r} is not a mask hint of the layer table")
        self.hints[name] = self.hints.get(name, Region()) | Region([rect])

    def net_region(self, plane, net):
        return self.nets.get((plane, net), Region())

    def ports(self):
        """Port labels by index: {index: (name, direction, use)}."""
        found = {}
        indices = {}
        for item in self.labels:
            if item.port is None:
                continue
            entry = (item.text, item.direction, item.use)
            if found.setdefault(item.port, entry) != entry:
                raise ValueError(f"{self.name}: port {item.port} is labelled {found[item.port]} and {entry}")
            if indices.setdefault(item.text, item.port) != item.port:
                raise ValueError(f"{self.name}: {item.text} is port {indices[item.text]} and port {item.port}")
        return dict(sorted(found.items()))

    def derived(self):
        return layers.derive(self.drawn, self.boundary, self.hints)
