import gdstk
import pytest

from portage import cells, readback, roundtrip
from portage.gdswrite import write_gds
from portage.geometry import Rect, Region
from portage.layout import Layout
from portage.magwrite import write_mag
from portage.sky130 import layers


def magic_and_ours(layout, folder):
    mag = write_mag(layout, folder / "mag")
    ours = write_gds(layout, folder / "gds")
    theirs = roundtrip.magic_write_gds(mag, folder / "magic")
    return ours, theirs


def assert_round_trip(layout, folder, read_back=True):
    ours, theirs = magic_and_ours(layout, folder)
    comparison = roundtrip.compare(ours, theirs, layout.name)
    assert comparison.ok, comparison.report()
    if read_back:
        read = layers.read_back(readback.gds_regions(theirs, layout.name))
        painted = {key: value for key, value in layout.drawn.items() if value}
        assert readback.compare(painted, read) == {}


@pytest.mark.parametrize("name", cells.CENTRAL)
def test_cell_round_trip(name, tmp_path):
    assert_round_trip(cells.build(name), tmp_path)


def test_tap_has_no_transistor_and_keeps_its_marker(tmp_path):
    layout = cells.build("portage_tap_1")
    assert not layout.region("scnfet") and not layout.region("scpfet")
    _, theirs = magic_and_ours(layout, tmp_path)
    marker = readback.gds_regions(theirs)[(81, 4)]
    assert marker.rects() == [layout.boundary]


def test_gate_label_lands_on_poly_in_both(tmp_path):
    layout = Layout("gatelabel", boundary=Rect(0, -200, 460, 650))
    layout.paint("ndiff", Rect(0, 0, 150, 420))
    layout.paint("scnfet", Rect(150, 0, 300, 420))
    layout.paint("ndiff", Rect(300, 0, 450, 420))
    layout.paint("poly", Rect(150, -130, 300, 0))
    layout.paint("poly", Rect(150, 420, 300, 550))
    layout.label("scnfet", Rect(150, 150, 300, 270), "G")
    ours, theirs = magic_and_ours(layout, tmp_path)
    comparison = roundtrip.compare(ours, theirs)
    assert comparison.ok, comparison.report()
    assert (66, 5, "G", 225, 210) in roundtrip.labels(theirs)


def test_only_a_moved_text_fails_the_round_trip(tmp_path):
    layout = cells.build("portage_inv_4")
    ours, theirs = magic_and_ours(layout, tmp_path)
    library = gdstk.read_gds(str(ours))
    for label in library.top_level()[0].labels:
        if label.text == "Y":
            label.layer = 66
    moved = tmp_path / "moved.gds"
    library.write_gds(str(moved))
    comparison = roundtrip.compare(moved, theirs)
    assert comparison.xor == {}
    assert not comparison.ok
    assert any(text == "Y" and layer == 66 for layer, _, text, _, _ in comparison.only_first_labels)


def test_read_back_difference_is_reported(tmp_path):
    layout = cells.build("portage_inv_4")
    _, theirs = magic_and_ours(layout, tmp_path)
    read = layers.read_back(readback.gds_regions(theirs))
    painted = {key: value for key, value in layout.drawn.items() if value}
    painted["li"] = painted["li"].translated(5, 0)
    assert set(readback.compare(painted, read)) == {"li"}


# listed in signoff/pending as roundtrip:close_hole
@pytest.mark.xfail(strict=True, reason="Magic 8.3.629 leaves implant holes under cifoutput's close area open")
def test_small_implant_hole_round_trip(tmp_path):
    layout = Layout("implanthole", boundary=Rect(0, 0, 1300, 1300))
    for rect in (Rect(0, 0, 1300, 300), Rect(0, 1000, 1300, 1300), Rect(0, 300, 300, 1000), Rect(1000, 300, 1300, 1000)):
        layout.paint("ndiff", rect)
    ours, theirs = magic_and_ours(layout, tmp_path)
    comparison = roundtrip.compare(ours, theirs)
    assert comparison.ok, comparison.report()


def test_read_back_refuses_a_slanted_shape(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("slanted")
    cell.add(gdstk.Polygon([(0, 0), (1, 0), (0.5, 1)], layer=67, datatype=20))
    path = tmp_path / "slanted.gds"
    library.write_gds(str(path))
    with pytest.raises(roundtrip.RoundTripError, match="non-Manhattan"):
        readback.gds_regions(path)


# contact areas of more than one cut, painted as one rectangle each
MULTI_CUT = {
    "ndc_column": ("ndc", Rect(0, 0, 510, 1190)),
    "ndc_odd_strip": ("ndc", Rect(0, 0, 170, 1000)),
    "ndc_square": ("ndc", Rect(0, 0, 850, 850)),
    "pdc_column": ("pdc", Rect(0, 0, 510, 850)),
    "pdc_odd_strip": ("pdc", Rect(0, 0, 170, 700)),
    "pc_row": ("pc", Rect(0, 0, 850, 510)),
    "pc_odd_strip": ("pc", Rect(0, 0, 600, 170)),
    "mcon_column": ("mcon", Rect(0, 0, 530, 1250)),
    "mcon_odd_strip": ("mcon", Rect(0, 0, 170, 1000)),
}
CUT = 170
PITCH = {"ndc": 340, "pdc": 340, "pc": 340, "mcon": 360}


def grown(rect, amount):
    return Rect(rect.x0 - amount, rect.y0 - amount, rect.x1 + amount, rect.y1 + amount)


def whole_cuts(length, pitch):
    return length > CUT and (length - CUT) % pitch == 0


def multi_cut_layout(name, contact, area):
    layout = Layout(name, boundary=grown(area, 400))
    if contact in ("ndc", "pdc"):
        diffusion = grown(area, 60)
        layout.paint(layers.DRAWN[contact].residues[0], diffusion)
        if contact == "pdc":
            layout.paint("nwell", grown(diffusion, 180))
        else:
            layout.paint("pwell", layers.pwell_rule(Region([diffusion]), Region(), Region(), Region()))
    elif contact == "pc":
        layout.paint("poly", grown(area, 80))
    else:
        layout.paint("m1", grown(area, 60))

    li = grown(area, 80)
    layout.paint("li", li)
    layout.paint(contact, area)
    layout.label("li", Rect(li.x0, li.y0, li.x1, area.y0), "A", 1)
    return layout


def test_multi_cut_cases_that_read_back():
    whole = {
        name for name, (contact, area) in MULTI_CUT.items()
        if whole_cuts(area.width, PITCH[contact]) and whole_cuts(area.height, PITCH[contact])
    }
    assert whole == {"ndc_column", "ndc_square", "pdc_column", "pc_row", "mcon_column"}


@pytest.mark.parametrize("name", MULTI_CUT)
def test_multi_cut_contact_round_trip(name, tmp_path):
    contact, area = MULTI_CUT[name]
    layout = multi_cut_layout(name, contact, area)

    # magic reads a contact back from its cuts: only whole cuts, two or more each way, come back as painted
    pitch = PITCH[contact]
    assert_round_trip(layout, tmp_path, whole_cuts(area.width, pitch) and whole_cuts(area.height, pitch))


def test_plain_label_box_reads_back(tmp_path):
    layout = Layout("plainlabel", boundary=Rect(-400, -400, 570, 900))
    layout.paint("li", Rect(0, 0, 170, 500))
    layout.label("li", Rect(0, 0, 170, 170), "A")
    assert_round_trip(layout, tmp_path)
