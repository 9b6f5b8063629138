import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), *arguments],
        capture_output=True, text=True, env=environment, timeout=120,
    )


def recorder(folder, name, status_by_word=None):
    """A stand-in program that logs its arguments and exits with the status of the first word it sees."""
    folder.mkdir(exist_ok=True)
    log = folder / f"{name}.calls"
    cases = "".join(f"  *{word}*) exit {status} ;;\n" for word, status in (status_by_word or {}).items())
    script = folder / name
    script.write_text(f'#!/bin/sh\necho "$*" >> {log}\ncase "$*" in\n{cases}esac\nexit 0\n')
    script.chmod(0o755)
    return script, log


@pytest.mark.parametrize("target", ["layout", "verilog", "roundtrip"])
@pytest.mark.parametrize("cells", ["", " "])
def test_empty_cell_list_stops_make(target, cells):
    result = make(target, f"CELLS={cells}")
    assert result.returncode != 0
    assert "CELLS names no cell" in result.stderr


def test_read_back_does_not_run_after_a_failed_round_trip(tmp_path):
    python, log = recorder(tmp_path, "python", {"portage.roundtrip": 1})
    result = make("roundtrip", "CELLS=portage_inv_4 portage_tap_1", f"PYTHON={python}")
    assert result.returncode != 0
    calls = log.read_text().splitlines()
    assert len(calls) == 2
    assert all("portage.roundtrip" in call for call in calls)


def test_read_back_runs_after_a_round_trip_that_passed(tmp_path):
    python, log = recorder(tmp_path, "python")
    result = make("roundtrip", "CELLS=portage_inv_4", f"PYTHON={python}")
    assert result.returncode == 0, result.stderr
    calls = log.read_text().splitlines()
    assert [call.split()[1] for call in calls] == ["portage.roundtrip", "portage.readback"]
    assert "build/roundtrip/portage_inv_4/portage_inv_4.gds" in calls[1]


@pytest.mark.parametrize("target", ["signoff", "check"])
def test_sign_off_does_not_run_on_missing_views(target, tmp_path):
    _, log = recorder(tmp_path, "signoff")
    python, _ = recorder(tmp_path, "python")
    absent = tmp_path / "portage_tiehi_1.gds"
    result = make(target, f"SIGNOFF_VIEWS={absent}", f"PYTHON={python}", path=tmp_path)
    assert result.returncode != 0
    assert str(absent) in result.stderr
    assert not log.exists()


def test_sign_off_runs_when_every_view_is_there(tmp_path):
    _, log = recorder(tmp_path, "signoff")
    present = tmp_path / "portage_tiehi_1.gds"
    present.write_text("")
    result = make("signoff", f"SIGNOFF_VIEWS={present}", path=tmp_path)
    assert result.returncode == 0, result.stderr
    assert log.read_text().split() == ["run", "signoff/central.toml"]
