import klayout.db as db
import pytest

from portage import units
from portage.gdswrite import gds_shapes, write_gds
from portage.geometry import Rect
from portage.layout import Layout
from portage.magwrite import mag_text, write_mag

BOUNDARY = Rect(0, 0, 460, 1000)
PIN = Rect(145, 200, 315, 370)
NSDM_HINT = Rect(0, 0, 460, 600)


def tiny():
    cell = Layout("tiny", boundary=BOUNDARY)
    cell.paint("nwell", Rect(-190, 600, 650, 1190))
    cell.paint("ndiff", Rect(135, 100, 325, 520))
    cell.paint("li", PIN, "A")
    cell.label("li", PIN, "A", 1, "input")
    cell.hint("NSDM", NSDM_HINT)
    return cell


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    (top,) = list(layout.each_cell())
    return layout, top


def boxes(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"no {layer}/{datatype} in the GDS"
    return [shape.box for shape in top.shapes(index).each() if shape.is_box()]


def texts(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"no {layer}/{datatype} in the GDS"
    return [(shape.text.string, shape.text.x, shape.text.y) for shape in top.shapes(index).each() if shape.is_text()]


def region(layout, top, layer, datatype):
    return db.Region(boxes(layout, top, layer, datatype))


# magic view

def test_mag_text_lines():
    lines = mag_text(tiny()).splitlines()
    assert lines[:4] == ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    assert lines[-1] == "<< end >>"
    for block in (
        ["<< nwell >>", "rect -38 120 130 238"],
        ["<< ndiff >>", "rect 27 20 65 104"],
        ["<< li >>", "rect 29 40 63 74"],
        ["<< labels >>", "rlabel li 29 40 63 74 0 A", "port 1 nsew signal input"],
    ):
        start = lines.index(block[0])
        assert lines[start:start + len(block)] == block
    assert "string FIXED_BBOX 0 0 92 200" in lines
    assert "string MASKHINTS_NSDM 0 0 92 120" in lines
    assert lines.index("<< properties >>") > lines.index("<< labels >>")


def test_mag_label_without_port_has_no_port_line():
    cell = tiny()
    cell.labels.clear()
    cell.label("li", PIN, "note")
    text = mag_text(cell)
    assert "rlabel li 29 40 63 74 0 note" in text
    assert "port " not in text


def test_mag_port_line_takes_use_and_direction():
    cell = tiny()
    cell.paint("m1", Rect(0, -480, 460, 480), "VGND")
    cell.label("m1", Rect(0, -480, 460, 480), "VGND", 2, "inout", "ground")
    lines = mag_text(cell).splitlines()
    start = lines.index("rlabel m1 0 -96 92 96 0 VGND")
    assert lines[start + 1] == "port 2 nsew ground inout"


def test_mag_without_boundary_or_hints():
    cell = Layout("bare")
    cell.paint("li", PIN)
    text = mag_text(cell)
    assert "FIXED_BBOX" not in text and "MASKHINTS" not in text
    assert "<< labels >>" not in text


def test_write_mag(tmp_path):
    path = write_mag(tiny(), tmp_path / "mag")
    assert path == tmp_path / "mag" / "tiny.mag"
    assert path.read_text() == mag_text(tiny())


def test_length_off_the_magic_grid_cannot_be_built():
    with pytest.raises(units.OffGridError):
        Rect(0, 0, 1003, 5)


# gds view

def test_gds_units_and_cell(tmp_path):
    layout, top = read_gds(write_gds(tiny(), tmp_path))
    assert layout.dbu == pytest.approx(0.001)
    assert top.name == "tiny"


def test_gds_into_a_folder_whose_parent_is_missing(tmp_path):
    path = write_gds(tiny(), tmp_path / "a" / "b")
    assert path == tmp_path / "a" / "b" / "tiny.gds"
    layout, top = read_gds(path)
    assert top.name == "tiny"


def test_gds_boundary(tmp_path):
    layout, top = read_gds(write_gds(tiny(), tmp_path))
    assert boxes(layout, top, 235, 4) == [db.Box(0, 0, 460, 1000)]


def test_gds_pin_label_and_box(tmp_path):
    layout, top = read_gds(write_gds(tiny(), tmp_path))
    assert texts(layout, top, 67, 5) == [("A", 230, 285)]
    assert boxes(layout, top, 67, 16) == [db.Box(145, 200, 315, 370)]
    assert boxes(layout, top, 67, 20) == [db.Box(145, 200, 315, 370)]


def test_gds_nsdm_covers_the_hint(tmp_path):
    layout, top = read_gds(write_gds(tiny(), tmp_path))
    nsdm = region(layout, top, 93, 44)
    assert (db.Region(db.Box(0, 0, 460, 600)) - nsdm).is_empty()


def test_gds_nwell_and_diffusion(tmp_path):
    layout, top = read_gds(write_gds(tiny(), tmp_path))
    assert boxes(layout, top, 64, 20) == [db.Box(-190, 600, 650, 1190)]
    assert boxes(layout, top, 65, 20) == [db.Box(135, 100, 325, 520)]


def test_gds_well_labels(tmp_path):
    cell = tiny()
    cell.label("nwell", Rect(145, 915, 315, 1085), "VPB", 4, "inout", "power")
    cell.label("pwell", Rect(145, -85, 315, 85), "VNB", 3, "inout", "ground")
    layout, top = read_gds(write_gds(cell, tmp_path))
    assert texts(layout, top, 64, 5) == [("VPB", 230, 1000)]
    assert boxes(layout, top, 64, 16) == [db.Box(145, 915, 315, 1085)]
    assert texts(layout, top, 64, 59) == [("VNB", 230, 0)]
    assert boxes(layout, top, 122, 16) == [db.Box(145, -85, 315, 85)]


def test_label_without_port_has_no_pin_box():
    cell = tiny()
    cell.labels.clear()
    cell.label("li", PIN, "note")
    shapes, found = gds_shapes(cell)
    assert found == [(67, 5, "note", 230, 285)]
    assert (67, 16) not in shapes


def test_gds_shapes_diffusion_and_tap():
    cell = Layout("taps", boundary=Rect(0, 0, 920, 1000))
    cell.paint("ndiff", Rect(135, 100, 325, 520))
    cell.paint("nsd", Rect(595, 100, 785, 520))
    shapes, _ = gds_shapes(cell)
    assert shapes[(65, 20)] == [(135, 100, 325, 520)]
    assert shapes[(65, 44)] == [(595, 100, 785, 520)]


def test_gds_shapes_are_whole_nanometres():
    shapes, found = gds_shapes(tiny())
    for rects in shapes.values():
        for rect in rects:
            assert all(type(value) is int for value in rect)
    for *_, x, y in found:
        assert type(x) is int and type(y) is int
