"""Generators that draw two fingers from one device's width refuse a schematic whose fingers differ."""

import shutil
from pathlib import Path

import pytest

from portage import build, cells

CASES = Path(__file__).parent / "cases" / "mux2"


def schematic_from(monkeypatch, tmp_path, cell, case):
    """The cell's generator, loaded from cells/, reading its schematic from a case file."""
    module = cells.generator(cell)
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / case, folder / f"{cell}.cdl")
    monkeypatch.setattr(cells, "CELLS_DIR", folder)
    return module


def gate_heights(layout, fet, columns):
    """Heights of the fet gates drawn in the given (x0, x1) columns, left to right."""
    return [
        rect.height
        for column in columns
        for rect in layout.region(fet).rects()
        if (rect.x0, rect.x1) == column
    ]


# the two transmission gates a side share one diffusion strip drawn from MNT0 and MPT0; 0.42 is the floor, so
# MNT1 and MPT1 are made narrower by widening MNT0 and MPT0
@pytest.mark.parametrize(
    "case, what, first, second",
    [
        ("mnx1_wider.cdl", "output fingers", "MNX0 (w=1.15 um)", "MNX1 (w=1.3 um)"),
        ("mnx1_narrower.cdl", "output fingers", "MNX0 (w=1.15 um)", "MNX1 (w=1 um)"),
        ("mpx1_wider.cdl", "output fingers", "MPX0 (w=1.5 um)", "MPX1 (w=1.65 um)"),
        ("mpx1_narrower.cdl", "output fingers", "MPX0 (w=1.5 um)", "MPX1 (w=1.2 um)"),
        ("mnt1_wider.cdl", "transmission gates", "MNT0 (w=0.42 um)", "MNT1 (w=0.55 um)"),
        ("mnt1_narrower.cdl", "transmission gates", "MNT0 (w=0.55 um)", "MNT1 (w=0.42 um)"),
        ("mpt1_wider.cdl", "transmission gates", "MPT0 (w=0.42 um)", "MPT1 (w=0.84 um)"),
        ("mpt1_narrower.cdl", "transmission gates", "MPT0 (w=0.84 um)", "MPT1 (w=0.42 um)"),
    ],
)
def test_mux2_pairs_of_unequal_width_are_refused(monkeypatch, tmp_path, case, what, first, second):
    module = schematic_from(monkeypatch, tmp_path, "portage_mux2_4", case)
    with pytest.raises(ValueError) as error:
        cells.layout_of(module)
    message = str(error.value)
    assert message.startswith(f"portage_mux2_4: {what} ")
    assert f"{first} and {second} differ" in message


def test_mux2_unequal_fingers_fail_the_layout_build_and_write_nothing(monkeypatch, tmp_path, capsys):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(cells.CELLS_DIR / "portage_mux2_4.py", folder)
    shutil.copy(CASES / "mnx1_wider.cdl", folder / "portage_mux2_4.cdl")
    monkeypatch.setattr(cells, "CELLS_DIR", folder)
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    assert build.main(["layout", "--cells", "portage_mux2_4"]) == 1
    error = capsys.readouterr().err
    assert "MNX0 (w=1.15 um) and MNX1 (w=1.3 um) differ" in error
    assert f"{folder / 'portage_mux2_4.cdl'} lines 15 and 16" in error
    assert not list((tmp_path / "build").rglob("*.*"))


OUTPUT_GATES = ((3160, 3310), (3590, 3740))
TRANSMISSION_GATES = ((1290, 1440), (1720, 1870))


def test_mux2_real_schematic_builds_with_its_finger_widths():
    layout = cells.build("portage_mux2_4")
    assert layout.name == "portage_mux2_4"
    assert gate_heights(layout, "scnfet", OUTPUT_GATES) == [1150, 1150]
    assert gate_heights(layout, "scpfet", OUTPUT_GATES) == [1500, 1500]
    assert gate_heights(layout, "scnfet", TRANSMISSION_GATES) == [420, 420]
    assert gate_heights(layout, "scpfet", TRANSMISSION_GATES) == [420, 420]


# portage_inv_4 draws both fingers a side from MN0 and MP0 in the same way


@pytest.mark.parametrize(
    "case, first, second",
    [
        ("inv_4_mn1_wider.cdl", "MN0 (w=1.3 um)", "MN1 (w=1.5 um)"),
        ("inv_4_mn1_narrower.cdl", "MN0 (w=1.3 um)", "MN1 (w=1.1 um)"),
        ("inv_4_mp1_wider.cdl", "MP0 (w=2 um)", "MP1 (w=2.2 um)"),
        ("inv_4_mp1_narrower.cdl", "MP0 (w=2 um)", "MP1 (w=1.8 um)"),
    ],
)
def test_inv_4_fingers_of_unequal_width_are_refused(monkeypatch, tmp_path, case, first, second):
    module = schematic_from(monkeypatch, tmp_path, "portage_inv_4", case)
    with pytest.raises(ValueError) as error:
        cells.layout_of(module)
    message = str(error.value)
    assert message.startswith("portage_inv_4: fingers ")
    assert f"{first} and {second} differ" in message


def test_inv_4_real_schematic_builds_with_its_finger_widths():
    layout = cells.build("portage_inv_4")
    gates = ((400, 550), (830, 980))
    assert gate_heights(layout, "scnfet", gates) == [1300, 1300]
    assert gate_heights(layout, "scpfet", gates) == [2000, 2000]
