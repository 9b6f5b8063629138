from pathlib import Path

import pytest

from portage import antenna, cells, views
from portage.geometry import Rect
from portage.layout import Layout

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures" / "antenna"
CASES = Path(__file__).parent / "cases" / "antenna"
EXTRACTED = ROOT / "build" / "extracted"
# the tap cell has no devices and no signal pin
TRACED = ("portage_ebufn_8", "portage_inv_4", "portage_mux2_4", "portage_tiehi_1", "portage_tielo_1")
# Magic rounds ad and as to a few digits, so the figures agree to well inside this
AGREEMENT = 0.01


@pytest.fixture(scope="module")
def layouts():
    return {name: cells.build(name) for name in TRACED}


def signal_pins(layout):
    return [name for name, _, use in layout.ports().values() if use not in ("power", "ground")]


# hand calculations from the cells' CDL and drawn sizes

def test_gate_only_pin(layouts):
    # MN0, MN1 at w=1.3 and MP0, MP1 at w=2.0, all l=0.15
    areas = antenna.pin_areas(layouts["portage_inv_4"], "A")
    assert areas.gate == pytest.approx(2 * (1.3 + 2.0) * 0.15)
    assert areas.diffusion == 0


def test_diffusion_only_pin(layouts):
    # the outer side of MNT0 and MPT0 (w=0.42): 0.04 enclosure, 0.17 contact and 0.05 to the gate
    areas = antenna.pin_areas(layouts["portage_mux2_4"], "A0")
    assert areas.gate == 0
    assert areas.diffusion == pytest.approx(2 * 0.42 * (0.04 + 0.17 + 0.05))


def test_shared_drain_counts_once(layouts):
    # the drain strip between the two gates, 0.28 wide, over both diffusion bands (w=1.3 and 2.0)
    areas = antenna.pin_areas(layouts["portage_inv_4"], "Y")
    assert areas.gate == 0
    assert areas.diffusion == pytest.approx(0.28 * (1.3 + 2.0))


def test_pin_on_gate_and_diffusion(layouts):
    # HI is the gate of MN0 (w=0.42) and the drain of MP0, drawn from x=0.565 to the gate at 0.83
    areas = antenna.pin_areas(layouts["portage_tiehi_1"], "HI")
    assert areas.gate == pytest.approx(0.42 * 0.15)
    assert areas.diffusion == pytest.approx(0.42 * (0.83 - 0.565))


# small layouts

def transistor(layout):
    """An nfet, w=0.42 l=0.15, whose gate rises to a poly contact under li1 at x 0.29 to 0.46."""
    layout.paint("ndiff", Rect(0, 0, 300, 420))
    layout.paint("scnfet", Rect(300, 0, 450, 420), "A")
    layout.paint("ndiff", Rect(450, 0, 750, 420))
    layout.paint("poly", Rect(300, -130, 450, 0), "A")
    layout.paint("poly", Rect(300, 420, 450, 1200), "A")
    layout.paint("pc", Rect(290, 1000, 460, 1170), "A")
    layout.paint("li", Rect(290, 920, 460, 1500), "A")


def bridged(metal=True):
    """The gate's li1 reaches a second li1 piece only through met1."""
    layout = Layout("probe", boundary=Rect(0, 0, 2000, 3000))
    transistor(layout)
    layout.paint("li", Rect(1300, 1250, 1470, 2000), "A")
    if metal:
        layout.paint("mcon", Rect(290, 1300, 460, 1470), "A")
        layout.paint("mcon", Rect(1300, 1300, 1470, 1470), "A")
        layout.paint("m1", Rect(260, 1270, 1500, 1500), "A")
    return layout


def test_pin_through_li_and_met1():
    layout = bridged()
    layout.label("li", Rect(1300, 1830, 1470, 2000), "A", 1, "input")
    assert antenna.pin_areas(layout, "A") == antenna.Areas(gate=pytest.approx(0.42 * 0.15), diffusion=0)


def test_pin_labelled_on_met1():
    layout = bridged()
    layout.label("m1", Rect(800, 1300, 970, 1470), "A", 1, "input")
    assert antenna.pin_areas(layout, "A").gate == pytest.approx(0.42 * 0.15)


def test_li_without_the_met1_bridge_reaches_nothing():
    layout = bridged(metal=False)
    layout.label("li", Rect(1300, 1830, 1470, 2000), "A", 1, "input")
    with pytest.raises(antenna.AntennaError, match="probe: pin A reaches no gate and no diffusion"):
        antenna.pin_areas(layout, "A")


def test_diffusion_beside_the_gate_is_the_contacted_piece_only():
    layout = Layout("probe", boundary=Rect(0, 0, 2000, 3000))
    transistor(layout)
    layout.paint("ndc", Rect(550, 125, 720, 295), "D")
    layout.paint("li", Rect(550, 45, 720, 1600), "D")
    layout.label("li", Rect(550, 1430, 720, 1600), "D", 2, "output")
    assert antenna.pin_areas(layout, "D") == antenna.Areas(gate=0, diffusion=pytest.approx(0.3 * 0.42))


def test_smallest_gate_is_counted():
    # one grid square of channel, 0.005 by 0.005, is the least gate area above zero
    layout = Layout("probe", boundary=Rect(0, 0, 2000, 3000))
    layout.paint("ndiff", Rect(0, 0, 300, 5))
    layout.paint("scnfet", Rect(300, 0, 305, 5), "A")
    layout.paint("ndiff", Rect(305, 0, 600, 5))
    layout.paint("poly", Rect(300, 5, 305, 1000), "A")
    layout.paint("pc", Rect(290, 1000, 460, 1170), "A")
    layout.paint("li", Rect(290, 920, 460, 1250), "A")
    layout.label("li", Rect(290, 1080, 460, 1250), "A", 1, "input")
    assert antenna.pin_areas(layout, "A") == antenna.Areas(gate=pytest.approx(25e-6), diffusion=0)
    assert "ANTENNAGATEAREA 0.000025 ;" in views.lef_text(layout)


def test_label_on_no_shape():
    layout = bridged()
    layout.label("li", Rect(1600, 2400, 1770, 2570), "A", 1, "input")
    with pytest.raises(antenna.AntennaError, match="probe: pin A: label at .* lies on no li"):
        antenna.pin_areas(layout, "A")


def test_label_of_no_pin():
    with pytest.raises(antenna.AntennaError, match="probe: pin B has no label"):
        antenna.pin_areas(bridged(), "B")


def test_gate_poly_over_no_channel():
    # the poly runs past the diffusion instead of crossing it, so the net reaches poly with no gate under it
    layout = Layout("probe", boundary=Rect(0, 0, 2000, 3000))
    layout.paint("ndiff", Rect(600, 0, 900, 420))
    layout.paint("poly", Rect(300, -130, 450, 1200), "A")
    layout.paint("pc", Rect(290, 1000, 460, 1170), "A")
    layout.paint("li", Rect(290, 920, 460, 1250), "A")
    layout.label("li", Rect(290, 1080, 460, 1250), "A", 1, "input")
    with pytest.raises(antenna.AntennaError, match="probe: pin A reaches poly but no transistor gate"):
        antenna.pin_areas(layout, "A")


@pytest.mark.parametrize("case", ["no_shape", "no_reach", "no_channel"])
def test_lef_refuses_an_untraced_pin(case):
    if case == "no_shape":
        layout = bridged()
        layout.label("li", Rect(1600, 2400, 1770, 2570), "A", 1, "input")
    elif case == "no_reach":
        layout = bridged(metal=False)
        layout.label("li", Rect(1300, 1830, 1470, 2000), "A", 1, "input")
    else:
        layout = Layout("probe", boundary=Rect(0, 0, 2000, 3000))
        layout.paint("poly", Rect(300, -130, 450, 1200), "A")
        layout.paint("pc", Rect(290, 1000, 460, 1170), "A")
        layout.paint("li", Rect(290, 920, 460, 1250), "A")
        layout.label("li", Rect(290, 1080, 460, 1250), "A", 1, "input")
    with pytest.raises(ValueError, match="probe: pin A"):
        views.lef_text(layout)


# second method: Magic's extraction

def netlist_figures(netlist, cell, pins):
    figures = antenna.extracted_areas(netlist, cell)
    return {pin: figures.get(pin, antenna.Areas(0, 0)) for pin in pins}


def assert_agree(layout, netlist):
    pins = signal_pins(layout)
    assert pins
    extracted = netlist_figures(netlist, layout.name, pins)
    trace = antenna.Trace(layout)
    for pin in pins:
        traced = trace.pin_areas(pin)
        for what in ("gate", "diffusion"):
            ours, theirs = getattr(traced, what), getattr(extracted[pin], what)
            assert ours == pytest.approx(theirs, rel=AGREEMENT, abs=1e-9), f"{layout.name} {pin} {what}"


def test_fixture_agrees_with_the_layout(layouts):
    assert_agree(layouts["portage_mux2_4"], FIXTURES / "portage_mux2_4.spice")


@pytest.mark.parametrize("name", TRACED)
def test_build_extraction_agrees_with_the_layout(layouts, name):
    netlist = EXTRACTED / f"{name}.spice"
    assert netlist.exists(), f"{netlist} is not built; run make lib"
    assert_agree(layouts[name], netlist)


def test_extracted_figures_of_the_fixture():
    figures = antenna.extracted_areas(FIXTURES / "portage_mux2_4.spice", "portage_mux2_4")
    assert figures["S"].gate == pytest.approx(4 * 0.42 * 0.15)
    assert figures["A0"] == antenna.Areas(gate=0, diffusion=pytest.approx(2 * 0.1092))
    assert figures["X"].diffusion == pytest.approx(0.15525 + 0.15525 + 0.2025 + 0.2025)


# the netlist reader

def test_netlist_with_a_continuation_line():
    figures = antenna.extracted_areas(CASES / "continued.spice", "probe")
    assert figures["A"] == antenna.Areas(gate=pytest.approx((0.42 + 0.84) * 0.15), diffusion=0)
    assert figures["Y"] == antenna.Areas(gate=0, diffusion=pytest.approx(0.1113 + 0.0588))
    assert figures["VGND"].diffusion == pytest.approx(0.1113 + 0.1113)


def test_netlist_missing(tmp_path):
    with pytest.raises(antenna.AntennaError, match="nokit.spice"):
        antenna.extracted_areas(tmp_path / "nokit.spice", "portage_mux2_4")


def test_netlist_without_the_cell():
    with pytest.raises(antenna.AntennaError, match="no .subckt portage_inv_4"):
        antenna.extracted_areas(FIXTURES / "portage_mux2_4.spice", "portage_inv_4")


@pytest.mark.parametrize("case, message", [
    ("no_area", "X0 has no as="),
    ("garbled_number", "ad=0.1x1 is not a number"),
    ("unknown_line", ":4: R0 is not read"),
    ("unknown_model", "model sky130_fd_pr__nokit"),
    ("unknown_parameter", "parameter m=2 is not read"),
    ("short_device", "X0 has 3 nodes"),
    ("unclosed", "not closed"),
])
def test_netlist_garbled(case, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.extracted_areas(CASES / f"{case}.spice", "probe")
