import dataclasses
import shutil
from pathlib import Path

import pytest

from portage import spice, workfolder
from portage.char import __main__ as char_main, cellspec
from portage.char.characterise import Plan
from portage.char.run import CharError
from portage.spice import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
BAD_CORNERS = {"up": "../victim", "slash": "a/b", "dot": "."}


@pytest.mark.parametrize("name", ["tt_025C_1v80", "a+b-c.d", "x", ".a", "a.."])
def test_plain_names(name):
    assert workfolder.plain(name)


@pytest.mark.parametrize("name", ["", ".", "..", "...", "a/b", "../x", "a b", "a\\b", "é", None, 3])
def test_names_that_are_not_plain(name):
    assert not workfolder.plain(name)


@pytest.mark.parametrize("key", sorted(BAD_CORNERS))
def test_corner_with_a_path_name_refused(key):
    with pytest.raises(spice.SpiceError, match=f"corner name '{BAD_CORNERS[key]}' is not a plain name"):
        spice.corners(CASES / f"corner_{key}.limits.toml")


def test_corner_name_reaching_outside_the_work_folder_touches_nothing(tmp_path, capsys):
    work = tmp_path / "work"
    work.mkdir()
    victim = tmp_path / "victim" / "portage_tiehi_1"
    victim.mkdir(parents=True)
    (victim / "keep.txt").write_text("not the characteriser's\n")
    (tmp_path / "extracted").mkdir()
    shutil.copy(CASES / "portage_tiehi_1.spice", tmp_path / "extracted")

    status = char_main.main(["--cells", "portage_tiehi_1", "--library", "probe", "--work", str(work),
                             "--out", str(tmp_path / "lib"), "--extracted", str(tmp_path / "extracted"),
                             "--limits", str(CASES / "corner_up.limits.toml")])
    assert status == 1
    assert sorted(path.name for path in victim.iterdir()) == ["keep.txt"]
    assert (victim / "keep.txt").read_text() == "not the characteriser's\n"
    assert list(work.iterdir()) == []
    assert "corner name '../victim' is not a plain name" in capsys.readouterr().err


def plan(work, corner=TT, name="portage_inv_4"):
    return Plan(cellspec.cell(name), corner, CASES / "portage_inv_4.spice", spice.MODELS, work)


@pytest.mark.parametrize("name", ["../victim", "a/b", ".", ".."])
def test_plan_refuses_a_corner_that_is_not_a_plain_name(tmp_path, name):
    with pytest.raises(CharError, match="corner name .* is not a plain name"):
        plan(tmp_path / "work", Corner(name, "tt", 1.8, 25.0))


@pytest.mark.parametrize("name", ["../portage_inv_4", "a/b", ".."])
def test_plan_refuses_a_cell_that_is_not_a_plain_name(tmp_path, name):
    cell = dataclasses.replace(cellspec.cell("portage_inv_4"), name=name)
    with pytest.raises(CharError, match="cell name .* is not a plain name"):
        Plan(cell, TT, CASES / "portage_inv_4.spice", spice.MODELS, tmp_path / "work")


def test_plan_removes_the_folder_of_an_earlier_run(tmp_path):
    earlier = tmp_path / "work" / TT.name / "portage_inv_4"
    earlier.mkdir(parents=True)
    (earlier / "run.log").write_text("earlier run\n")
    plan(tmp_path / "work")
    assert not earlier.exists()


def test_plan_keeps_a_linked_folder_outside_the_work_folder(tmp_path):
    outside = tmp_path / "outside"
    outside.mkdir()
    (outside / "keep.txt").write_text("kept\n")
    corner_folder = tmp_path / "work" / TT.name
    corner_folder.mkdir(parents=True)
    (corner_folder / "portage_inv_4").symlink_to(outside, target_is_directory=True)
    with pytest.raises(CharError, match="is not inside the work folder"):
        plan(tmp_path / "work")
    assert (outside / "keep.txt").read_text() == "kept\n"


def test_remove_inside_refuses_the_work_folder_itself_and_its_parent(tmp_path):
    work = tmp_path / "work"
    (work / "cell").mkdir(parents=True)
    for folder in (work, tmp_path, work / "cell" / ".."):
        with pytest.raises(CharError, match="is not inside the work folder"):
            workfolder.remove_inside(folder, work, CharError)
    assert (work / "cell").is_dir()


def test_remove_inside_refuses_a_file(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    (work / "cell").write_text("a file\n")
    with pytest.raises(CharError, match="is not a folder"):
        workfolder.remove_inside(work / "cell", work, CharError)
    assert (work / "cell").is_file()


def test_remove_inside_removes_a_folder_below_the_work_folder(tmp_path):
    folder = tmp_path / "work" / "tt" / "cell"
    (folder / "deep").mkdir(parents=True)
    workfolder.remove_inside(folder, tmp_path / "work", CharError)
    assert not folder.exists() and (tmp_path / "work" / "tt").is_dir()
