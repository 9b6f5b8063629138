"""GDS writer through the derived-layer table; gdstk is used only to write."""

from pathlib import Path

import gdstk

from portage import units
from portage.sky130 import layers

USER_UNIT = 1e-6
DATABASE_UNIT = units.GDS_UNIT_NM * 1e-9


def gds_shapes(layout):
    """({(layer, datatype): [rects in nm]}, [(layer, datatype, text, x, y)]) of a cell."""
    factor = units.DECLARED.nanometres
    derived = layers.gds_layers(layout.derived())
    shapes = {}
    for key, region in sorted(derived.items()):
        # derived layers grow past the drawn shapes, and each box is held to the GDS range again
        try:
            rects = region.rects()
        except units.RangeError as error:
            raise units.RangeError(f"{layout.name} {key[0]}/{key[1]}: {error}") from None
        shapes[key] = [tuple(value * factor for value in (r.x0, r.y0, r.x1, r.y1)) for r in rects]
    texts = []
    for label in layout.labels:
        text_layer, pin_layer = layers.label_layers(label.type)
        x, y = label.rect.center
        texts.append((*text_layer, label.text, x * factor, y * factor))
        # a port's box goes on the pin layer, a plain label's box beside its text, as Magic writes them
        box = tuple(value * factor for value in (label.rect.x0, label.rect.y0, label.rect.x1, label.rect.y1))
        shapes.setdefault(pin_layer if label.port is not None else text_layer, []).append(box)
    return shapes, texts


def write_gds(layout, folder):
    shapes, texts = gds_shapes(layout)
    library = gdstk.Library("portage", unit=USER_UNIT, precision=DATABASE_UNIT)
    cell = library.new_cell(layout.name)
    scale = 1e-9 / USER_UNIT
    for (layer, datatype), boxes in shapes.items():
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 * scale, y0 * scale), (x1 * scale, y1 * scale), layer=layer, datatype=datatype))
    for layer, texttype, text, x, y in texts:
        cell.add(gdstk.Label(text, (x * scale, y * scale), layer=layer, texttype=texttype))
    path = Path(folder) / f"{layout.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
