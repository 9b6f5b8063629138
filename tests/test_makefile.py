import hashlib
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


def staged_signoff(folder, central_last, central_status, library_status=0):
    """A stand-in signoff whose central stage ends in the given line and status."""
    folder.mkdir(exist_ok=True)
    log = folder / "signoff.calls"
    script = folder / "signoff"
    script.write_text(f'#!/bin/sh\necho "$*" >> {log}\ncase "$*" in\n'
                      f'  *central.toml*) echo "PASS  lvs"; echo "{central_last}"; exit {central_status} ;;\n'
                      f'  *portage.toml*) echo "SIGNOFF OPEN portage"; exit {library_status} ;;\n'
                      f'esac\nexit 0\n')
    script.chmod(0o755)
    return log


def sign_off(tmp_path, *arguments):
    python, python_log = recorder(tmp_path, "python")
    present = tmp_path / "portage_tiehi_1.gds"
    present.write_text("")
    result = make("signoff", f"SIGNOFF_VIEWS={present}", f"PYTHON={python}", *arguments, path=tmp_path)
    return result, python_log


@pytest.mark.parametrize("verdict", ["SIGNOFF PASS central", "SIGNOFF OPEN central (not signed off): 13 passed"])
def test_library_stage_follows_a_central_pass_or_open(tmp_path, verdict):
    log = staged_signoff(tmp_path, verdict, 0)
    result, python_log = sign_off(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert log.read_text().splitlines() == ["run signoff/central.toml", "run signoff/portage.toml"]
    assert python_log.read_text().split() == ["-m", "portage.energy_report", "verify"]


@pytest.mark.parametrize("verdict, status", [("SIGNOFF FAIL central (not signed off): failed: lvs", 1),
                                             ("SIGNOFF ERROR central: no such key", 2),
                                             ("SIGNOFF PARTIAL central", 0), ("", 0)])
def test_library_stage_waits_for_the_central_stage(tmp_path, verdict, status):
    log = staged_signoff(tmp_path, verdict, status)
    result, python_log = sign_off(tmp_path)
    assert result.returncode != 0
    assert log.read_text().splitlines() == ["run signoff/central.toml"]
    assert not python_log.exists()
    assert "library stage did not run" in result.stdout


def test_failed_library_stage_fails_sign_off(tmp_path):
    staged_signoff(tmp_path, "SIGNOFF PASS central", 0, library_status=1)
    result, python_log = sign_off(tmp_path)
    assert result.returncode != 0
    assert python_log.exists()


def test_failed_energy_verify_fails_sign_off(tmp_path):
    staged_signoff(tmp_path, "SIGNOFF PASS central", 0)
    python, _ = recorder(tmp_path, "python", {"energy_report": 1})
    present = tmp_path / "portage_tiehi_1.gds"
    present.write_text("")
    result = make("signoff", f"SIGNOFF_VIEWS={present}", f"PYTHON={python}", path=tmp_path)
    assert result.returncode != 0


# everything that a run of the block writes, each of which must be gone after a failed run
BLOCK_OUTPUTS = ["portage_bussel16_central.gds", "portage_bussel16_central.odb", "portage_bussel16_central.def",
                 "portage_bussel16_central.v", "portage_bussel16_central.routed.v", "portage_bussel16_central.spef",
                 "template.tcl", "flow.log", "report.log", "report.txt", "timing_tt.rpt", "timing_ss.rpt",
                 "electrical.rpt", "route_drc.rpt"]


def block_stand_ins(folder, failing=None, word=None):
    """Stand-in python and openroad; the openroad of the flow writes an ODB, as the real one does."""
    python, python_log = recorder(folder, "python", {word: 1} if failing == "python" else None)
    openroad_log = folder / "openroad.calls"
    status = f'  *{word}*) exit 1 ;;\n' if failing == "openroad" else ""
    script = folder / "openroad"
    script.write_text(f'#!/bin/sh\necho "$*" >> {openroad_log}\ncase "$*" in\n{status}'
                      f'  *flow.tcl*) echo routed > "$OUT/$BLOCK.odb" ;;\n'
                      f'  *report.tcl*) echo "odb_sha256 $ODB_SHA256" > "$OUT/report.txt" ;;\nesac\nexit 0\n')
    script.chmod(0o755)
    return python, python_log, openroad_log


def earlier_run(out):
    out.mkdir()
    for name in BLOCK_OUTPUTS:
        (out / name).write_text("from an earlier run")
    for folder in ("functest", "functest_routed", "merge"):
        (out / folder).mkdir()
        (out / folder / "image.vvp").write_text("from an earlier run")


@pytest.mark.parametrize("failing, word", [("python", "portage.block"), ("openroad", "flow.tcl"),
                                           ("openroad", "report.tcl"), ("python", "merge_gds.py"),
                                           ("python", "portage.functest"), ("python", "routed.v"),
                                           ("python", "electrical_check.py")])
def test_failed_block_step_leaves_no_block_and_no_earlier_report(tmp_path, failing, word):
    python, python_log, openroad_log = block_stand_ins(tmp_path / "bin", failing, word)
    out = tmp_path / "block"
    earlier_run(out)

    result = make("block", f"BLOCK_DIR={out}", f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode != 0
    assert not (out / "portage_bussel16_central.gds").exists()
    assert not (out / "portage_bussel16_central.odb").exists()
    stale = sorted(str(path.relative_to(out)) for path in out.rglob("*")
                   if path.is_file() and path.read_text() == "from an earlier run")
    assert stale == []
    calls = python_log.read_text() + (openroad_log.read_text() if openroad_log.exists() else "")
    if word != "merge_gds.py":
        assert "merge_gds.py" not in calls


def test_block_runs_every_step_in_order(tmp_path):
    python, python_log, openroad_log = block_stand_ins(tmp_path / "bin")
    out = tmp_path / "block"
    out.mkdir()
    result = make("block", f"BLOCK_DIR={out}", f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode == 0, result.stderr
    calls = python_log.read_text().splitlines()
    steps = [call.split()[1] if call.startswith("-m ") else call.split()[0] for call in calls]
    assert steps == ["portage.block", "portage.functest", "portage.flowvars", "portage.functest",
                     "block/electrical_check.py", "block/merge_gds.py"]
    assert "routed.v" in calls[3]
    assert f"--report {out}/electrical.rpt --odb {out}/portage_bussel16_central.odb" in calls[4]
    scripts = [call.split()[-1] for call in openroad_log.read_text().splitlines()]
    assert scripts == ["block/flow.tcl", "block/report.tcl"]


def test_report_step_gets_the_digest_of_the_odb(tmp_path):
    python, _, _ = block_stand_ins(tmp_path / "bin")
    out = tmp_path / "block"
    out.mkdir()
    result = make("block", f"BLOCK_DIR={out}", f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode == 0, result.stderr
    digest = hashlib.sha256(b"routed\n").hexdigest()
    assert (out / "report.txt").read_text() == f"odb_sha256 {digest}\n"
