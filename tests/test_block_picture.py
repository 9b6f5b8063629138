"""The block picture script: GDS files it must refuse, and the PNG it draws of a small one."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from tests import blockscript

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "picture.py"


@pytest.fixture
def picture():
    return blockscript.load("picture")


def write_gds(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    well = layout.layer(64, 20)
    boundary = layout.layer(235, 4)
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(well).insert(db.Box(0, 2000, 4000, 5000))
        cell.shapes(metal).insert(db.Box(0, -240, 4000, 240))
        cell.shapes(metal).insert(db.Box(0, 5200, 4000, 5680))
        cell.shapes(boundary).insert(db.Box(0, 0, 4000, 5440))
    layout.write(str(path))
    return path


def draw(picture, capsys, gds, out):
    status = picture.main(["--gds", str(gds), "--out", str(out)])
    return status, capsys.readouterr().err


# inputs that must fail

def test_missing_gds_fails(picture, capsys, tmp_path):
    status, error = draw(picture, capsys, tmp_path / "absent.gds", tmp_path / "block.png")
    assert status != 0
    assert "absent.gds" in error
    assert not (tmp_path / "block.png").exists()


def test_missing_gds_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(tmp_path / "absent.gds"),
                             "--out", str(tmp_path / "block.png")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "absent.gds" in result.stderr


def test_garbled_gds_fails(picture, capsys, tmp_path):
    whole = write_gds(tmp_path / "whole.gds", ["portage_one"]).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[: len(whole) // 2])
    status, error = draw(picture, capsys, garbled, tmp_path / "block.png")
    assert status != 0
    assert "garbled.gds" in error
    assert not (tmp_path / "block.png").exists()


def test_text_file_as_gds_fails(picture, capsys, tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a stream file\n")
    status, error = draw(picture, capsys, text, tmp_path / "block.png")
    assert status != 0
    assert "text.gds" in error


def test_two_top_cells_fail(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "two.gds", ["portage_one", "portage_two"])
    status, error = draw(picture, capsys, gds, tmp_path / "block.png")
    assert status != 0
    assert "portage_one" in error and "portage_two" in error
    assert not (tmp_path / "block.png").exists()


def test_no_top_cell_fails(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "none.gds", [])
    status, error = draw(picture, capsys, gds, tmp_path / "block.png")
    assert status != 0
    assert "none.gds" in error


def test_empty_top_cell_fails(picture, capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("portage_empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    status, error = draw(picture, capsys, gds, tmp_path / "block.png")
    assert status != 0
    assert "portage_empty" in error
    assert not (tmp_path / "block.png").exists()


def test_earlier_png_is_kept_when_drawing_fails(picture, capsys, tmp_path):
    out = tmp_path / "block.png"
    out.write_bytes(b"earlier")
    status, _ = draw(picture, capsys, tmp_path / "absent.gds", out)
    assert status != 0
    assert out.read_bytes() == b"earlier"
    assert [path.name for path in tmp_path.iterdir()] == ["block.png"]


def test_earlier_png_is_kept_when_saving_fails(picture, capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(picture, "save", lambda view, out, *args: Path(out).write_bytes(b""))
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    out = tmp_path / "block.png"
    out.write_bytes(b"earlier")
    status, _ = draw(picture, capsys, gds, out)
    assert status != 0
    assert out.read_bytes() == b"earlier"


# outputs that must fail

def test_png_naming_the_gds_fails(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    before = gds.read_bytes()
    status, error = draw(picture, capsys, gds, gds)
    assert status != 0
    assert "one.gds" in error
    assert gds.read_bytes() == before


def test_png_linked_to_the_gds_fails(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    before = gds.read_bytes()
    link = tmp_path / "block.png"
    link.symlink_to(gds)
    status, error = draw(picture, capsys, gds, link)
    assert status != 0
    assert "block.png" in error
    assert gds.read_bytes() == before


def test_png_in_missing_folder_fails(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    status, error = draw(picture, capsys, gds, tmp_path / "absent" / "block.png")
    assert status != 0
    assert "block.png" in error


def test_png_named_as_a_folder_fails(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    (tmp_path / "block.png").mkdir()
    status, error = draw(picture, capsys, gds, tmp_path / "block.png")
    assert status != 0
    assert "block.png" in error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["block.png", "one.gds"]


def test_empty_png_fails(picture, capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(picture, "save", lambda view, out, *args: Path(out).write_bytes(b""))
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    status, error = draw(picture, capsys, gds, tmp_path / "block.png")
    assert status != 0
    assert "block.png" in error
    assert not (tmp_path / "block.png").exists()


def test_unwritten_png_fails(picture, capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(picture, "save", lambda view, out, *args: None)
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    status, error = draw(picture, capsys, gds, tmp_path / "block.png")
    assert status != 0
    assert "block.png" in error


# a small block

def test_one_cell_gives_a_png(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    out = tmp_path / "block.png"
    status, error = draw(picture, capsys, gds, out)
    assert status == 0, error
    assert 0 < out.stat().st_size < 300_000

    image = lay.PixelBuffer.read_png(str(out))
    assert image.width() == 900
    corner = image.pixel(0, 0)
    middle = image.pixel(image.width() // 2, image.height() // 2)
    assert middle != corner


def test_earlier_png_is_replaced(picture, capsys, tmp_path):
    gds = write_gds(tmp_path / "one.gds", ["portage_one"])
    out = tmp_path / "block.png"
    out.write_bytes(b"earlier")
    status, error = draw(picture, capsys, gds, out)
    assert status == 0, error
    assert lay.PixelBuffer.read_png(str(out)).width() == 900
    assert sorted(path.name for path in tmp_path.iterdir()) == ["block.png", "one.gds"]
