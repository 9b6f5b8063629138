"""Antenna areas of a cell's pins, traced through the drawn layout, and the same figures from Magic's extraction."""

import math
from dataclasses import dataclass
from pathlib import Path

from portage.geometry import Region
from portage.sky130 import layers


class AntennaError(ValueError):
    pass


# shapes of one conductor connect where they touch, and two conductors connect through a contact type of both
CONDUCTORS = {
    "metal2": "*m2",
    "metal1": "*m1",
    "locali": "*li",
    "poly": "*poly,allfets",
    "ndiff": "*ndiff",
    "pdiff": "*pdiff",
    "nsd": "*nsd",
    "psd": "*psd",
}
DIFFUSIONS = ("ndiff", "pdiff", "nsd", "psd")
CHANNELS = "allfets"

SQUARE_MICRONS = 1e6
EXTRACTED_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
EXTRACTED_PARAMETERS = ("ad", "as", "pd", "ps", "w", "l")


@dataclass(frozen=True)
class Areas:
    """Gate and diffusion area of a net in square micrometres."""
    gate: float
    diffusion: float


class Trace:
    """The layout's conductors cut into connected pieces, and the nets that the contacts make of them."""

    def __init__(self, layout):
        self.layout = layout
        self.types = {name: layers.expand(names) for name, names in CONDUCTORS.items()}
        channels = Region()
        for name in layers.expand(CHANNELS):
            channels = channels | layout.drawn.get(name, Region())
        self.channels = channels

        self.pieces = []
        for conductor, types in self.types.items():
            region = Region()
            for name in types:
                region = region | layout.drawn.get(name, Region())
            for part in region.components():
                self.pieces.append((conductor, part, part.bbox()))

        # each contact cut lies whole in one piece of each conductor that holds its type
        self.parent = list(range(len(self.pieces)))
        for item in layers.DRAWN.values():
            region = layout.drawn.get(item.name, Region())
            if not item.is_contact or not region:
                continue
            for cut in region.components():
                owners = [index for index, (conductor, part, box) in enumerate(self.pieces)
                          if item.name in self.types[conductor] and _meets(box, cut.bbox()) and part & cut]
                for other in owners[1:]:
                    self._join(owners[0], other)

    def _root(self, index):
        # every join points a root at a lower index, so the walk ends within the piece count
        for _ in range(len(self.parent)):
            if self.parent[index] == index:
                return index
            index = self.parent[index]
        raise AntennaError(f"{self.layout.name}: the trace of the pieces loops")

    def _join(self, first, second):
        first, second = self._root(first), self._root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def net(self, index):
        root = self._root(index)
        return [other for other in range(len(self.pieces)) if self._root(other) == root]

    def pin_areas(self, pin):
        name = self.layout.name
        labels = [label for label in self.layout.labels if label.text == pin]
        if not labels:
            raise AntennaError(f"{name}: pin {pin} has no label")

        # the pieces under each label
        reached = set()
        for label in labels:
            shape = Region([label.rect])
            under = [index for index, (conductor, part, box) in enumerate(self.pieces)
                     if label.type in self.types[conductor] and _meets(box, label.rect) and part & shape]
            if not under:
                rect = label.rect
                raise AntennaError(f"{name}: pin {pin}: label at ({rect.x0}, {rect.y0}, {rect.x1}, {rect.y1}) "
                                   f"lies on no {label.type}")
            for index in under:
                reached.update(self.net(index))

        # gates and diffusion of the net
        gate = diffusion = 0
        poly = False
        for index in reached:
            conductor, part, _ = self.pieces[index]
            if conductor == "poly":
                poly = True
                gate += (part & self.channels).area()
            elif conductor in DIFFUSIONS:
                diffusion += part.area()
        if poly and not gate:
            raise AntennaError(f"{name}: pin {pin} reaches poly but no transistor gate, so its gate area is zero")
        if not poly and not diffusion:
            raise AntennaError(f"{name}: pin {pin} reaches no gate and no diffusion in the layout")
        return Areas(gate / SQUARE_MICRONS, diffusion / SQUARE_MICRONS)


def _meets(box, rect):
    return box.x0 < rect.x1 and rect.x0 < box.x1 and box.y0 < rect.y1 and rect.y0 < box.y1


def pin_areas(layout, pin):
    return Trace(layout).pin_areas(pin)


def extracted_areas(path, cell):
    """{net: Areas} of one subcircuit of Magic's extraction: w*l of the gates and ad or as of the terminals on each net."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AntennaError(f"{path}: {error}") from None

    statements = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise AntennaError(f"{path}:{number}: a continuation line with nothing to continue")
            statements[-1][1].extend(" ".join(words)[1:].split())
            continue
        statements.append((number, words))

    figures = None
    inside = False
    for number, words in statements:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise AntennaError(f"{path}:{number}: .subckt inside another")
            inside = len(words) > 1 and words[1] == cell
            if inside:
                if figures is not None:
                    raise AntennaError(f"{path}:{number}: second .subckt {cell}")
                figures = {}
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == "c" and len(words) == 4:
            continue
        if keyword[0] != "x":
            raise AntennaError(f"{path}:{number}: {words[0]} is not read; the extraction holds transistors and "
                               f"capacitors only")
        _device(path, number, words, figures)
    if figures is None:
        raise AntennaError(f"{path}: no .subckt {cell}")
    if inside:
        raise AntennaError(f"{path}: .subckt {cell} is not closed by .ends")
    return {net: Areas(gate, diffusion) for net, (gate, diffusion) in figures.items()}


def _device(path, number, words, figures):
    name = words[0]
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nodes, model = words[1:first - 1], words[first - 1]
    if model not in EXTRACTED_MODELS:
        raise AntennaError(f"{path}:{number}: {name} has model {model}, not one of {', '.join(EXTRACTED_MODELS)}")
    if len(nodes) != 4:
        raise AntennaError(f"{path}:{number}: {name} has {len(nodes)} nodes; a transistor takes 4")

    values = {}
    for word in words[first:]:
        key, _, text = word.partition("=")
        if key.lower() not in EXTRACTED_PARAMETERS:
            raise AntennaError(f"{path}:{number}: {name}: parameter {word} is not read")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise AntennaError(f"{path}:{number}: {name}: {word} is not a number")
        values[key.lower()] = value
    for key in EXTRACTED_PARAMETERS:
        if key not in values:
            raise AntennaError(f"{path}:{number}: {name} has no {key}=")

    drain, gate, source, _ = nodes
    for net, gate_area, diffusion in ((gate, values["w"] * values["l"], 0.0), (drain, 0.0, values["ad"]),
                                      (source, 0.0, values["as"])):
        total = figures.get(net, (0.0, 0.0))
        figures[net] = (total[0] + gate_area, total[1] + diffusion)
