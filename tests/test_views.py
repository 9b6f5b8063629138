import re

import pytest

from portage import cells, views
from portage.geometry import Rect, Region
from portage.layout import Layout
from portage.sky130.layers import DRAWN

PLANES = {"li1": "locali", "met1": "metal1"}


@pytest.fixture(scope="module")
def inverter():
    return cells.build("portage_inv_4")


@pytest.fixture(scope="module")
def inverter_lef(inverter):
    return views.lef_text(inverter)


def nanometres(text):
    return round(float(text) * 1000)


def parse_lef(text):
    """{pin name or OBS: {"direction", "use", "shape", "layers": {layer: [Rect]}}} of one macro."""
    blocks = {}
    name = None
    layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("PIN", "OBS"):
            name = words[1] if words[0] == "PIN" else "OBS"
            blocks[name] = {"direction": None, "use": None, "shape": None, "layers": {}}
            continue
        if name is None:
            continue
        block = blocks[name]
        if words == ["END", name] or (name == "OBS" and words == ["END"]):
            name = None
        elif words[0] == "DIRECTION":
            block["direction"] = " ".join(words[1:-1])
        elif words[0] in ("USE", "SHAPE"):
            block[words[0].lower()] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
            block["layers"].setdefault(layer, [])
        elif words[0] == "RECT":
            assert words[-1] == ";", line
            block["layers"][layer].append(Rect(*(nanometres(value) for value in words[1:5])))
    assert name is None, f"{name} is not closed"
    return blocks


def statement(text, keyword):
    found = [line.strip() for line in text.splitlines() if line.strip().startswith(keyword + " ")]
    assert len(found) == 1, found
    return found[0]


# cell lef

def test_macro_size_and_site(inverter_lef):
    assert statement(inverter_lef, "SIZE") == "SIZE 1.380 BY 5.440 ;"
    assert statement(inverter_lef, "SITE") == "SITE portage_tall ;"
    assert statement(inverter_lef, "MACRO") == "MACRO portage_inv_4"
    assert statement(inverter_lef, "CLASS") == "CLASS CORE ;"
    assert inverter_lef.rstrip().endswith("END portage_inv_4\nEND LIBRARY")


def test_signal_pins_on_li_cover_their_labels(inverter, inverter_lef):
    blocks = parse_lef(inverter_lef)
    for name, direction in (("A", "INPUT"), ("Y", "OUTPUT")):
        pin = blocks[name]
        assert list(pin["layers"]) == ["li1"]
        assert (pin["direction"], pin["use"], pin["shape"]) == (direction, "SIGNAL", None)
        (label,) = [item for item in inverter.labels if item.text == name]
        assert label.type == "li"
        assert not Region([label.rect]) - Region(pin["layers"]["li1"])


def test_rail_pins_on_met1(inverter_lef):
    blocks = parse_lef(inverter_lef)
    assert blocks["VGND"]["layers"] == {"met1": [Rect(0, -480, 1380, 480)]}
    assert blocks["VPWR"]["layers"] == {"met1": [Rect(0, 4960, 1380, 5920)]}
    assert (blocks["VGND"]["use"], blocks["VGND"]["shape"]) == ("GROUND", "ABUTMENT")
    assert (blocks["VPWR"]["use"], blocks["VPWR"]["shape"]) == ("POWER", "ABUTMENT")


def test_body_pins_on_the_wells(inverter, inverter_lef):
    blocks = parse_lef(inverter_lef)
    assert list(blocks["VPB"]["layers"]) == ["nwell"]
    assert list(blocks["VNB"]["layers"]) == ["pwell"]
    assert Region(blocks["VPB"]["layers"]["nwell"]) == inverter.region("nwell")
    assert Region(blocks["VNB"]["layers"]["pwell"]) == inverter.region("pwell")
    assert blocks["VPB"]["shape"] is None and blocks["VNB"]["shape"] is None


def test_pins_in_port_order(inverter_lef):
    names = [line.split()[1] for line in inverter_lef.splitlines() if line.strip().startswith("PIN ")]
    assert names == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("lef_layer", ["li1", "met1"])
def test_every_metal_shape_is_under_a_pin_or_obstruction(inverter, inverter_lef, lef_layer):
    plane = PLANES[lef_layer]
    metal = Region()
    for name, region in inverter.drawn.items():
        if plane in DRAWN[name].planes:
            metal = metal | region
    assert metal

    listed = Region()
    for block in parse_lef(inverter_lef).values():
        listed = listed | Region(block["layers"].get(lef_layer, []))
    assert not metal - listed


def test_obstructions_do_not_repeat_pins(inverter_lef):
    blocks = parse_lef(inverter_lef)
    for lef_layer in ("li1", "met1"):
        obstruction = Region(blocks.get("OBS", {"layers": {}})["layers"].get(lef_layer, []))
        for name, block in blocks.items():
            if name != "OBS":
                assert not obstruction & Region(block["layers"].get(lef_layer, []))


def pin_lines(text, name):
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(f"PIN {name}")
    return lines[start + 1:lines.index("PORT", start)]


def test_antenna_areas_of_the_inverter(inverter_lef):
    assert pin_lines(inverter_lef, "A") == ["DIRECTION INPUT ;", "USE SIGNAL ;", "ANTENNAGATEAREA 0.990000 ;"]
    assert pin_lines(inverter_lef, "Y") == ["DIRECTION OUTPUT ;", "USE SIGNAL ;", "ANTENNADIFFAREA 0.924000 ;"]
    for name in ("VGND", "VNB", "VPB", "VPWR"):
        assert not [line for line in pin_lines(inverter_lef, name) if line.startswith("ANTENNA")]


def test_antenna_areas_of_a_pin_on_gate_and_diffusion():
    text = views.lef_text(cells.build("portage_tiehi_1"))
    assert pin_lines(text, "HI")[2:] == ["ANTENNAGATEAREA 0.063000 ;", "ANTENNADIFFAREA 0.111300 ;"]


def test_tap_cell_class():
    module = cells.generator("portage_tap_1")
    text = views.lef_text(module.build(), module.LEF_CLASS)
    assert statement(text, "CLASS") == "CLASS CORE WELLTAP ;"
    assert statement(text, "SIZE") == "SIZE 0.460 BY 5.440 ;"


def gate(layout, net):
    """An nfet under the li1 pad at x 0.145 to 0.315, y 0.2 to 0.37, through a poly contact."""
    layout.paint("ndiff", Rect(0, 600, 160, 900))
    layout.paint("scnfet", Rect(160, 600, 310, 900), net)
    layout.paint("ndiff", Rect(310, 600, 460, 900))
    layout.paint("poly", Rect(160, 200, 310, 600), net)
    layout.paint("pc", Rect(145, 200, 315, 370), net)


def sample(boundary=Rect(0, 0, 460, 1000)):
    layout = Layout("sample", boundary=boundary)
    layout.paint("li", Rect(145, 200, 315, 370), "A")
    gate(layout, "A")
    layout.label("li", Rect(145, 200, 315, 370), "A", 1, "input")
    return layout


def test_port_without_metal():
    layout = sample()
    layout.label("li", Rect(145, 540, 315, 710), "B", 2, "input")
    with pytest.raises(ValueError, match="pin B has no metal"):
        views.lef_text(layout)


def test_power_port_without_rail():
    layout = sample()
    layout.paint("li", Rect(0, -170, 460, 170), "VGND")
    layout.label("li", Rect(145, -85, 315, 85), "VGND", 2, "inout", "ground")
    with pytest.raises(ValueError, match="pin VGND has no metal"):
        views.lef_text(layout)


def test_macro_without_boundary():
    layout = sample()
    layout.boundary = None
    with pytest.raises(ValueError, match="no boundary"):
        views.lef_text(layout)


@pytest.mark.parametrize("boundary", [Rect(5, 0, 460, 1000), Rect(0, -5, 460, 1000)])
def test_macro_boundary_off_the_origin(boundary):
    with pytest.raises(ValueError, match="origin"):
        views.lef_text(sample(boundary))


def test_macro_boundary_at_the_origin():
    text = views.lef_text(sample())
    assert statement(text, "SIZE") == "SIZE 0.460 BY 1.000 ;"
    assert statement(text, "ORIGIN") == "ORIGIN 0.000 0.000 ;"


def test_tristate_direction():
    layout = Layout("sample", boundary=Rect(0, 0, 460, 1000))
    layout.paint("li", Rect(145, 200, 315, 370), "Z")
    gate(layout, "Z")
    layout.label("li", Rect(145, 200, 315, 370), "Z", 1, "tristate")
    assert statement(views.lef_text(layout), "DIRECTION") == "DIRECTION OUTPUT TRISTATE ;"


def test_microns():
    assert [views.microns(value) for value in (0, 5, -480, 5440, 1380)] == ["0.000", "0.005", "-0.480", "5.440", "1.380"]


# site lef

def test_site_lef():
    text = views.site_lef_text()
    assert statement(text, "SITE") == "SITE portage_tall"
    assert statement(text, "SIZE") == "SIZE 0.460 BY 5.440 ;"
    assert statement(text, "SYMMETRY") == "SYMMETRY Y ;"
    assert statement(text, "CLASS") == "CLASS CORE ;"


# generator lines

def test_first_lines_name_the_generator(inverter_lef):
    verilog = views.verilog_text("portage_inv_4", ["A", "Y"], {"A": "input", "Y": "output"}, ["assign Y = ~A;"])
    for text, marker in ((inverter_lef, "#"), (views.site_lef_text(), "#"), (verilog, "//")):
        first = text.splitlines()[0]
        assert first.startswith(f"{marker} generated by portage/views.py"), first


# verilog

def test_verilog_of_the_inverter():
    module = cells.generator("portage_inv_4")
    ports = list(cells.schematic("portage_inv_4").subckt.ports)
    text = views.verilog_text("portage_inv_4", ports, module.DIRECTIONS, module.MODEL)
    assert f"module portage_inv_4 ({', '.join(ports)});" in text
    assert "  input A;" in text and "  output Y;" in text and "  inout VPWR;" in text
    assert "  assign Y = ~A;" in text
    assert re.search(r"endmodule\n`endcelldefine\n$", text)


def test_verilog_port_without_direction():
    with pytest.raises(ValueError, match="port Y"):
        views.verilog_text("sample", ["A", "Y"], {"A": "input"}, [])


def test_verilog_direction_outside_the_set():
    with pytest.raises(ValueError, match="nokit"):
        views.verilog_text("sample", ["A"], {"A": "nokit"}, [])
