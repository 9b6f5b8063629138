import pytest

from portage import cells
from portage.geometry import Rect, Region
from portage.sky130 import layers
from portage.sky130.layers import LayerError


def box(x0, y0, x1, y1):
    return Region([Rect(x0, y0, x1, y1)])


def derive(drawn, boundary=None, hints=None):
    return layers.derive(drawn, boundary, hints or {})


# types and aliases

@pytest.mark.parametrize("name", ["mvndiff", "mvpsd", "mvnfet", "*mvndiff"])
def test_thick_oxide_types_are_refused(name):
    with pytest.raises(LayerError, match="thick-oxide"):
        layers.expand(name)


def test_unknown_type_is_refused():
    with pytest.raises(LayerError, match="nokit"):
        layers.check_type("nokit")


def test_star_takes_the_contacts_that_hold_a_type():
    assert layers.expand("*ndiff") == ["ndiff", "ndc"]
    assert layers.expand("*li") == ["li", "ndc", "pdc", "nsc", "psc", "pc", "mcon"]
    assert set(layers.expand("allpoly")) == {"poly", "pc", "scnfet", "scpfet"}


def test_deriving_from_a_thick_oxide_type_is_refused():
    with pytest.raises(LayerError):
        derive({"mvndiff": box(0, 0, 500, 500)})


# labels

def test_gate_labels_go_on_poly_not_diffusion():
    assert layers.label_layers("scnfet") == ((66, 5), (66, 16))
    assert layers.label_layers("scpfet") == ((66, 5), (66, 16))


def test_label_layers_follow_the_tech_file():
    assert layers.label_layers("li") == ((67, 5), (67, 16))
    assert layers.label_layers("m1") == ((68, 5), (68, 16))
    assert layers.label_layers("mcon") == ((68, 5), (68, 16))
    assert layers.label_layers("nwell") == ((64, 5), (64, 16))
    assert layers.label_layers("pwell") == ((64, 59), (122, 16))
    assert layers.label_layers("nsd") == ((65, 5), (65, 44))


# derived layers

def test_diffusion_and_tap_split_by_type():
    result = derive({"ndiff": box(0, 0, 500, 500), "nsd": box(1000, 0, 1500, 500)})
    assert result["DIFF"] == box(0, 0, 500, 500)
    assert result["TAP"] == box(1000, 0, 1500, 500)


def test_implant_grows_125_except_toward_the_other_kind():
    result = derive({"ndiff": box(0, 0, 500, 500), "psd": box(500, 0, 800, 500)})
    assert result["NSDM"] == box(-125, -125, 500, 625)
    assert result["PSDM"] == box(500, -125, 925, 625)


def test_implant_hint_is_or_ed():
    hint = box(-1000, -1000, 2000, 2000)
    result = derive({"ndiff": box(0, 0, 500, 500)}, hints={"NSDM": hint})
    assert result["NSDM"] == hint
    assert not result["PSDM"]


def test_single_cuts_come_out_as_drawn():
    result = derive({"ndc": box(0, 0, 170, 170), "mcon": box(500, 0, 670, 170), "pc": box(1500, 0, 1670, 170)})
    assert result["CONT"] == box(0, 0, 170, 170) | box(1500, 0, 1670, 170)
    assert result["MCON"] == box(500, 0, 670, 170)
    assert result["NPC"] == box(1400, -100, 1770, 270)


def test_stdcell_marker_from_a_transistor_or_from_the_hint():
    bound = Rect(0, 0, 460, 5440)
    with_fet = derive({"scnfet": box(100, 100, 250, 520)}, boundary=bound)
    assert with_fet["STDCELL"] == Region([bound])
    assert with_fet["BOUND"] == Region([bound])
    without = derive({"nsd": box(145, 100, 315, 500)}, boundary=bound)
    assert not without["STDCELL"]
    hinted = derive({"nsd": box(145, 100, 315, 500)}, boundary=bound, hints={"STDCELL": Region([bound])})
    assert hinted["STDCELL"] == Region([bound])


def test_pwell_cuts_nwell_mask():
    result = derive({"nwell": box(0, 0, 1000, 1000)})
    assert result["NWELL"] == box(0, 0, 1000, 1000)


# pwell read-in rule

def test_pwell_rule_grows_diffusion_outside_the_well():
    diff = box(0, 1000, 500, 2000)
    result = layers.pwell_rule(diff, Region(), box(-500, 1800, 1000, 3000), Region())
    assert result == box(-130, 870, 630, 1930)


@pytest.mark.parametrize("top, joined", [(30, True), (25, False)])
def test_pwell_rule_joins_a_label_840_away(top, joined):
    diff = box(0, 1000, 500, 2000)
    label = box(0, top - 170, 500, top)
    result = layers.pwell_rule(diff, Region(), Region(), label)
    assert (len(result.components()) == 1) is joined


# inverse derivation

def test_read_back_refuses_a_layer_it_does_not_know():
    with pytest.raises(LayerError, match="70/20"):
        layers.read_back({(70, 20): box(0, 0, 100, 100)})


def test_read_back_takes_a_plain_label_box_into_its_metal():
    read = layers.read_back({(68, 20): box(0, 0, 100, 100), (68, 5): box(100, 0, 200, 100)})
    assert read["m1"] == box(0, 0, 200, 100)


def test_read_back_refuses_a_label_box_on_diffusion_text():
    with pytest.raises(LayerError, match="65/6"):
        layers.read_back({(65, 6): box(0, 0, 100, 100)})


def test_read_back_of_a_cell_gives_its_painted_types():
    layout = cells.build("portage_inv_4")
    derived = layers.gds_layers(layout.derived())
    for label in layout.labels:
        if label.type == "pwell":
            derived[(122, 16)] = derived.get((122, 16), Region()) | Region([label.rect])
    read = layers.read_back(derived)
    painted = {name: region for name, region in layout.drawn.items() if region}
    assert set(read) == set(painted)
    for name in painted:
        assert read[name] == painted[name], name


def test_read_back_tells_ndiff_from_pdiff_by_implant():
    drawn = {"ndiff": box(0, 0, 500, 500), "pdiff": box(0, 3000, 500, 3500), "nwell": box(-500, 2500, 1000, 4000)}
    read = layers.read_back(layers.gds_layers(derive(drawn)))
    assert read["ndiff"] == drawn["ndiff"]
    assert read["pdiff"] == drawn["pdiff"]
