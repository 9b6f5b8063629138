"""Magic .mag writer."""

from pathlib import Path

from portage.sky130 import layers

# magscale 1 2 on a tech whose scalefactor is 10 nanometers: one .mag unit is 5 nm
MAG_UNIT_NM = 5


def _mag(value, unit):
    nanometres = value * unit.nanometres
    if nanometres % MAG_UNIT_NM:
        raise ValueError(f"{value} {unit.symbol} is not a whole number of Magic units")
    return nanometres // MAG_UNIT_NM


def _box(rect, unit):
    return " ".join(str(_mag(value, unit)) for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def mag_text(layout):
    unit = layout.unit
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for name in layers.DRAWN:
        region = layout.drawn.get(name)
        if not region:
            continue
        lines.append(f"<< {name} >>")
        lines.extend(f"rect {_box(rect, unit)}" for rect in region.rects())
    if layout.labels:
        lines.append("<< labels >>")
        for label in layout.labels:
            lines.append(f"rlabel {label.type} {_box(label.rect, unit)} 0 {label.text}")
            if label.port is not None:
                lines.append(f"port {label.port} nsew {label.use} {label.direction}")
    lines.append("<< properties >>")
    if layout.boundary is not None:
        lines.append(f"string FIXED_BBOX {_box(layout.boundary, unit)}")
    for name, region in sorted(layout.hints.items()):
        boxes = " ".join(_box(rect, unit) for rect in region.rects())
        lines.append(f"string MASKHINTS_{name} {boxes}")
    for key, value in sorted(layout.properties.items()):
        lines.append(f"string {key} {value}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(layout, folder):
    path = Path(folder) / f"{layout.name}.mag"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mag_text(layout))
    return path
