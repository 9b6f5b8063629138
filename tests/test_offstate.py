import subprocess
from pathlib import Path

import pytest

from portage import offstate, spice
from portage.offstate import EBUFN_8, LIMIT_AMPS, OffStateError, Point
from portage.spice import Corner

CASES = Path(__file__).parent / "cases" / "offstate"
ROOT = Path(__file__).parent.parent
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def point(amps, volts=0.5, level=0.0):
    return Point("tt_025C_1v80", level, volts, amps)


# sweep points

def test_points_of_each_corner():
    assert offstate.steps(1.8) == 181
    assert offstate.steps(1.6) == 161


def test_supply_off_the_step():
    with pytest.raises(OffStateError, match="1.805"):
        offstate.steps(1.805)


# limit

def test_current_at_the_limit_passes():
    assert offstate.judge([point(LIMIT_AMPS)])[0]


def test_current_just_past_the_limit_fails():
    assert not offstate.judge([point(LIMIT_AMPS * 1.001)])[0]


def test_sunk_current_just_past_the_limit_fails():
    assert not offstate.judge([point(-LIMIT_AMPS * 1.001)])[0]


def test_worst_in_either_order():
    small, large = point(2e-9, volts=0.1), point(-7e-9, volts=1.7)
    assert offstate.worst([small, large]) is large
    assert offstate.worst([large, small]) is large


def test_nothing_to_judge():
    with pytest.raises(OffStateError, match="no point"):
        offstate.judge([])


# wrdata tables

def write(tmp_path, text):
    path = tmp_path / "data0.txt"
    path.write_text(text)
    return path


def test_table_is_read(tmp_path):
    path = write(tmp_path, " 0.0e+00  1.5e-10 \n 9.0e-01 -2.0e-10 \n 1.8e+00  3.0e-11 \n")
    points = offstate.read_sweep(path, "tt", 0.0, 1.8, step=0.9)
    assert [(p.output_volts, p.amps) for p in points] == [(0.0, 1.5e-10), (0.9, -2.0e-10), (1.8, 3.0e-11)]


@pytest.mark.parametrize("text, message", [
    (" 0.0e+00  1.5e-10 \n 9.0e-01 -2.0e-10 \n", "2 points, 3 expected"),
    (" 0.0e+00  1.5e-10 \n 9.0e-01 oops \n 1.8e+00  3.0e-11 \n", ":2: cannot read"),
    (" 0.0e+00  1.5e-10 4.0\n", ":1: cannot read"),
    (" 0.0e+00  nan \n", "not a finite number"),
    (" 0.0e+00  1.5e-10 \n 9.0e-01 -2.0e-10 \n 1.8e+00  3.0e-11 \n 2.7e+00  3.0e-11 \n", "4 points, 3 expected"),
    (" 0.0e+00  1.5e-10 \n 9.0e-01 -2.0e-10 \n 1.6e+00  3.0e-11 \n", ":3: output at 1.6 V where the sweep is at 1.800 V"),
], ids=["short", "garbled", "third_column", "nan", "long", "off_the_sweep"])
def test_bad_table(tmp_path, text, message):
    with pytest.raises(OffStateError, match=message):
        offstate.read_sweep(write(tmp_path, text), "tt", 0.0, 1.8, step=0.9)


def test_table_missing(tmp_path):
    with pytest.raises(OffStateError, match="data0.txt"):
        offstate.read_sweep(tmp_path / "data0.txt", "tt", 0.0, 1.8)


# deck

def test_port_without_a_bias(tmp_path):
    with pytest.raises(OffStateError, match="port EXTRA has no bias"):
        offstate.deck(EBUFN_8, tmp_path / "cell.spice", TT, ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z", "EXTRA"], tmp_path)


def test_netlist_without_the_output(tmp_path):
    with pytest.raises(OffStateError, match="no port Z"):
        offstate.deck(EBUFN_8, tmp_path / "cell.spice", TT, ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR"], tmp_path)


# ngspice runs

def test_resistor_gives_the_hand_current(tmp_path):
    # 1 Mohm from Z to ground sinks 1.8 uA at Z = 1.8 V, so the pin's current is -1.8 uA
    points = offstate.simulate(EBUFN_8, CASES / "resistor_ebufn_8.spice", TT, tmp_path)
    passed, worst = offstate.judge(points)
    assert not passed
    assert worst.output_volts == pytest.approx(1.8)
    assert worst.amps == pytest.approx(-1.8e-6, rel=1e-6)
    middle = next(p for p in points if p.data_level == 0.0 and p.output_volts == pytest.approx(0.9))
    assert middle.amps == pytest.approx(-0.9e-6, rel=1e-6)


def test_ungated_pull_down_fails(tmp_path):
    passed, worst = offstate.judge(offstate.simulate(EBUFN_8, CASES / "leaky_ebufn_8.spice", TT, tmp_path))
    assert not passed
    assert (worst.data_level, worst.output_volts) == (0.0, pytest.approx(1.8))
    assert worst.amps < -1e-4


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda corner: corner.name)
def test_schematic_is_off(tmp_path, corner):
    passed, worst = offstate.judge(offstate.simulate(EBUFN_8, CASES / "portage_ebufn_8.spice", corner, tmp_path))
    assert passed, worst


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OffStateError, match="ngspice"):
        offstate.simulate(EBUFN_8, CASES / "resistor_ebufn_8.spice", TT, tmp_path)


def test_simulator_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt portage_ebufn_8 A TE_B VGND VNB VPB VPWR Z\nXN Z A VGND VNB no_such_model w=1 l=0.15\n.ends\n")
    with pytest.raises(OffStateError):
        offstate.simulate(EBUFN_8, netlist, TT, tmp_path / "run")


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run(["signoff", "extract", "signoff/central.toml", EBUFN_8.cell], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "extracted" / f"{EBUFN_8.cell}.spice"


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda corner: corner.name)
def test_extracted_cell_is_off(tmp_path, extracted, corner):
    passed, worst = offstate.judge(offstate.simulate(EBUFN_8, extracted, corner, tmp_path))
    assert passed, worst


# bad input at the command line

def test_netlist_without_the_subckt(tmp_path):
    with pytest.raises(OffStateError, match="portage_inv_4.cdl: no .subckt portage_ebufn_8"):
        offstate.simulate(EBUFN_8, ROOT / "cells" / "portage_inv_4.cdl", TT, tmp_path)


def test_work_folder_under_a_file(tmp_path, capsys):
    plain = tmp_path / "plain"
    plain.write_text("")
    status = offstate.main(["--netlist", str(CASES / "resistor_ebufn_8.spice"), "--work", str(plain / "work")])
    error = capsys.readouterr().err
    assert status == 1
    assert f"work folder {plain / 'work'}" in error and "Not a directory" in error
    assert "Traceback" not in error
