import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from portage import roundtrip
from portage.roundtrip import RoundTripError, compare, labels, magic_write_gds, pin_boxes, read_gds

REPOSITORY = Path(__file__).resolve().parent.parent

LI_CELL = """\
magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 100 40
<< labels >>
rlabel locali 10 10 30 30 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 200 100
<< end >>
"""

WELL_CELL = """\
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 200 400 400
<< pwell >>
rect 0 0 400 160
<< metal1 >>
rect 0 60 400 100
<< labels >>
rlabel nwell 20 300 40 320 0 VPB
port 1 nsew power bidirectional
rlabel pwell 20 20 40 40 0 VNB
port 2 nsew ground bidirectional
rlabel metal1 100 70 120 90 0 X
port 3 nsew signal output
<< end >>
"""


def write_mag(folder: Path, name: str, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.mag"
    path.write_text(text)
    return path


def write_ours(path: Path, label_layer: int = 67) -> Path:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("inv_li")
    cell.add(
        gdstk.rectangle((0, 0), (1.0, 0.5), layer=235, datatype=4),
        gdstk.rectangle((0, 0), (0.5, 0.2), layer=67, datatype=20),
        gdstk.rectangle((0.05, 0.05), (0.15, 0.15), layer=67, datatype=16),
        gdstk.Label("A", (0.1, 0.1), layer=label_layer, texttype=5),
    )
    library.write_gds(str(path))
    return path


def fake_magic(tmp_path: Path, monkeypatch, body: str) -> None:
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "magic"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# magic output

def test_port_label_on_li(tmp_path):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)

    gds = magic_write_gds(mag, tmp_path / "work")

    assert gds == tmp_path / "work" / "inv_li.gds"
    layout = read_gds(gds)
    assert layout.top_cell().name == "inv_li"
    assert layout.dbu == pytest.approx(0.001)
    assert labels(gds) == {(67, 5, "A", 100, 100)}
    assert pin_boxes(gds) == {(67, 16): [(50, 50, 150, 150)]}
    assert sorted(path.name for path in (tmp_path / "mag").iterdir()) == ["inv_li.mag"]
    assert "zero timestamp" in (tmp_path / "work" / "inv_li.magic.log").read_text()


def test_well_and_metal1_labels(tmp_path):
    mag = write_mag(tmp_path / "mag", "wells", WELL_CELL)

    gds = magic_write_gds(mag, tmp_path / "work")

    assert labels(gds) == {
        (64, 5, "VPB", 150, 1550),
        (64, 59, "VNB", 150, 150),
        (68, 5, "X", 550, 400),
    }
    assert pin_boxes(gds) == {
        (64, 16): [(100, 1500, 200, 1600)],
        (122, 16): [(100, 100, 200, 200)],
        (68, 16): [(500, 350, 600, 450)],
    }


def test_magic_output_matches_equivalent_gds(tmp_path):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    ours = write_ours(tmp_path / "ours.gds")

    result = compare(ours, magic_write_gds(mag, tmp_path / "work"))

    assert result.ok, result.report()


def test_folder_with_spaces(tmp_path):
    mag = write_mag(tmp_path / "mag dir", "inv_li", LI_CELL)

    gds = magic_write_gds(mag, tmp_path / "work dir")

    assert labels(gds) == {(67, 5, "A", 100, 100)}


# magic failures

def test_random_bytes_mag_raises(tmp_path):
    mag = tmp_path / "mag" / "noise.mag"
    mag.parent.mkdir()
    mag.write_bytes(os.urandom(512))

    with pytest.raises(RoundTripError, match="^noise: magic reported"):
        magic_write_gds(mag, tmp_path / "work")
    assert (tmp_path / "work" / "noise.magic.log").is_file()


def test_bad_rect_line_raises(tmp_path):
    mag = write_mag(tmp_path / "mag", "bad_rect", LI_CELL.replace("rect 0 0 100 40", "rect 0 0 zz 40"))

    with pytest.raises(RoundTripError, match="bad_rect: magic reported.*format error"):
        magic_write_gds(mag, tmp_path / "work")


def test_unknown_layer_raises(tmp_path):
    mag = write_mag(tmp_path / "mag", "bad_layer", LI_CELL.replace("<< locali >>", "<< nosuchlayer >>"))

    with pytest.raises(RoundTripError, match="bad_layer: magic reported.*nosuchlayer"):
        magic_write_gds(mag, tmp_path / "work")


def test_missing_mag_raises(tmp_path):
    with pytest.raises(RoundTripError, match="absent: layout .* is missing"):
        magic_write_gds(tmp_path / "absent.mag", tmp_path / "work")


def test_magic_not_on_path_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))

    with pytest.raises(RoundTripError, match="inv_li: magic is not on PATH"):
        magic_write_gds(mag, tmp_path / "work")


def test_pdk_root_unset_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(RoundTripError, match="inv_li: PDK_ROOT is not set"):
        magic_write_gds(mag, tmp_path / "work")


def test_missing_magicrc_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(RoundTripError, match="inv_li: magic startup file .*sky130A.magicrc is missing"):
        magic_write_gds(mag, tmp_path / "work")


def test_nonzero_exit_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    fake_magic(tmp_path, monkeypatch, "exit 3")

    with pytest.raises(RoundTripError, match="inv_li: magic exited with status 3"):
        magic_write_gds(mag, tmp_path / "work")


def test_time_out_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    fake_magic(tmp_path, monkeypatch, "sleep 30")
    monkeypatch.setattr(roundtrip, "MAGIC_TIMEOUT_S", 1)

    with pytest.raises(RoundTripError, match="inv_li: magic did not finish within 1 s"):
        magic_write_gds(mag, tmp_path / "work")


def test_clean_log_without_gds_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    fake_magic(
        tmp_path,
        monkeypatch,
        f"echo 'Cell inv_li read from path {mag.parent}'\necho '{roundtrip.FINISHED_MARKER}'",
    )
    (tmp_path / "work").mkdir()
    stale = write_ours(tmp_path / "work" / "inv_li.gds")

    with pytest.raises(RoundTripError, match="inv_li: magic wrote no gds"):
        magic_write_gds(mag, tmp_path / "work")
    assert not stale.exists()


def test_unknown_stderr_line_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    fake_magic(
        tmp_path,
        monkeypatch,
        f"echo 'Cell inv_li read from path {mag.parent}'\n"
        "echo 'something went sideways' >&2\n"
        f"echo '{roundtrip.FINISHED_MARKER}'",
    )

    with pytest.raises(RoundTripError, match="inv_li: magic reported: something went sideways"):
        magic_write_gds(mag, tmp_path / "work")


def test_script_stopped_early_raises(tmp_path, monkeypatch):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    fake_magic(tmp_path, monkeypatch, f"echo 'Cell inv_li read from path {mag.parent}'")

    with pytest.raises(RoundTripError, match="script stopped before the gds write finished"):
        magic_write_gds(mag, tmp_path / "work")


# command line

def run_command_line(tmp_path, mag, gds):
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    return subprocess.run(
        [sys.executable, "-m", "portage.roundtrip", "--mag", str(mag), "--gds", str(gds), "--work", str(tmp_path / "work")],
        capture_output=True,
        text=True,
        env=environment,
        timeout=300,
    )


def test_command_line_equal_exits_0(tmp_path):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    ours = write_ours(tmp_path / "ours.gds")

    result = run_command_line(tmp_path, mag, ours)

    assert result.returncode == 0, result.stdout + result.stderr
    assert "inv_li: round trip equal" in result.stdout


def test_command_line_difference_exits_1(tmp_path):
    mag = write_mag(tmp_path / "mag", "inv_li", LI_CELL)
    ours = write_ours(tmp_path / "ours.gds", label_layer=66)

    result = run_command_line(tmp_path, mag, ours)

    assert result.returncode == 1
    assert "label 'A' on 66/5 at (100, 100) only in" in result.stdout
    assert "label 'A' on 67/5 at (100, 100) only in" in result.stdout


def test_command_line_error_exits_1(tmp_path):
    ours = write_ours(tmp_path / "ours.gds")

    result = run_command_line(tmp_path, tmp_path / "absent.mag", ours)

    assert result.returncode == 1
    assert "absent: layout" in result.stderr


def test_stopped_run_leaves_no_earlier_gds(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    earlier = work / "absent.gds"
    earlier.write_bytes(b"from an earlier run")

    with pytest.raises(RoundTripError, match="is missing"):
        magic_write_gds(tmp_path / "absent.mag", work)
    assert not earlier.exists()
