"""The energy check: its switched-charge estimate, the booking of each net to a supply, its log reader, a hand
calculation for portage_inv_4, and one run of the bench at tt."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from portage import energy_check as ec
from tests.test_modelcard import kit_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "energy_check"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "energy_check"
VDD = 1.8
CORNER = "tt_025C_1v80"

# showmod at tt_025C_1v80 on the kit's sky130A models (tests/cases/energy_check/showmod_tt.log), for the bins of
# portage_inv_4's devices: nfet_01v8 w=1.3 l=0.15 and pfet_01v8 w=2 l=0.15
SIZE_FREE = {"xl": 0.0, "xw": 0.0, "dwc": 0.0, "dwj": 0.0, "llc": 0.0, "lwc": 0.0, "lwlc": 0.0, "lln": 1.0,
             "lwn": 1.0, "wlc": 0.0, "wwc": 0.0, "wwlc": 0.0, "wln": 1.0, "wwn": 1.0, "permod": 1.0, "epsrox": 3.9,
             "tnom": 303.15}
NFET_CARD = SIZE_FREE | {
    "toxe": 4.148e-09, "cgso": 2.44907e-10, "cgdo": 2.44907e-10, "cgbo": 1e-13, "cf": 1.4067e-12, "dlc": 9.87908e-09,
    "cjs": 0.00135, "cjd": 0.00135, "cjsws": 3.67354e-11, "cjswd": 3.67354e-11, "cjswgs": 2.38233e-10,
    "cjswgd": 2.38233e-10, "mjs": 0.44, "mjd": 0.44, "mjsws": 0.0009, "mjswd": 0.0009, "mjswgs": 0.8, "mjswgd": 0.8,
    "pbs": 0.729, "pbd": 0.729, "pbsws": 0.2, "pbswd": 0.2, "pbswgs": 0.95578, "pbswgd": 0.95578,
    "tcj": 0.000792, "tcjsw": 1e-05, "tcjswg": 0.0, "tpb": 0.0012287, "tpbsw": 0.0, "tpbswg": 0.0}
PFET_CARD = SIZE_FREE | {
    "toxe": 4.23e-09, "cgso": 5.24893e-11, "cgdo": 5.24893e-11, "cgbo": 0.0, "cf": 1.2e-11, "dlc": -3e-09,
    "cjs": 0.0007408, "cjd": 0.0007408, "cjsws": 9.92614e-11, "cjswd": 9.92614e-11, "cjswgs": 2.40056e-10,
    "cjswgd": 2.40056e-10, "mjs": 0.34629, "mjd": 0.34629, "mjsws": 0.29781, "mjswd": 0.29781, "mjswgs": 0.9274,
    "mjswgd": 0.9274, "pbs": 0.6587, "pbd": 0.6587, "pbsws": 0.7418, "pbswd": 0.7418, "pbswgs": 1.4338,
    "pbswgd": 1.4338, "tcj": 0.0012407, "tcjsw": 0.00037357, "tcjswg": 2e-12, "tpb": 0.0020386, "tpbsw": 0.001246,
    "tpbswg": 0.0}
CARDS = {("sky130_fd_pr__nfet_01v8", 1.3, 0.15): NFET_CARD, ("sky130_fd_pr__pfet_01v8", 2.0, 0.15): PFET_CARD}

# four times the pin capacitance that the bench measured at tt, 9.208 fF
LOAD = 36.832e-15
INV_DECK = """* portage_inv_4 with its pin on a driver's supply
vcell vdd 0 1.8
vdrive drv 0 1.8
xinv a 0 0 vdd vdd y portage_inv_4
cload y 0 {load}
"""
# the output rises after the first edge and falls after the second
INV_LEVELS = {"a": (0.0, VDD), "y": (VDD, 0.0), "vdd": (VDD, VDD), "drv": (VDD, VDD)}
INV_BOOKED = {"a": "vdrive", "y": "vcell"}


def circuit_of(deck, netlist_text):
    subckts, _ = ec.read_circuit(netlist_text, "netlist")
    local, top = ec.read_circuit(deck, "deck", known=subckts, top=True)
    return ec.flatten(top, subckts | local)


def inv_4_terms(netlist_text=None, load=LOAD):
    netlist_text = netlist_text or (FIXTURES / "portage_inv_4.spice").read_text()
    circuit = circuit_of(INV_DECK.format(load=load), netlist_text)
    return ec.circuit_terms(circuit, CARDS, 25.0, f"portage_inv_4 at {CORNER}:")


# item 2: the hand calculation

# A against nets that hold still: channels 2 x 1.40953 fF (nfet, W 1.3 um by Leff 0.15 - 2 x 0.00988 um at
# Cox 3.9 eps0 / 4.148 nm) and 2 x 2.54699 fF (pfet, 2 um by 0.156 um at 4.23 nm), source overlaps 2 x 0.32021 fF
# ((cgso + cf) W) and 2 x 0.12898 fF, wires Cw0 to Cw3 0.49415 fF; 9.30552 fF, charged once from the driver
HAND_A = 9.30552e-15 * VDD * VDD
# A against Y, switching apart: drain overlaps 2 x 0.32021 and 2 x 0.12898 fF and Cw4 0.11881 fF, 1.01718 fF, charged
# from both supplies across twice the swing
HAND_A_Y = 2 * 1.01718e-15 * 2 * VDD * VDD
# Y against nets that hold still: Cw8, Cw11, Cw13 and Cw14, 0.55105 fF, and the load
HAND_Y = (0.55105e-15 + LOAD) * VDD * VDD
# Y's drains from 0 to 1.8 V of reverse bias at 25 C, 5 K under tnom, as depletion charge
# C0 pb / (1 - mj) ((1 + V / pb)^(1 - mj) - 1) with cj (1 + tcj dT) and pb - tpb dT:
# nfet area 0.364 um2 0.64266 fC, sidewall 3.16 - 2.6 um 0.03698 fC, gate edge 2.6 um 0.69824 fC;
# pfet area 0.56 um2 0.56877 fC, sidewall 4.56 - 4 um 0.08066 fC, gate edge 4 um 1.15349 fC
HAND_JUNCTIONS = (0.64266 + 0.03698 + 0.69824 + 0.56877 + 0.08066 + 1.15349) * 1e-15 * VDD
HAND = HAND_A + HAND_A_Y + HAND_Y + HAND_JUNCTIONS
HAND_DRIVER = HAND_A + HAND_A_Y / 2
# the hand figures carry five digits; a missed net moves the estimate by at least a fifth (A), and the gate edge
# counted twice in the sidewall by 0.3 %
HAND_TOLERANCE = 0.001


def test_hand_calculation_of_inv_4():
    energies, toggles = ec.estimate(inv_4_terms(), INV_LEVELS, INV_BOOKED, VDD)
    assert set(toggles) == {"a", "y"}
    assert sum(energies.values()) == pytest.approx(HAND, rel=HAND_TOLERANCE, abs=0)
    assert energies["vdrive"] == pytest.approx(HAND_DRIVER, rel=HAND_TOLERANCE, abs=0)
    assert HAND == pytest.approx(170.18e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("change", ["a held", "y held", "a on no supply", "twice", "half"])
def test_hand_tolerance_fails_a_missed_net_and_a_factor_of_two(change):
    levels, booked, scale = dict(INV_LEVELS), dict(INV_BOOKED), 1.0
    if change.endswith("held"):
        net = change.split()[0]
        levels[net] = (levels[net][0], levels[net][0])
    elif change == "a on no supply":
        del booked["a"]
    else:
        scale = 2.0 if change == "twice" else 0.5
    energies, _ = ec.estimate(inv_4_terms(), levels, booked, VDD)
    assert scale * sum(energies.values()) != pytest.approx(HAND, rel=HAND_TOLERANCE, abs=0)
    assert min(HAND_A + HAND_A_Y / 2, HAND - HAND_A) / HAND > 10 * HAND_TOLERANCE


# the estimate


def test_net_switching_against_its_neighbour_counts_twice_with_twice_the_swing():
    c = 1e-15
    apart = {"a": (VDD, 0.0), "b": (0.0, VDD)}
    for term in (ec.Term("cw", "a", "b", c), ec.Term("cw", "b", "a", c)):
        energies, _ = ec.estimate([term], apart, {"a": "va", "b": "vb"}, VDD)
        assert energies == pytest.approx({"va": 2 * c * VDD * VDD, "vb": 2 * c * VDD * VDD}, abs=0)
        # the far side on an ideal source, as the kit inverter's input: only the near supply draws
        energies, _ = ec.estimate([term], apart, {"a": "va"}, VDD)
        assert energies == pytest.approx({"va": 2 * c * VDD * VDD}, abs=0)
        energies, _ = ec.estimate([term], {"a": (VDD, 0.0), "b": (VDD, 0.0)}, {"a": "va", "b": "vb"}, VDD)
        assert sum(energies.values()) < 1e-9 * c * VDD * VDD
        for held in (0.0, VDD):
            energies, _ = ec.estimate([term], {"a": (VDD, 0.0), "b": (held, held)}, {"a": "va", "b": "vb"}, VDD)
            assert energies == pytest.approx({"va": c * VDD * VDD}, abs=0)


def test_a_net_toggles_just_past_a_tenth_of_vdd():
    term = ec.Term("cw", "a", "0", 1e-15)
    share = ec.TOGGLE_SHARE * VDD
    energies, toggles = ec.estimate([term], {"a": (0.0, share * 0.99)}, {"a": "va"}, VDD)
    assert toggles == {} and energies == {}
    energies, toggles = ec.estimate([term], {"a": (0.0, share * 1.01)}, {"a": "va"}, VDD)
    assert set(toggles) == {"a"} and energies["va"] == pytest.approx(1e-15 * share * 1.01 * VDD, abs=0)


def test_junction_charge_is_the_depletion_charge_over_the_swing():
    # an nfet drain: reverse bias is v(drain) - v(body); a pfet drain: v(body) - v(drain)
    parts = ((1e-15, 0.7, 0.5),)
    charge = 1e-15 * 0.7 / 0.5 * ((1 + VDD / 0.7) ** 0.5 - 1)
    n = ec.Term("nd", "y", "0", junction=parts, sign=1.0)
    p = ec.Term("pd", "y", "vdd", junction=parts, sign=-1.0)
    levels = {"y": (VDD, 0.0), "vdd": (VDD, VDD)}
    for term in (n, p):
        energies, _ = ec.estimate([term], levels, {"y": "vcell"}, VDD)
        assert energies["vcell"] == pytest.approx(charge * VDD, abs=0)
    assert charge < 1e-15 * VDD


def test_a_net_of_a_term_without_a_level_fails():
    with pytest.raises(ec.EnergyCheckError, match="portage_inv_4 at tt: net xinv.muxb of cw9 has no level"):
        ec.estimate([ec.Term("cw9", "xinv.muxb", "0", 1e-15)], {}, {}, VDD, "portage_inv_4 at tt")


@pytest.mark.parametrize("old, new, message", [
    ("Cw4 A Y 1.1881e-16", "Cw4 A Y -1.1881e-16",
     r"portage_inv_4 at tt_025C_1v80: xinv.cw4: the capacitance between a and y is -1.188e-16 F"),
    ("Cw4 A Y 1.1881e-16", "Cw4 A Y nan", r"netlist:.*: cw4: 'nan' is not a number"),
    ("Cw4 A Y 1.1881e-16", "Cw4 A Y 1e999", r"netlist:.*: cw4: '1e999' is not finite"),
    ("ad=0.182 pd=1.58 as=0.3445", "ad=-0.182 pd=1.58 as=0.3445",
     r"portage_inv_4 at tt_025C_1v80: xinv.x3 drain junction: the capacitance between y and 0 is 0, -2.447e-16"),
    ("w=1.3 l=0.15\nCw0", "l=0.15\nCw0", r"netlist:7: x3 has no w"),
])
def test_a_capacitance_that_is_negative_or_not_finite_fails(old, new, message):
    text = (FIXTURES / "portage_inv_4.spice").read_text()
    assert old in text
    with pytest.raises(ec.EnergyCheckError, match=message):
        inv_4_terms(text.replace(old, new, 1))


# booking to supplies

TG_DECK = """* a pin driven from its own supply through a transmission gate onto a node that the cell restores
vcell scell 0 1.8
vdrive sdrive 0 1.8
vin in 0 pwl(0 0 1n 0 1.05n 1.8)
xdrive in 0 0 sdrive sdrive pin drive
vpin pin cellpin 0
xtg cellpin 0 scell 0 0 scell scell out tgate
"""


def tgate_circuit(deck=TG_DECK):
    return circuit_of(deck, (CASES / "tgate.spice").read_text())


def test_a_transmission_gate_node_is_booked_to_its_pins_driver():
    circuit = tgate_circuit()
    booked = ec.booking(circuit, {"vcell", "vdrive"})
    assert booked["cellpin"] == "vdrive"
    assert booked["xtg.mid"] == "vdrive"
    assert booked["out"] == "vcell"
    # the ideal edge into the driver, and the held select lines, are on no integrated supply
    assert "in" not in booked and "scell" not in booked
    # the node's coupling to the output, which switches against it, is drawn once from each supply
    terms = [ec.Term("xtg.cw0", "xtg.mid", "out", 2e-16)]
    levels = {"xtg.mid": (VDD, 0.0), "out": (0.0, VDD)}
    energies, _ = ec.estimate(terms, levels, booked, VDD)
    assert energies == pytest.approx({"vdrive": 2 * 2e-16 * VDD * VDD, "vcell": 2 * 2e-16 * VDD * VDD}, abs=0)


def test_a_net_on_two_integrated_supplies_fails():
    circuit = tgate_circuit(TG_DECK + "rshort cellpin scell 1k\n")
    with pytest.raises(ec.EnergyCheckError, match="net cellpin is charged through channels from vcell and vdrive"):
        ec.booking(circuit, {"vcell", "vdrive"})


def test_an_ammeter_joins_its_two_nets_under_the_pin_name():
    circuit = tgate_circuit()
    assert "pin" not in circuit.nets and "cellpin" in circuit.nets
    assert {device.drain for device in circuit.devices if device.name.startswith("xdrive.")} == {"cellpin"}


@pytest.mark.parametrize("line, message", [
    ("xbad in out nocell\n", "xbad names nocell, neither a subckt nor a kit device"),
    ("ebad in 0 out 0 1\n", "an element that this check does not read"),
    ("xshort cellpin 0 scell tgate\n", "xshort: 3 nodes for the 8 ports of tgate"),
    ("vbad in out 1.8\n", "source vbad drives in against out, not against ground"),
    ("cload out 0 {nothere}\n", r"cload: the capacitor's value \{nothere\} names no .param"),
])
def test_a_deck_line_that_is_not_understood_fails(line, message):
    with pytest.raises(ec.EnergyCheckError, match=message):
        tgate_circuit(TG_DECK + line)


# nets by name


def test_a_net_of_the_schematic_missing_from_the_netlist_fails():
    text = (FIXTURES / "portage_inv_4.spice").read_text().replace(" Y", " a_23_47#")
    subckts, _ = ec.read_circuit(text, "netlist")
    with pytest.raises(ec.EnergyCheckError, match=f"portage_inv_4 at {CORNER}: net y of the schematic is missing"):
        ec.schematic_nets(subckts["portage_inv_4"], CORNER)


def test_a_net_of_the_netlist_that_the_schematic_lacks_fails():
    text = (FIXTURES / "portage_inv_4.spice").read_text().replace("Cw14 VPWR Y", "Cw14 VPWR a_23_47#")
    subckts, _ = ec.read_circuit(text, "netlist")
    with pytest.raises(ec.EnergyCheckError, match=f"portage_inv_4 at {CORNER}: net a_23_47# of the netlist is not"):
        ec.schematic_nets(subckts["portage_inv_4"], CORNER)


def test_the_fixture_holds_exactly_the_schematic_nets():
    subckts, _ = ec.read_circuit((FIXTURES / "portage_inv_4.spice").read_text(), "netlist")
    ec.schematic_nets(subckts["portage_inv_4"], CORNER)


# ratios


@pytest.mark.parametrize("order", [("inv_4", "mux2_4", "ebufn_8"), ("ebufn_8", "mux2_4", "inv_4"),
                                   ("mux2_4", "ebufn_8", "inv_4")])
def test_ratio_extremes_pick_their_cell_in_any_order(order):
    values = {"inv_4": 1.21, "mux2_4": 0.93, "ebufn_8": 1.02}
    ratios = {cell: values[cell] for cell in order}
    assert ec.extremes(ratios) == (("mux2_4", 0.93), ("inv_4", 1.21))


@pytest.mark.parametrize("ratios", [{}, {"inv_4": float("nan"), "mux2_4": 1.0}, {"inv_4": 0.0},
                                    {"inv_4": float("inf")}, {"inv_4": -1.0}])
def test_ratio_extremes_refuse_no_ratio_or_a_bad_one(ratios):
    with pytest.raises(ec.EnergyCheckError):
        ec.extremes(ratios)


def test_settling_just_past_its_share_fails():
    cell = ec.CELLS[0]
    margin = ec.SETTLE_SHARE * VDD
    ec.check_settled({cell.output: (VDD - 0.99 * margin, 0.99 * margin)}, cell, VDD, CORNER)
    with pytest.raises(ec.EnergyCheckError, match=f"portage_inv_4 at {CORNER}: the output inv_y is at 1.76"):
        ec.check_settled({cell.output: (VDD - 1.01 * margin, 0.0)}, cell, VDD, CORNER)
    with pytest.raises(ec.EnergyCheckError, match="after the falling edge"):
        ec.check_settled({cell.output: (VDD, 1.01 * margin)}, cell, VDD, CORNER)


# logs


def measures(text):
    owners = {"v0_3": "portage_inv_4 net inv_y", "q_vinv": "portage_inv_4 source vinv",
              "i0_vinv": "portage_inv_4 source vinv"}
    return ec.Measures(text, CORNER, "cycle.log", owners)


def test_the_log_reader_reads_each_measure():
    read = measures((CASES / "cycle.log").read_text())
    assert read("q_vinv") == -7.6e-14
    assert read("v0_3") == 1.7999
    energy = ec.simulated(read, ec.Cell("inv_4", "portage_inv_4", "", "", 2, "", "vinv", "vinv"), VDD)
    assert energy["vinv"] == pytest.approx(-VDD * (-7.6e-14 - (-1e-11 * 4e-9 - 2e-11 * 4e-9)), abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("v0_3                =  1.799900e+00", "v0_3                =  1.79.99e+00",
     "portage_inv_4 net inv_y at tt_025C_1v80: the measure v0_3 reads '1.79.99e+00', not a number"),
    ("v0_3                =  1.799900e+00", "v0_3                =  failed",
     "portage_inv_4 net inv_y at tt_025C_1v80: line 14 of the log says: v0_3                =  failed"),
    ("q_vinv              =  -7.60000e-14 from=  1.00000e-09 to=  9.00000e-09\n", "",
     "portage_inv_4 source vinv at tt_025C_1v80: the measure q_vinv is missing from cycle.log"),
    ("run_end             =  9.000000e-09 at=  9.000000e-09\n", "",
     "cycle.log: tt_025C_1v80: the log stops before its end line run_end"),
    ("run_end             =  9.000000e-09 at=  9.000000e-09", "run_end             =  9.000000e-09 at=  9.00",
     "cycle.log: tt_025C_1v80: the end line is not whole"),
    ("i0_vinv             =  -1.000000e-11", "Error: measure  i0_vinv  : no such vector",
     "portage_inv_4 source vinv at tt_025C_1v80: line 12 of the log says: Error"),
])
def test_a_garbled_or_failed_log_fails_naming_cell_net_and_corner(old, new, message):
    text = (CASES / "cycle.log").read_text()
    assert old in text
    with pytest.raises(ec.EnergyCheckError, match=re.escape(message)):
        read = measures(text.replace(old, new, 1))
        read("v0_3")
        read("q_vinv")


# deck and bench


def test_the_long_bus_is_the_energy_benchs_own(tmp_path):
    bus = ec.bus_model()
    energy = (ROOT / "benches" / "energy.sp").read_text()
    for line in bus.splitlines():
        assert line in energy.splitlines()
    assert bus.count(".subckt longbus") == 1 and ".param csection=" in bus
    copy = tmp_path / "energy.sp"
    copy.write_text(energy.replace(".subckt longbus", ".subckt shortbus"))
    with pytest.raises(ec.EnergyCheckError, match="0 .subckt longbus, not one"):
        ec.bus_model(copy)
    copy.write_text(energy + "\n.param csection=1f\n")
    with pytest.raises(ec.EnergyCheckError, match="2 lines .param csection, not one"):
        ec.bus_model(copy)


def test_the_deck_has_a_title_and_every_field_filled():
    template = ec.DECK.read_text()
    assert template.startswith("* ")
    loads = {cell.key: 1e-15 for cell in ec.CELLS}
    deck = ec.fill(template, "header.spice", "cells.spice", ec.bus_model(), loads, [".meas tran x param='1'"])
    assert "$" not in deck and "longbus" in deck and "cinv inv_y 0 1e-15" in deck
    with pytest.raises(ec.EnergyCheckError, match="a field that is not filled: 'nothere'"):
        ec.fill(template + "$nothere\n", "h", "n", "", loads, [])


def test_main_without_its_settings_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert ec.main([]) == 1
    assert "no dir, header, netlist, corner, vdd, temp: set SIGNOFF_DIR" in capsys.readouterr().err


CENTRAL = ("portage_inv_4", "portage_mux2_4", "portage_ebufn_8")


def bench_inputs(tmp_path):
    """The cells' netlists from build/extracted and the kit inverter extracted by signoff in the same way."""
    kit = tmp_path / "kit"
    result = subprocess.run(["signoff", "extract", "signoff/portage.toml", "sky130_fd_sc_hd__inv_2", "--out",
                             str(tmp_path / "extract"), "--to", str(kit)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = tmp_path / "cells.spice"
    texts = [(ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in CENTRAL]
    netlist.write_text("".join(texts + [(kit / "sky130_fd_sc_hd__inv_2.spice").read_text()]))
    return kit_header(tmp_path), netlist


def test_bench_at_tt_on_the_extracted_netlists(tmp_path, capsys):
    header, netlist = bench_inputs(tmp_path)
    status = ec.main(["--dir", str(tmp_path / "run"), "--header", str(header), "--netlist", str(netlist),
                      "--corner", CORNER, "--vdd", "1.8", "--temp", "25"])
    out = capsys.readouterr()
    assert status == 0, out.err
    figures = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    ratios = [figures[f"{cell.key}_ratio"] for cell in ec.CELLS]
    assert figures["ratio_min"] == min(ratios) and figures["ratio_max"] == max(ratios)
    for cell in ec.CELLS:
        assert figures[f"{cell.key}_ratio"] == pytest.approx(figures[f"{cell.key}_sim_fj"] /
                                                             figures[f"{cell.key}_est_fj"], rel=1e-5)
        assert 0 < figures[f"{cell.key}_driver_est_fj"] < figures[f"{cell.key}_est_fj"]
        assert math.isfinite(figures[f"{cell.key}_cin_ff"]) and figures[f"{cell.key}_cin_ff"] > 1
    # the mux node is charged through the transmission gate from A0's driver
    table = (tmp_path / "run" / "mux2_4.nets").read_text()
    assert "xmux.mux 1.8000 vdmux" in table and "xmux.muxb 1.8000 vmux" in table


def test_bench_fails_on_a_netlist_without_a_cell(tmp_path, capsys):
    header, netlist = bench_inputs(tmp_path)
    netlist.write_text(netlist.read_text().replace("portage_mux2_4", "portage_mux2_2"))
    status = ec.main(["--dir", str(tmp_path / "run"), "--header", str(header), "--netlist", str(netlist),
                      "--corner", CORNER, "--vdd", "1.8", "--temp", "25"])
    assert status == 1
    assert f"portage_mux2_4 at {CORNER}: no .subckt in" in capsys.readouterr().err
