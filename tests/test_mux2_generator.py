"""The mux2 and inverter generators: fingers drawn from one width, and the mux2_4 floorplan's area, widths and pins."""

import copy
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from portage import build, cells, views
from portage.magwrite import write_mag

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LEF = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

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


def drawn_widths(layout):
    """Heights of the drawn gates by (fet type, gate net), sorted."""
    widths = {}
    for fet in ("scnfet", "scpfet"):
        for (plane, net), region in layout.nets.items():
            if plane != "active":
                continue
            for rect in (layout.region(fet) & region).rects():
                widths.setdefault((fet, net), []).append(rect.height)
    return {key: sorted(value) for key, value in widths.items()}


def schematic_widths(cell):
    widths = {}
    for device in cells.schematic(cell).subckt.devices:
        fet = "scnfet" if "nfet" in device.model else "scpfet"
        widths.setdefault((fet, device.gate), []).append(device.width_nm)
    return {key: sorted(value) for key, value in widths.items()}


@pytest.fixture(scope="module")
def mux2_4():
    return cells.build("portage_mux2_4")


def test_mux2_real_schematic_builds_with_every_device_at_its_width(mux2_4):
    assert mux2_4.name == "portage_mux2_4"
    assert drawn_widths(mux2_4) == schematic_widths("portage_mux2_4")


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


# the mux2_4 floorplan

def lef_area(text, macro):
    """Width times height of a macro's SIZE statement, in square microns."""
    match = re.search(rf"^MACRO {macro}\n(?:(?!^END {macro}$).*\n)*?\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.M)
    if match is None:
        pytest.fail(f"no SIZE for {macro}")
    return float(match.group(1)) * float(match.group(2))


def test_mux2_4_is_seven_sites_within_a_quarter_over_the_kit_cell(mux2_4):
    if not KIT_LEF.is_file():
        pytest.fail(f"the kit's LEF {KIT_LEF} is missing, so the area bound cannot be checked")
    ours = lef_area(views.lef_text(mux2_4), "portage_mux2_4")
    kit = lef_area(KIT_LEF.read_text(), "sky130_fd_sc_hd__mux2_4")
    assert mux2_4.boundary.x1 == 7 * 460
    assert ours == pytest.approx(3.22 * 5.44)
    assert ours <= 1.25 * kit


# every width set here, so that the edges below stay where they are when the schematic is resized
WIDTHS = {"MNS": 0.42, "MPS": 0.42, "MNT0": 0.42, "MNT1": 0.42, "MPT0": 0.42, "MPT1": 0.42, "MNB": 0.55, "MPB": 0.42,
          "MNX0": 1.15, "MNX1": 1.15, "MPX0": 1.5, "MPX1": 1.5}


def resized(monkeypatch, folder, widths):
    """The mux2_4 generator reading a copy of its schematic with the widths above, some of them changed."""
    text = (cells.CELLS_DIR / "portage_mux2_4.cdl").read_text()
    for device, width in (WIDTHS | widths).items():
        text, count = re.subn(rf"^({device} .* w=)[0-9.]+", rf"\g<1>{width}", text, flags=re.M)
        assert count == 1, device
    module = cells.generator("portage_mux2_4")
    folder.mkdir(parents=True)
    (folder / "portage_mux2_4.cdl").write_text(text)
    monkeypatch.setattr(cells, "CELLS_DIR", folder)
    return module


# the edges of what the floorplan holds, three sets that do not press on each other
EDGES = [
    {"MNT0": 0.435, "MNT1": 0.435, "MPT0": 0.83, "MPT1": 0.83, "MNX0": 1.45, "MNX1": 1.45, "MPX0": 2.0, "MPX1": 2.0},
    {"MNB": 0.42, "MNT0": 0.565, "MNT1": 0.565, "MNS": 0.625, "MPS": 0.78, "MPB": 0.83},
    {"MNB": 0.565, "MNX0": 0.42, "MNX1": 0.42, "MPX0": 0.635, "MPX1": 0.635},
]


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    """Each set of edge widths with the layout drawn from it and the schematic widths it must show."""
    folder = tmp_path_factory.mktemp("edges")
    drawn = []
    for index, widths in enumerate(EDGES):
        with pytest.MonkeyPatch.context() as patch:
            layout = cells.layout_of(resized(patch, folder / f"cells_{index}", widths))
            expected = schematic_widths("portage_mux2_4")
        drawn.append((layout, expected))
    return drawn


@pytest.mark.parametrize("index", range(len(EDGES)))
def test_mux2_4_draws_every_width_at_the_edges_of_its_floorplan(edges, index):
    layout, expected = edges[index]
    assert layout.boundary.x1 == 7 * 460
    assert drawn_widths(layout) == expected


def magic_row_drc(folder, layouts, tap):
    """Magic's full DRC of the layouts in one row, each between two taps, as the sign-off places row cells."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the DRC of the floorplan's edges cannot run")
    if not MAGICRC.is_file():
        pytest.fail(f"sky130A magicrc not found at {MAGICRC}")
    write_mag(tap, folder)
    uses, x = [], 0
    for layout in [*layouts, None]:
        cell_list = [tap] if layout is None else [tap, layout]
        if layout is not None:
            write_mag(layout, folder)
        for cell in cell_list:
            uses += [f"use {cell.name} {cell.name}_{x // 5}", "timestamp 0", f"transform 1 0 {x // 5} 0 1 0",
                     f"box 0 0 {cell.boundary.x1 // 5} {cell.boundary.y1 // 5}"]
            x += cell.boundary.x1
    (folder / "row.mag").write_text("\n".join(["magic", "tech sky130A", "magscale 1 2", "timestamp 0", *uses, "<< end >>", ""]))
    (folder / "drc.tcl").write_text(
        "load row\nselect top cell\nexpand\ndrc euclidean on\ndrc style drc(full)\ndrc check\ndrc catchup\n"
        "puts \"COUNT [drc list count total]\"\n"
        "foreach {why boxes} [drc listall why] { puts \"WHY $why [llength $boxes]\" }\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "drc.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    counts = [line for line in result.stdout.splitlines() if line.startswith("COUNT ")]
    if len(counts) != 1:
        pytest.fail(f"magic gave no DRC count (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return int(counts[0].split()[1]), [line for line in result.stdout.splitlines() if line.startswith("WHY ")]


def test_mux2_4_and_the_edges_of_its_floorplan_are_drc_clean_between_taps(mux2_4, edges, tmp_path):
    layouts = [mux2_4]
    for index, (layout, _) in enumerate(edges):
        renamed = copy.copy(layout)
        renamed.name = f"mux2_4_edge_{index}"
        layouts.append(renamed)
    count, reasons = magic_row_drc(tmp_path, layouts, cells.build("portage_tap_1"))
    assert (count, reasons) == (0, [])


# one step past the edge of the floorplan, with the devices that set it named
PAST = [
    ({"MNT0": 0.44, "MNT1": 0.44}, "MNT0 (w=0.44 um) and MNB (w=0.55 um) leave no room between them for the MUX "
                                   "contact; together they may be 0.985 um"),
    ({"MNB": 0.57}, "MNT0 (w=0.42 um) and MNB (w=0.57 um) leave no room"),
    ({"MNS": 0.63}, "MNS (w=0.63 um) brings SB down onto the S pin"),
    ({"MNS": 0.5, "MNX0": 0.45, "MNX1": 0.45}, "MNS (w=0.5 um) is wider than the output fingers (w=0.45 um)"),
    ({"MPS": 0.785}, "MPS (w=0.785 um) reaches past the S jog above MPT0 (w=0.42 um)"),
    ({"MPT0": 0.84, "MPT1": 0.84}, "MPT0 (w=0.84 um) and MPB (w=0.42 um) do not fit under the rail"),
    ({"MPB": 0.84}, "MPT0 (w=0.42 um) and MPB (w=0.84 um) do not fit under the rail"),
    ({"MNX0": 1.46, "MNX1": 1.46}, "the output fingers (w=1.46 um) reach down to the MUXB bar"),
    ({"MPX0": 2.01, "MPX1": 2.01}, "the output fingers (w=2.01 um) reach up to the MUXB bar"),
    ({"MPX0": 0.63, "MPX1": 0.63}, "MPS (w=0.42 um) does not lie within the output fingers (w=0.63 um)"),
]


@pytest.mark.parametrize("widths, message", PAST)
def test_mux2_4_refuses_widths_past_its_floorplan(monkeypatch, tmp_path, widths, message):
    module = resized(monkeypatch, tmp_path / "cells", widths)
    with pytest.raises(ValueError) as error:
        cells.layout_of(module)
    assert str(error.value).startswith("portage_mux2_4: ")
    assert message in str(error.value)


def test_mux2_4_signal_pins_keep_a_track_clear_of_the_rails(mux2_4):
    # a via dropped on a pin needs its met1 pad and spacing clear of the 0.96 um rail
    metal = 480
    pins = {label.text: label.rect for label in mux2_4.labels if label.type == "li" and label.use == "signal"}
    assert sorted(pins) == ["A0", "A1", "S", "X"]
    for name, rect in pins.items():
        assert rect.y0 - metal >= 340, name
        assert mux2_4.boundary.y1 - metal - rect.y1 >= 340, name
