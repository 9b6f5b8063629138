import pytest

from portage import units
from portage.geometry import Rect, Region
from portage.layout import Layout
from portage.sky130.layers import LayerError


def layout():
    return Layout("sample", boundary=Rect(0, 0, 920, 1360))


def snapshot(cell):
    return dict(cell.drawn), dict(cell.nets)


# drawn types

@pytest.mark.parametrize("name", ["mvndiff", "mvpdc", "*mvndiff"])
def test_thick_oxide_type_is_refused(name):
    with pytest.raises(LayerError, match="thick-oxide"):
        layout().paint(name, Rect(0, 0, 100, 100))


def test_unknown_type_is_refused():
    with pytest.raises(LayerError, match="nokit"):
        layout().paint("nokit", Rect(0, 0, 100, 100))


def test_unknown_type_has_no_region():
    with pytest.raises(LayerError):
        layout().region("nokit")


def test_paint_keeps_net_per_plane():
    cell = layout()
    cell.paint("li", Rect(0, 0, 170, 500), "A")
    cell.paint("mcon", Rect(0, 0, 170, 170), "A")
    assert cell.net_region("locali", "A") == Region([Rect(0, 0, 170, 500)])
    assert cell.net_region("metal1", "A") == Region([Rect(0, 0, 170, 170)])
    assert not cell.net_region("locali", "B")


def test_empty_region_paints_nothing():
    cell = layout()
    cell.paint("li", Region(), "A")
    assert cell.drawn == {} and cell.nets == {}


def test_shape_that_is_not_a_rect_is_refused():
    with pytest.raises(ValueError):
        layout().paint("li", (0, 0, 100, 100))


# overlap rules

@pytest.mark.parametrize("first, second", [("poly", "ndiff"), ("ndiff", "poly")])
def test_diffusion_and_poly_may_not_overlap(first, second):
    cell = layout()
    cell.paint(first, Rect(0, 0, 300, 300))
    with pytest.raises(LayerError, match=f"{second} overlaps {first}"):
        cell.paint(second, Rect(150, 150, 450, 450))


def test_diffusion_next_to_poly_is_legal():
    cell = layout()
    cell.paint("poly", Rect(0, 0, 300, 300))
    cell.paint("ndiff", Rect(300, 0, 600, 300))
    assert cell.region("ndiff") == Region([Rect(300, 0, 600, 300)])


def test_types_on_other_planes_stack():
    cell = layout()
    cell.paint("ndiff", Rect(0, 0, 300, 300))
    cell.paint("li", Rect(0, 0, 300, 300))
    cell.paint("m1", Rect(0, 0, 300, 300))
    assert set(cell.drawn) == {"ndiff", "li", "m1"}


def test_contact_replaces_its_residues():
    cell = layout()
    cell.paint("ndiff", Rect(0, 0, 500, 500))
    cell.paint("li", Rect(0, 0, 170, 500))
    cell.paint("ndc", Rect(0, 0, 170, 170))
    assert cell.region("ndc") == Region([Rect(0, 0, 170, 170)])
    assert cell.region("ndiff") == Region([Rect(170, 0, 500, 170), Rect(0, 170, 500, 500)])
    assert cell.region("li") == Region([Rect(0, 170, 170, 500)])


def test_residue_painted_over_contact_leaves_the_contact():
    cell = layout()
    cell.paint("mcon", Rect(0, 0, 170, 170))
    cell.paint("li", Rect(0, 0, 170, 500))
    assert cell.region("mcon") == Region([Rect(0, 0, 170, 170)])
    assert cell.region("li") == Region([Rect(0, 170, 170, 500)])


def test_residue_inside_a_contact_paints_nothing():
    cell = layout()
    cell.paint("mcon", Rect(0, 0, 170, 170))
    cell.paint("li", Rect(0, 0, 170, 170), "A")
    assert "li" not in cell.drawn
    assert not cell.net_region("locali", "A")


def test_contact_over_a_foreign_type_is_refused():
    cell = layout()
    cell.paint("pdiff", Rect(0, 0, 500, 500))
    with pytest.raises(LayerError, match="ndc overlaps pdiff"):
        cell.paint("ndc", Rect(0, 0, 170, 170))


def test_contacts_on_a_shared_plane_are_refused():
    cell = layout()
    cell.paint("ndc", Rect(0, 0, 170, 170))
    with pytest.raises(LayerError, match="mcon overlaps ndc"):
        cell.paint("mcon", Rect(0, 0, 170, 170))


SIDE_BY_SIDE = {"ndiff": Rect(0, 0, 200, 500), "poly": Rect(200, 0, 400, 500)}


@pytest.mark.parametrize("order", [("ndiff", "poly"), ("poly", "ndiff")])
def test_refused_contact_changes_nothing(order):
    cell = layout()
    for name in order:
        cell.paint(name, SIDE_BY_SIDE[name])
    before = snapshot(cell)
    with pytest.raises(LayerError):
        cell.paint("ndc", Rect(100, 0, 300, 170), "A")
    assert snapshot(cell) == before


# labels and ports

def test_label_is_kept():
    cell = layout()
    cell.label("li", Rect(145, 85, 315, 255), "A", 1, "input")
    (label,) = cell.labels
    assert (label.type, label.text, label.port, label.direction, label.use) == ("li", "A", 1, "input", "signal")


def test_label_centre_off_the_grid():
    with pytest.raises(units.OffGridError, match="label A"):
        layout().label("li", Rect(0, 0, 175, 170), "A", 1, "input")


def test_label_centre_off_the_grid_in_y():
    with pytest.raises(units.OffGridError, match="label A"):
        layout().label("li", Rect(0, 0, 170, 175), "A", 1, "input")


def test_label_on_an_unknown_type():
    with pytest.raises(LayerError):
        layout().label("nokit", Rect(0, 0, 170, 170), "A")


@pytest.mark.parametrize("direction", ["in", "INPUT", "", None])
def test_label_direction_outside_the_set(direction):
    with pytest.raises(ValueError, match="direction"):
        layout().label("li", Rect(0, 0, 170, 170), "A", 1, direction)


@pytest.mark.parametrize("use", ["analog", "SIGNAL", "", None])
def test_label_use_outside_the_set(use):
    with pytest.raises(ValueError, match="use"):
        layout().label("li", Rect(0, 0, 170, 170), "A", 1, "input", use)


@pytest.mark.parametrize("direction", ["input", "output", "inout", "tristate"])
def test_every_direction_is_accepted(direction):
    layout().label("li", Rect(0, 0, 170, 170), "A", 1, direction)


@pytest.mark.parametrize("use", ["signal", "power", "ground", "clock"])
def test_every_use_is_accepted(use):
    layout().label("li", Rect(0, 0, 170, 170), "A", 1, "inout", use)


def test_ports_by_index():
    cell = layout()
    cell.label("li", Rect(0, 0, 170, 170), "Y", 2, "output")
    cell.label("li", Rect(0, 340, 170, 510), "A", 1, "input")
    cell.label("li", Rect(0, 680, 170, 850), "A", 1, "input")
    cell.label("li", Rect(340, 0, 510, 170), "note")
    assert cell.ports() == {1: ("A", "input", "signal"), 2: ("Y", "output", "signal")}


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_one_index_with_two_names(names):
    cell = layout()
    cell.label("li", Rect(0, 0, 170, 170), names[0], 1, "input")
    cell.label("li", Rect(0, 340, 170, 510), names[1], 1, "input")
    with pytest.raises(ValueError, match="port 1"):
        cell.ports()


def test_one_index_with_two_directions():
    cell = layout()
    cell.label("li", Rect(0, 0, 170, 170), "A", 1, "input")
    cell.label("li", Rect(0, 340, 170, 510), "A", 1, "output")
    with pytest.raises(ValueError, match="port 1"):
        cell.ports()


@pytest.mark.parametrize("indices", [(1, 2), (2, 1)])
def test_one_name_with_two_indices(indices):
    cell = layout()
    cell.label("li", Rect(0, 0, 170, 170), "A", indices[0], "input")
    cell.label("li", Rect(0, 340, 170, 510), "A", indices[1], "input")
    with pytest.raises(ValueError, match="A is port"):
        cell.ports()


# hints and units

def test_hints_accumulate():
    cell = layout()
    cell.hint("NSDM", Rect(0, 0, 460, 600))
    cell.hint("NSDM", Rect(460, 0, 920, 600))
    assert cell.hints["NSDM"] == Region([Rect(0, 0, 920, 600)])


def test_unknown_hint_is_refused():
    with pytest.raises(LayerError, match="nokit"):
        layout().hint("nokit", Rect(0, 0, 460, 600))


def test_centimicron_layout_is_refused():
    with pytest.raises(units.UnitError, match="centimicron"):
        Layout("sample", unit=units.CENTIMICRON)


def test_micron_layout_is_refused():
    with pytest.raises(units.UnitError):
        Layout("sample", unit=units.MICRON)


def test_derived_layers_of_a_painted_layout():
    cell = layout()
    cell.paint("ndiff", Rect(135, 135, 325, 555))
    derived = cell.derived()
    assert derived["DIFF"] == Region([Rect(135, 135, 325, 555)])
    assert derived["BOUND"] == Region([Rect(0, 0, 920, 1360)])


@pytest.mark.parametrize("text", ["", "A B", "A\tB"])
def test_label_text_must_be_one_word(text):
    layout = Layout("words")
    with pytest.raises(ValueError, match="one word"):
        layout.label("li", Rect(0, 0, 170, 170), text)
