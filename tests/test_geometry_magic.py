"""The cifoutput operators of portage.geometry checked against Magic itself."""

import os
import random
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from portage.geometry import Rect, Region, bloat_all, bloat_or, bridge, squares_grid

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130_RC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# one plane of test types and one layer per operator; gridlimit and scale as sky130A
OPERATOR_TECH = """\
tech
  format 35
  portage_ops
end

version
 version 1
 description "cifoutput operators under test"
end

planes
  active,a
  well,w
end

types
  active src
  active nbra
  active nbrb
  active other
  well nwell
end

contact
end

styles
 styletype mos
end

compose
end

connect
end

cifoutput
style gdsii
 scalefactor 10 nanometers
 gridlimit 5

 layer BRIDGE src
	bridge 380 380
	calma 2 0

 layer BLOAT src
	bloat-or src * 15 nbra 30 nbrb 10
	calma 3 0

 layer BLOATZERO src
	bloat-or src * 0 nbra 30 nbrb 10
	calma 7 0

 layer CUTS src
	squares-grid 0 170 170
	calma 4 0

 layer CUTSBORDER src
	squares-grid 40 200 200
	calma 6 0

 layer CUTSGRID src
	squares-grid 0 170 170 10 10
	calma 8 0

 layer FLOOD src
	bloat-all src nbra
	calma 5 0

 layer FLOODWELL src
	bloat-all src nwell
	calma 9 0
end

cifinput
style gdsii
 scalefactor 10 nanometers
end

drc
end

extract
end

wiring
end

router
end

plowing
end

plot
end
"""

LAYERS = {
    "BRIDGE": (2, 0),
    "BLOAT": (3, 0),
    "CUTS": (4, 0),
    "FLOOD": (5, 0),
    "CUTSBORDER": (6, 0),
    "BLOATZERO": (7, 0),
    "CUTSGRID": (8, 0),
    "FLOODWELL": (9, 0),
}

KINDS = ("src", "nbra", "nbrb", "other", None, None, None)
PITCH = 10000


def require_magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: these tests compare portage.geometry with Magic and cannot run without it")


def run_magic(folder, rcfile, tech, cell, paint, fixed_bbox=None):
    lines = ["magic", f"tech {tech}", "magscale 1 2", "timestamp 0"]
    for kind, boxes in paint.items():
        lines.append(f"<< {kind} >>")
        for box in boxes:
            assert all(value % 5 == 0 for value in box)
            lines.append("rect " + " ".join(str(value // 5) for value in box))
    if fixed_bbox:
        lines += ["<< properties >>", "string FIXED_BBOX " + " ".join(str(value // 5) for value in fixed_bbox)]
    lines.append("<< end >>")
    (folder / f"{cell}.mag").write_text("\n".join(lines) + "\n")
    (folder / "write.tcl").write_text(f"load {cell}\ncif ostyle gdsii\ngds write {cell}.gds\nquit -noprompt\n")

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "write.tcl"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=300,
    )
    gds = folder / f"{cell}.gds"
    if result.returncode != 0 or not gds.exists():
        pytest.fail(
            f"magic did not write {gds.name} (exit {result.returncode}):\n"
            f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
        )
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def layer_region(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def to_klayout(shape):
    result = kdb.Region()
    for rect in shape.rects():
        result.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return result.merged()


def region(boxes):
    return Region(Rect(*box) for box in boxes)


def assert_same(ours, magic, what):
    extra = ours - magic
    missing = magic - ours
    assert extra.is_empty() and missing.is_empty(), (
        f"{what}: only ours {[str(p) for p in extra.each()][:5]}, only magic {[str(p) for p in missing.each()][:5]}"
    )


# squares-grid in sky130A


CONTACT_TILES = [
    (235, 650, 405, 820),
    (500, 1000, 840, 1340),
    *[
        (3000 + 1000 * index, 0, 3000 + 1000 * index + side, side)
        for index, side in enumerate((170, 335, 340, 505, 510, 515))
    ],
    (10000, 0, 10510, 170),
    (11000, 0, 11170, 1190),
]


def test_squares_grid_matches_sky130a_licon(tmp_path):
    require_magic()
    if not SKY130_RC.exists():
        pytest.fail(f"sky130A magicrc not found at {SKY130_RC}")
    layout = run_magic(tmp_path, SKY130_RC, "sky130A", "cuts", {"ndc": CONTACT_TILES}, fixed_bbox=(0, 0, 12000, 2000))
    cuts = [squares_grid(region([tile]), 0, 170, 170) for tile in CONTACT_TILES]
    assert sum(len(piece.rects()) for piece in cuts) == 2 + 12 + 2 + 4
    ours = kdb.Region()
    for piece in cuts:
        ours += to_klayout(piece)
    assert_same(ours.merged(), layer_region(layout, 66, 44), "licon cuts")


# every operator on scattered layouts in a tech of test types


def scattered(seed, columns, steps):
    chooser = random.Random(seed)
    xs, ys = [0], [0]
    for _ in range(columns):
        xs.append(xs[-1] + 5 * chooser.randint(*steps))
        ys.append(ys[-1] + 5 * chooser.randint(*steps))
    paint = {}
    for i in range(columns):
        for j in range(columns):
            kind = chooser.choice(KINDS)
            if kind:
                paint.setdefault(kind, []).append((xs[i], ys[j], xs[i + 1], ys[j + 1]))
    return paint


def cases():
    layouts = [scattered(seed, 7, (5, 120)) for seed in range(24)]
    layouts += [scattered(seed, 9, (1, 40)) for seed in range(400, 412)]
    layouts = [paint for paint in layouts if "src" in paint]
    wells = [(0, 0, 500, 500), (600, 0, 900, 500), (500, 0, 505, 5)]
    layouts.append({"src": [(400, 100, 550, 200)], "nwell": wells})
    layouts.append({"src": [(100, 100, 200, 200)], "nwell": wells})
    return layouts


def ours(paint, layer):
    source = region(paint.get("src", []))
    first = region(paint.get("nbra", []))
    second = region(paint.get("nbrb", []))
    if layer == "BRIDGE":
        return bridge(source, 380, 380)
    if layer == "BLOAT":
        return bloat_or(source, 15, [(first, 30), (second, 10)])
    if layer == "BLOATZERO":
        return bloat_or(source, 0, [(first, 30), (second, 10)])
    if layer == "CUTS":
        return squares_grid(source, 0, 170, 170)
    if layer == "CUTSBORDER":
        return squares_grid(source, 40, 200, 200)
    if layer == "CUTSGRID":
        return squares_grid(source, 0, 170, 170, 10, 10)
    if layer == "FLOOD":
        return bloat_all(source, first)
    return bloat_all(source, region(paint.get("nwell", [])))


@pytest.fixture(scope="module")
def operator_run(tmp_path_factory):
    require_magic()
    folder = tmp_path_factory.mktemp("operators")
    (folder / "portage_ops.tech").write_text(OPERATOR_TECH)
    rcfile = folder / "portage_ops.magicrc"
    rcfile.write_text(f"tech load {folder / 'portage_ops.tech'}\nscalegrid 1 2\n")

    layouts = cases()
    paint = {}
    for index, layout in enumerate(layouts):
        dx, dy = PITCH * (index % 6), PITCH * (index // 6)
        for kind, boxes in layout.items():
            paint.setdefault(kind, []).extend((x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in boxes)
    # far markers keep every result inside the area magic generates around the cell
    span = PITCH * (len(layouts) // 6 + 2)
    markers = [(-PITCH, -PITCH, -PITCH + 100, -PITCH + 100), (span, span, span + 100, span + 100)]
    paint.setdefault("other", []).extend(markers)
    layout = run_magic(folder, rcfile, "portage_ops", "operators", paint)
    return layouts, layout


@pytest.mark.parametrize("layer", sorted(LAYERS))
def test_operator_matches_magic(operator_run, layer):
    layouts, layout = operator_run
    magic = layer_region(layout, *LAYERS[layer])
    assert not magic.is_empty()
    for index, paint in enumerate(layouts):
        dx, dy = PITCH * (index % 6), PITCH * (index // 6)
        window = kdb.Region(kdb.Box(dx - PITCH // 2, dy - PITCH // 2, dx + PITCH // 2, dy + PITCH // 2))
        expected = to_klayout(ours(paint, layer).translated(dx, dy))
        assert_same(expected, magic & window, f"{layer}, layout {index}")
