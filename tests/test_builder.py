import pytest

from portage import template
from portage.builder import CONTACT, CONTACT_PITCH, PinError, RowCell, contact_span
from portage.geometry import Rect, Region


def contacts(span):
    start, end = span
    return (end - start + CONTACT_PITCH - CONTACT) // CONTACT_PITCH


# contact spans

def test_one_contact_fits_exactly():
    assert contact_span(0, 290) == (60, 230)


def test_one_grid_step_short_of_one_contact():
    with pytest.raises(ValueError, match="between 0 and 285"):
        contact_span(0, 285)


def test_two_contacts_fit_exactly():
    assert contact_span(0, 630) == (60, 570)
    assert contacts(contact_span(0, 630)) == 2


def test_one_nanometre_short_of_two_contacts():
    start, end = contact_span(0, 629)
    assert contacts((start, end)) == 1
    assert end - start == CONTACT
    assert start >= 60 and 629 - end >= 60


def test_three_contacts_and_one_step_less():
    assert contacts(contact_span(0, 970)) == 3
    assert contacts(contact_span(0, 965)) == 2


def test_span_is_centred_on_the_grid():
    start, end = contact_span(1000, 1425)
    assert (start, end) == (1125, 1295)
    assert start % 5 == 0 and end % 5 == 0


def test_span_with_a_smaller_enclosure():
    assert contact_span(0, 250, enclosure=40) == (40, 210)
    with pytest.raises(ValueError):
        contact_span(0, 245, enclosure=40)


@pytest.mark.parametrize("low, high", [(500, 0), (0, 0)])
def test_span_of_a_reversed_or_empty_band(low, high):
    with pytest.raises(ValueError):
        contact_span(low, high)


# frame

def test_three_site_frame():
    cell = RowCell("frame", 3)
    layout = cell.layout
    assert (cell.width, cell.height) == (1380, 5440)
    assert layout.boundary == Rect(0, 0, 1380, 5440)
    assert layout.net_region("metal1", "VGND") == Region([Rect(0, -480, 1380, 480)])
    assert layout.net_region("metal1", "VPWR") == Region([Rect(0, 4960, 1380, 5920)])
    assert layout.net_region("locali", "VGND") == Region([Rect(0, -170, 1380, 170)])
    assert layout.net_region("locali", "VPWR") == Region([Rect(0, 5270, 1380, 5610)])


def test_one_mcon_a_site_on_each_rail():
    layout = RowCell("frame", 3).layout
    cuts = sorted(layout.region("mcon").rects())
    expected = sorted(
        Rect(x - 85, y - 85, x + 85, y + 85) for x in (230, 690, 1150) for y in (0, 5440)
    )
    assert cuts == expected
    for rect in cuts:
        net = "VGND" if rect.y0 < 0 else "VPWR"
        assert not Region([rect]) - layout.net_region("metal1", net)


def test_nwell_of_the_frame():
    layout = RowCell("frame", 1).layout
    assert layout.region("nwell") == Region([Rect(-190, 2310, 650, 5630)])


def test_logic_implant_hints():
    hints = RowCell("frame", 2).layout.hints
    assert hints["NSDM"] == Region([Rect(0, 0, 920, 2310)])
    assert hints["PSDM"] == Region([Rect(0, 2310, 920, 5440)])
    assert hints["STDCELL"] == Region([Rect(0, 0, 920, 5440)])


def test_tap_implant_hints_come_from_the_template():
    loaded = template.load()
    nsdm = [loaded.span("implants", key) for key in ("tap_edge_nsdm", "tap_nsdm")]
    psdm = [loaded.span("implants", key) for key in ("tap_psdm", "tap_edge_psdm")]
    hints = RowCell("tap", 1, kind="tap").layout.hints
    assert hints["NSDM"] == Region([Rect(0, low, 460, high) for low, high in nsdm])
    assert hints["PSDM"] == Region([Rect(0, low, 460, high) for low, high in psdm])
    assert (nsdm, psdm) == ([(0, 380), (2690, 5060)], [(380, 1930), (5060, 5440)])


def test_every_cell_meets_each_rail_with_the_logic_implant():
    # a tap beside a logic cell in the mirrored row must not leave one implant touching itself at a corner
    for kind in ("logic", "tap"):
        hints = RowCell("frame", 1, kind=kind).layout.hints
        assert not (Region([Rect(0, 0, 460, 5)]) - hints["NSDM"])
        assert not (Region([Rect(0, 5435, 460, 5440)]) - hints["PSDM"])
        assert not (Region([Rect(0, 0, 460, 5)]) & hints["PSDM"])
        assert not (Region([Rect(0, 5435, 460, 5440)]) & hints["NSDM"])


def test_kind_outside_the_set():
    with pytest.raises(ValueError, match="nokit"):
        RowCell("frame", 1, kind="nokit")


@pytest.mark.parametrize("sites", [0, -1, 1.5, True, "3"])
def test_sites_not_a_whole_number_above_zero(sites):
    with pytest.raises(ValueError, match="sites"):
        RowCell("frame", sites)


def test_one_site_frame():
    assert RowCell("frame", 1).width == 460


# pins

def wired():
    cell = RowCell("wired", 3)
    cell.paint("li", Rect(145, 2000, 315, 3000), "A")
    cell.paint("li", Rect(605, 2000, 775, 3000), "B")
    return cell


def test_pin_on_its_own_li():
    cell = wired()
    cell.pin("A", 1, 230, 2550, "input")
    (label,) = cell.layout.labels
    assert (label.type, label.rect, label.text, label.port) == ("li", Rect(145, 2465, 315, 2635), "A", 1)


@pytest.mark.parametrize("x, y", [(235, 2550), (230, 2555), (225, 2545)])
def test_pin_off_the_track_grid(x, y):
    with pytest.raises(PinError, match="pin A .* off the track grid"):
        wired().pin("A", 1, x, y, "input")


def test_pin_on_another_nets_li():
    with pytest.raises(PinError, match="pin A .* not on its own li1"):
        wired().pin("A", 1, 690, 2550, "input")


def test_pin_on_no_li():
    with pytest.raises(PinError, match="pin A"):
        wired().pin("A", 1, 1150, 2550, "input")


def test_pin_half_on_its_li():
    cell = wired()
    cell.paint("li", Rect(1150, 2000, 1235, 3000), "C")
    with pytest.raises(PinError, match="pin C"):
        cell.pin("C", 3, 1150, 2550, "input")


# labels

def test_rail_and_body_labels():
    cell = RowCell("frame", 1)
    cell.rail_labels(vgnd_port=1, vpwr_port=2)
    cell.body_labels(vnb_port=3, vpb_port=4)
    layout = cell.finish()
    assert layout.ports() == {
        1: ("VGND", "inout", "ground"),
        2: ("VPWR", "inout", "power"),
        3: ("VNB", "inout", "ground"),
        4: ("VPB", "inout", "power"),
    }
    vnb = next(label for label in layout.labels if label.text == "VNB")
    assert vnb.type == "pwell"
    assert not Region([vnb.rect]) - layout.region("pwell")
