"""The block's GDS merge: a small routed DEF that must merge, and the inputs and outputs it must refuse."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tests import blockscript

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "merge_gds.py"
CASES = ROOT / "tests" / "cases" / "block" / "merge"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW_HOME / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
SITE_LEF = ROOT / "lef" / "portage_tall.lef"
TOP = "portage_merge_small"
WIDTHS = {"portage_tap_1": 460, "portage_inv_4": 1380}
ROW = 5440


@pytest.fixture
def merge_gds():
    return blockscript.load("merge_gds")


def write_cell(path, name):
    """A cell with its rails, and an n-well over its top half to show which way up it was placed."""
    width = WIDTHS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, width, ROW))
    cell.shapes(layout.layer(67, 20)).insert(db.Box(0, -170, width, 170))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, -240, width, 240))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, ROW - 240, width, ROW + 240))
    cell.shapes(layout.layer(64, 20)).insert(db.Box(0, 2800, width, ROW))
    layout.write(str(path))
    return path


@pytest.fixture
def inputs(tmp_path):
    """The DEF, LEFs and cell GDS of the small block, as the Makefile orders them."""
    cells = tmp_path / "cells"
    cells.mkdir()
    return {
        "def": CASES / "small.def",
        "lef": [TECH_LEF, SITE_LEF, ROOT / "lef" / "portage_tap_1.lef", ROOT / "lef" / "portage_inv_4.lef"],
        "gds": [write_cell(cells / f"{name}.gds", name) for name in WIDTHS],
        "out": tmp_path / "small.gds",
        "work": tmp_path / "merge",
    }


def run(merge_gds, capsys, inputs):
    argv = ["--def", str(inputs["def"]), "--lef", *map(str, inputs["lef"]), "--gds", *map(str, inputs["gds"]),
            "--top", inputs.get("top", TOP), "--out", str(inputs["out"]), "--work", str(inputs["work"])]
    status = merge_gds.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def boxes(*corners):
    return db.Region([db.Box(*corner) for corner in corners])


def square(x, y, half):
    return (x - half, y - half, x + half, y + half)


def refused(merge_gds, capsys, inputs, *words):
    status, _, error = run(merge_gds, capsys, inputs)
    assert status != 0
    for word in words:
        assert str(word) in error
    assert not inputs["out"].exists()
    return error


# a small block that merges

def test_small_block_merges(merge_gds, capsys, inputs):
    status, output, error = run(merge_gds, capsys, inputs)
    assert status == 0, error
    assert "portage_inv_4, portage_tap_1" in output

    layout = db.Layout()
    layout.read(str(inputs["out"]))
    assert [cell.name for cell in layout.top_cells()] == [TOP]
    assert region(layout, (235, 4)).bbox() == db.Box(0, 0, 10120, 21760)

    # the flipped row's cells have their n-well at the bottom, against the shared VPWR rail
    nwell = boxes((2760, 5440 + 2800, 3220, 10880), (4140, 5440 + 2800, 5520, 10880),
                  (2760, 10880, 3220, 16320 - 2800), (4140, 10880, 5520, 16320 - 2800),
                  (2760, 16320 + 2800, 3220, 21760))
    assert (region(layout, (64, 20)) ^ nwell).is_empty()

    # mcon of L1M1_PR_MR, via of M1M2_PR and of the DEF's own via_480x480
    mcon = boxes(square(4370, 7990, 85), square(4830, 8330, 85), square(4460, 13770, 85))
    assert (region(layout, (67, 44)) ^ mcon).is_empty()
    via = boxes(square(4370, 7990, 75), square(4830, 8330, 75), square(4830, 13770, 75),
                square(6670, 5440, 75), square(6670, 16320, 75))
    assert (region(layout, (68, 44)) ^ via).is_empty()


def test_small_block_merges_from_the_command_line(inputs):
    argv = [sys.executable, str(SCRIPT), "--def", str(inputs["def"]), "--lef", *map(str, inputs["lef"]),
            "--gds", *map(str, inputs["gds"]), "--top", TOP, "--out", str(inputs["out"]), "--work", str(inputs["work"])]
    result = subprocess.run(argv, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert inputs["out"].is_file()


# inputs left out, given twice or not resolved

def test_technology_lef_left_out_fails(merge_gds, capsys, inputs):
    inputs["lef"].remove(TECH_LEF)
    refused(merge_gds, capsys, inputs, "technology LEF", "met2")


def test_cell_lef_left_out_fails(merge_gds, capsys, inputs):
    inputs["lef"] = [path for path in inputs["lef"] if path.stem != "portage_tap_1"]
    refused(merge_gds, capsys, inputs, "portage_tap_1", "no LEF macro")


def test_cell_gds_left_out_fails(merge_gds, capsys, inputs):
    inputs["gds"] = [path for path in inputs["gds"] if path.stem != "portage_tap_1"]
    refused(merge_gds, capsys, inputs, "portage_tap_1", "no GDS")


def test_cell_lef_and_gds_left_out_fail(merge_gds, capsys, inputs):
    inputs["lef"] = [path for path in inputs["lef"] if path.stem != "portage_tap_1"]
    inputs["gds"] = [path for path in inputs["gds"] if path.stem != "portage_tap_1"]
    refused(merge_gds, capsys, inputs, "portage_tap_1")


def test_same_gds_twice_fails(merge_gds, capsys, inputs):
    inputs["gds"].append(inputs["gds"][1])
    refused(merge_gds, capsys, inputs, inputs["gds"][1], "twice")


def test_cell_in_two_gds_files_fails(merge_gds, capsys, inputs, tmp_path):
    copy = tmp_path / "copy.gds"
    shutil.copyfile(inputs["gds"][1], copy)
    inputs["gds"].append(copy)
    refused(merge_gds, capsys, inputs, "portage_inv_4", inputs["gds"][1], copy)


def test_same_lef_twice_fails(merge_gds, capsys, inputs):
    inputs["lef"].append(inputs["lef"][3])
    refused(merge_gds, capsys, inputs, inputs["lef"][3], "twice")


def test_macro_in_two_lefs_fails(merge_gds, capsys, inputs, tmp_path):
    copy = tmp_path / "copy.lef"
    shutil.copyfile(inputs["lef"][3], copy)
    inputs["lef"].append(copy)
    refused(merge_gds, capsys, inputs, "portage_inv_4", inputs["lef"][3], copy)


def test_undefined_via_fails(merge_gds, capsys, inputs):
    inputs["def"] = CASES / "via_undefined.def"
    refused(merge_gds, capsys, inputs, "via_undefined.def", "M1M2_NONE")


def test_short_component_list_fails(merge_gds, capsys, inputs):
    inputs["def"] = CASES / "components_short.def"
    refused(merge_gds, capsys, inputs, "components_short.def", "COMPONENTS")


def test_missing_def_fails(merge_gds, capsys, inputs, tmp_path):
    inputs["def"] = tmp_path / "absent.def"
    refused(merge_gds, capsys, inputs, "absent.def")


def test_garbled_gds_fails(merge_gds, capsys, inputs):
    whole = inputs["gds"][0].read_bytes()
    inputs["gds"][0].write_bytes(whole[: len(whole) // 2])
    refused(merge_gds, capsys, inputs, inputs["gds"][0])


def test_wrong_top_fails(merge_gds, capsys, inputs):
    inputs["top"] = "portage_other"
    refused(merge_gds, capsys, inputs, "portage_other")


# outputs that name an input, or are not files

@pytest.fixture
def copies(inputs, tmp_path):
    """The DEF and a cell's LEF copied beside the GDS, so that no committed file is at stake."""
    inputs["def"] = Path(shutil.copy(inputs["def"], tmp_path / "small.def"))
    inputs["lef"][3] = Path(shutil.copy(inputs["lef"][3], tmp_path / "portage_inv_4.lef"))
    return inputs


@pytest.mark.parametrize("key, index", [("def", None), ("gds", 0), ("gds", 1), ("lef", 3)])
def test_output_naming_an_input_fails(merge_gds, capsys, copies, key, index):
    target = copies[key] if index is None else copies[key][index]
    before = target.read_bytes()
    copies["out"] = target
    status, _, error = run(merge_gds, capsys, copies)
    assert status != 0
    assert str(target) in error
    assert target.read_bytes() == before


def test_output_linked_to_an_input_fails(merge_gds, capsys, copies, tmp_path):
    target = copies["gds"][0]
    before = target.read_bytes()
    copies["out"] = tmp_path / "link.gds"
    copies["out"].symlink_to(target)
    status, _, error = run(merge_gds, capsys, copies)
    assert status != 0
    assert "link.gds" in error
    assert target.read_bytes() == before


def test_output_naming_a_folder_fails(merge_gds, capsys, inputs):
    inputs["out"].mkdir()
    status, _, error = run(merge_gds, capsys, inputs)
    assert status != 0
    assert str(inputs["out"]) in error
    assert inputs["out"].is_dir()


def test_output_in_a_missing_folder_fails(merge_gds, capsys, inputs, tmp_path):
    inputs["out"] = tmp_path / "absent" / "small.gds"
    status, _, error = run(merge_gds, capsys, inputs)
    assert status != 0
    assert "absent" in error


def test_work_naming_a_file_fails(merge_gds, capsys, inputs):
    inputs["work"].write_text("a file\n")
    status, _, error = run(merge_gds, capsys, inputs)
    assert status != 0
    assert str(inputs["work"]) in error
    assert not inputs["out"].exists()


def test_output_naming_a_folder_fails_from_the_command_line(inputs):
    inputs["out"].mkdir()
    argv = [sys.executable, str(SCRIPT), "--def", str(inputs["def"]), "--lef", *map(str, inputs["lef"]),
            "--gds", *map(str, inputs["gds"]), "--top", TOP, "--out", str(inputs["out"]), "--work", str(inputs["work"])]
    result = subprocess.run(argv, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert str(inputs["out"]) in result.stderr


def test_stale_output_is_removed_when_the_merge_fails(merge_gds, capsys, inputs):
    inputs["out"].write_bytes(b"stale")
    inputs["lef"].remove(TECH_LEF)
    refused(merge_gds, capsys, inputs, "technology LEF")
