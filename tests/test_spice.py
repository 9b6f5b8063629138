from pathlib import Path

import pytest

from portage import spice
from portage.spice import Corner, SpiceError

CASES = Path(__file__).parent / "cases"
TT = '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
SS = '[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n'


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# corners

def test_corners_of_the_central_limits():
    assert spice.corners() == [Corner("tt_025C_1v80", "tt", 1.8, 25.0), Corner("ss_100C_1v60", "ss", 1.6, 100.0)]


def test_corners_in_file_order(tmp_path):
    assert [c.name for c in spice.corners(limits(tmp_path, SS + TT))] == ["ss_100C_1v60", "tt_025C_1v80"]


def test_corners_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="limits.toml"):
        spice.corners(tmp_path / "limits.toml")


@pytest.mark.parametrize("text", ["[[corner]\nname = tt\n", "\xff\xfe", 'corner = "tt"\n'])
def test_corners_garbled(tmp_path, text):
    with pytest.raises(SpiceError, match="limits.toml"):
        spice.corners(limits(tmp_path, text))


def test_corners_none(tmp_path):
    with pytest.raises(SpiceError, match=r"no \[\[corner\]\]"):
        spice.corners(limits(tmp_path, 'kind = "cells"\n'))


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 1.6\n", "", "corner has no vdd"),
    ('name = "ss_100C_1v60"\n', "", "corner has no name"),
    ("vdd = 1.6", 'vdd = "1.6"', "vdd '1.6' is not a finite number"),
    ("vdd = 1.6", "vdd = nan", "vdd nan is not a finite number"),
    ("vdd = 1.6", "vdd = true", "vdd True is not a finite number"),
    ("vdd = 1.6", "vdd = 0", "vdd 0.0 is not above 0"),
    ("temp = 100", "temp = inf", "temp inf is not a finite number"),
    ('process = "ss"', 'process = ""', "process '' is not a plain word"),
    ('process = "ss"', "process = 1", "process 1 is not a plain word"),
    ('name = "ss_100C_1v60"', 'name = "ss "', "name 'ss ' is not a plain word"),
])
def test_bad_corner_names_file_and_line(tmp_path, old, new, message):
    # the second corner starts on line 6
    path = limits(tmp_path, TT + SS.replace(old, new))
    with pytest.raises(SpiceError, match=f"limits.toml:6: .*{message}"):
        spice.corners(path)


@pytest.mark.parametrize("order", ["tt ss tt", "ss tt tt", "tt tt ss"])
def test_repeated_corner_refused(tmp_path, order):
    text = "".join(TT if word == "tt" else SS for word in order.split())
    first = order.split().index("tt")
    second = order.split().index("tt", first + 1)
    with pytest.raises(SpiceError, match=rf"limits.toml:{5 * second + 1}: corner tt_025C_1v80 repeated "
                                         rf"\(first at .*limits.toml:{5 * first + 1}\)"):
        spice.corners(limits(tmp_path, text))


def test_repeated_corner_in_an_inline_array(tmp_path):
    text = 'corner = [{name = "tt", process = "tt", vdd = 1.8, temp = 25}, {name = "tt", process = "tt", vdd = 1.8, temp = 25}]\n'
    with pytest.raises(SpiceError, match="limits.toml: corner 2: corner tt repeated"):
        spice.corners(limits(tmp_path, text))


# subcircuit ports

def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_ports_in_order():
    assert spice.subckt_ports(CASES / "char" / "portage_inv_4.spice", "portage_inv_4") == \
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ports_over_continuation_lines(tmp_path):
    text = "* title\n.SUBCKT inv A VGND\n* a comment between\n+ VNB VPB\n+ VPWR Y PARAMS: w=1\n.ends\n"
    assert spice.subckt_ports(netlist(tmp_path, text), "inv") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_other_subckt_is_not_taken(tmp_path):
    text = ".subckt inv_2 A Y\n.ends\n.subckt inv A B Y\n.ends\n"
    assert spice.subckt_ports(netlist(tmp_path, text), "inv") == ["A", "B", "Y"]


@pytest.mark.parametrize("text, message", [
    (".subckt inv_2 A Y\n.ends\n", "cell.spice: no .subckt inv$"),
    ("", "cell.spice: no .subckt inv$"),
    (".subckt inv A Y\n.ends\n.subckt inv A Y\n.ends\n", r"cell.spice:3: second .subckt inv \(first at line 1\)"),
    (".subckt\n", "cell.spice:1: .subckt without a name"),
    ("* title\n.subckt inv\n.ends\n", "cell.spice:2: .subckt inv has no ports"),
    (".subckt inv A Y\n+ A\n.ends\n", "cell.spice:1: .subckt inv names port A twice"),
    ("+ A Y\n.subckt inv A Y\n", "cell.spice:1: a continuation line with nothing to continue"),
])
def test_bad_netlist_names_file_and_line(tmp_path, text, message):
    with pytest.raises(SpiceError, match=message):
        spice.subckt_ports(netlist(tmp_path, text), "inv")


def test_missing_and_binary_netlists(tmp_path):
    with pytest.raises(SpiceError, match="absent.spice"):
        spice.subckt_ports(tmp_path / "absent.spice", "inv")
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(SpiceError, match="binary.spice"):
        spice.subckt_ports(path, "inv")
