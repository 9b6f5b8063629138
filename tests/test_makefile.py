import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "make"


@pytest.fixture
def tree(tmp_path):
    """A copy of the Makefile in a folder of its own with the venv taken as installed, so that the removals of a
    step reach only this copy's build folder."""
    folder = tmp_path / "tree"
    (folder / "build" / "venv").mkdir(parents=True)
    # the block's netlist step makes this folder, which a stand-in does not
    (folder / "build" / "block").mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copy(ROOT / "requirements.txt", folder)
    installed = folder / "build" / "venv" / "installed"
    installed.write_text("")
    os.utime(folder / "requirements.txt", (1, 1))
    return folder


def make(tree, *arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(tree), *arguments],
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
def test_empty_cell_list_stops_make(tree, target, cells):
    result = make(tree, target, f"CELLS={cells}")
    assert result.returncode != 0
    assert "CELLS names no cell" in result.stderr


def test_read_back_does_not_run_after_a_failed_round_trip(tree, tmp_path):
    python, log = recorder(tmp_path, "python", {"portage.roundtrip": 1})
    result = make(tree, "roundtrip", "CELLS=portage_inv_4 portage_tap_1", f"PYTHON={python}")
    assert result.returncode != 0
    calls = log.read_text().splitlines()
    assert len(calls) == 2
    assert all("portage.roundtrip" in call for call in calls)


def test_read_back_runs_after_a_round_trip_that_passed(tree, tmp_path):
    python, log = recorder(tmp_path, "python")
    result = make(tree, "roundtrip", "CELLS=portage_inv_4", f"PYTHON={python}")
    assert result.returncode == 0, result.stderr
    calls = log.read_text().splitlines()
    assert [call.split()[1] for call in calls] == ["portage.roundtrip", "portage.readback"]
    assert "build/roundtrip/portage_inv_4/portage_inv_4.gds" in calls[1]


@pytest.mark.parametrize("target", ["signoff", "check"])
def test_sign_off_does_not_run_on_missing_views(tree, target, tmp_path):
    _, log = recorder(tmp_path, "signoff")
    python, _ = recorder(tmp_path, "python")
    absent = tmp_path / "portage_tiehi_1.gds"
    result = make(tree, target, f"SIGNOFF_VIEWS={absent}", f"PYTHON={python}", path=tmp_path)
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


def sign_off(tree, tmp_path, *arguments):
    python, python_log = recorder(tmp_path, "python")
    present = tmp_path / "portage_tiehi_1.gds"
    present.write_text("")
    result = make(tree, "signoff", f"SIGNOFF_VIEWS={present}", f"PYTHON={python}", *arguments, path=tmp_path)
    return result, python_log


@pytest.mark.parametrize("verdict", ["SIGNOFF PASS central", "SIGNOFF OPEN central (not signed off): 13 passed"])
def test_library_stage_follows_a_central_pass_or_open(tree, tmp_path, verdict):
    log = staged_signoff(tmp_path, verdict, 0)
    result, python_log = sign_off(tree, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert log.read_text().splitlines() == ["run signoff/central.toml", "run signoff/portage.toml"]
    assert python_log.read_text().split() == ["-m", "portage.energy_report", "verify"]


@pytest.mark.parametrize("verdict, status", [("SIGNOFF FAIL central (not signed off): failed: lvs", 1),
                                             ("SIGNOFF ERROR central: no such key", 2),
                                             ("SIGNOFF PARTIAL central", 0), ("", 0)])
def test_library_stage_waits_for_the_central_stage(tree, tmp_path, verdict, status):
    log = staged_signoff(tmp_path, verdict, status)
    result, python_log = sign_off(tree, tmp_path)
    assert result.returncode != 0
    assert log.read_text().splitlines() == ["run signoff/central.toml"]
    assert not python_log.exists()
    assert "library stage did not run" in result.stdout


def test_failed_library_stage_fails_sign_off(tree, tmp_path):
    staged_signoff(tmp_path, "SIGNOFF PASS central", 0, library_status=1)
    result, python_log = sign_off(tree, tmp_path)
    assert result.returncode != 0
    assert python_log.exists()


def test_failed_energy_verify_fails_sign_off(tree, tmp_path):
    staged_signoff(tmp_path, "SIGNOFF PASS central", 0)
    python, _ = recorder(tmp_path, "python", {"energy_report": 1})
    present = tmp_path / "portage_tiehi_1.gds"
    present.write_text("")
    result = make(tree, "signoff", f"SIGNOFF_VIEWS={present}", f"PYTHON={python}", path=tmp_path)
    assert result.returncode != 0


CENTRAL = ["portage_ebufn_8", "portage_inv_4", "portage_mux2_4", "portage_tap_1", "portage_tiehi_1", "portage_tielo_1"]
CHARACTERISED = [cell for cell in CENTRAL if cell != "portage_tap_1"]

# everything that a run of the block writes, each of which must be gone after a failed run
BLOCK_OUTPUTS = ["portage_bussel16_central.gds", "portage_bussel16_central.odb", "portage_bussel16_central.def",
                 "portage_bussel16_central.v", "portage_bussel16_central.routed.v", "portage_bussel16_central.spef",
                 "template.tcl", "flow.log", "report.log", "report.txt", "timing_tt.rpt", "timing_ss.rpt",
                 "electrical.rpt", "route_drc.rpt"]

# the views of each step; the layout's and the Verilog's own are removed by portage.build, not by the Makefile
SITE_VIEWS = ["build/lef/portage_tall.lef"]
LAYOUT_VIEWS = [f"build/{kind}/{cell}.{kind}" for cell in CENTRAL for kind in ("gds", "lef")]
EXTRACTED = [f"build/extracted/{cell}.spice" for cell in CHARACTERISED]
LIBERTY = ["build/lib/portage_central_tt_025C_1v80.lib", "build/lib/portage_central_ss_100C_1v60.lib"]
VERILOG = [f"build/verilog/{cell}.v" for cell in CENTRAL]
BLOCK_VIEWS = [f"build/block/{name}" for name in BLOCK_OUTPUTS]
VIEWS = SITE_VIEWS + LAYOUT_VIEWS + EXTRACTED + LIBERTY + VERILOG + BLOCK_VIEWS
REPLACED = {"site": SITE_VIEWS, "layout": [], "extract": EXTRACTED, "lib": EXTRACTED + LIBERTY, "verilog": VERILOG,
            "block": BLOCK_VIEWS}
REPLACED["all"] = sorted({path for step in ("site", "layout", "lib", "verilog", "block") for path in REPLACED[step]})
# what a step replaces or writes itself
OWN = {**REPLACED, "layout": LAYOUT_VIEWS}


# what each stand-in writes, as the real step does, so that a later step finds its views
WRITES = """\
  *"portage.build site"*) mkdir -p build/lef; echo new > build/lef/portage_tall.lef ;;
  *"portage.build layout"*) mkdir -p build/gds build/lef
    for cell in ${*##*--cells }; do echo new > build/gds/$cell.gds; echo new > build/lef/$cell.lef; done ;;
  *"portage.build verilog"*) mkdir -p build/verilog; for cell in ${*##*--cells }; do echo new > build/verilog/$cell.v; done ;;
  *"portage.char"*) mkdir -p build/lib
    echo new > build/lib/portage_central_tt_025C_1v80.lib; echo new > build/lib/portage_central_ss_100C_1v60.lib ;;
  "signoff extract "*) mkdir -p build/extracted; echo new > build/extracted/$3.spice ;;
  *flow.tcl*) echo routed > "$OUT/$BLOCK.odb" ;;
  *report.tcl*) echo "odb_sha256 $ODB_SHA256" > "$OUT/report.txt" ;;
"""


def stand_ins(folder, failing=None, pause=0):
    """Stand-in python, signoff and openroad that log each call and its end, write what the real step writes, and
    exit 1 on a call that contains the text `failing`."""
    folder.mkdir(exist_ok=True)
    log = folder / "calls"
    fail = f'case "$name $*" in\n  *"{failing}"*) echo "$name $* failed" >> {log}; exit 1 ;;\nesac\n' if failing else ""
    for name in ("python", "signoff", "openroad"):
        script = folder / name
        script.write_text(f'#!/bin/sh\nname={name}\necho "start $name $*" >> {log}\nsleep {pause}\n{fail}'
                          f'case "$name $*" in\n{WRITES}esac\necho "end $name $*" >> {log}\nexit 0\n')
        script.chmod(0o755)
    return folder / "python", log


def calls(log):
    return [line.split(" ", 1)[1] for line in log.read_text().splitlines() if line.startswith("start ")]


def earlier_run(tree, skip=()):
    for path in VIEWS:
        if path not in skip:
            (tree / path).parent.mkdir(parents=True, exist_ok=True)
            (tree / path).write_text("from an earlier run")
    for folder in ("functest", "functest_routed", "merge"):
        (tree / "build" / "block" / folder).mkdir(exist_ok=True)
        (tree / "build" / "block" / folder / "image.vvp").write_text("from an earlier run")


def stale(tree):
    return sorted(path for path in VIEWS if (tree / path).exists() and (tree / path).read_text() == "from an earlier run")


# a failed step of the block itself

@pytest.mark.parametrize("word", ["portage.block", "flow.tcl", "report.tcl", "merge_gds.py", "portage.functest",
                                  "routed.v", "electrical_check.py"])
def test_failed_block_step_leaves_no_block_and_no_earlier_report(tree, tmp_path, word):
    python, log = stand_ins(tmp_path / "bin", word)
    earlier_run(tree)
    out = tree / "build" / "block"

    result = make(tree, "block", f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode != 0
    assert not (out / "portage_bussel16_central.gds").exists()
    assert not (out / "portage_bussel16_central.odb").exists()
    assert [path for path in out.rglob("*") if path.is_file() and path.read_text() == "from an earlier run"] == []
    if word != "merge_gds.py":
        assert not any("merge_gds.py" in call for call in calls(log))


def test_block_runs_every_step_in_order(tree, tmp_path):
    python, log = stand_ins(tmp_path / "bin")
    earlier_run(tree, skip=BLOCK_VIEWS)
    out = "build/block"
    result = make(tree, "block", f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode == 0, result.stderr
    block_calls = calls(log)
    steps = [" ".join(call.split()[:3]) if call.startswith("python -m") else " ".join(call.split()[:2])
             for call in block_calls]
    assert steps == ["python -m portage.block", "python -m portage.functest", "python -m portage.flowvars",
                     "openroad -no_init", "python -m portage.functest", "openroad -no_init",
                     "python block/electrical_check.py", "python block/merge_gds.py"]
    assert "routed.v" in block_calls[4]
    assert f"--report {out}/electrical.rpt --odb {out}/portage_bussel16_central.odb" in block_calls[6]
    assert [call.split()[-1] for call in block_calls if call.startswith("openroad")] == ["block/flow.tcl",
                                                                                         "block/report.tcl"]


def test_report_step_gets_the_digest_of_the_odb(tree, tmp_path):
    python, _ = stand_ins(tmp_path / "bin")
    earlier_run(tree, skip=BLOCK_VIEWS)
    result = make(tree, "block", f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode == 0, result.stderr
    digest = hashlib.sha256(b"routed\n").hexdigest()
    assert (tree / "build" / "block" / "report.txt").read_text() == f"odb_sha256 {digest}\n"


# a step run alone reads the views already built

@pytest.mark.parametrize("goal, missing", [("block", "build/lib/portage_central_ss_100C_1v60.lib"),
                                           ("block", "build/lef/portage_tall.lef"),
                                           ("block", "build/verilog/portage_tap_1.v"),
                                           ("lib", "build/lef/portage_tap_1.lef"),
                                           ("extract", "build/gds/portage_inv_4.gds")])
def test_step_alone_refuses_a_missing_view(tree, tmp_path, goal, missing):
    python, log = stand_ins(tmp_path / "bin")
    earlier_run(tree, skip=[missing])
    result = make(tree, goal, f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode != 0
    assert f"views missing, so the last build failed or did not run (make all): {missing}" in result.stderr
    assert not log.exists()
    assert [path for path in REPLACED[goal] if (tree / path).exists()] == []


@pytest.mark.parametrize("goal", ["site", "layout", "extract", "lib", "verilog", "block"])
def test_step_alone_runs_no_other_step(tree, tmp_path, goal):
    python, log = stand_ins(tmp_path / "bin")
    earlier_run(tree)
    result = make(tree, goal, f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode == 0, result.stderr
    assert {step(call, goal) for call in calls(log)} == {goal}
    assert stale(tree) == sorted(path for path in VIEWS if path not in OWN[goal])


# a failed step leaves no view of an earlier run that this make would have replaced

def test_failed_extraction_leaves_no_liberty(tree, tmp_path):
    python, log = stand_ins(tmp_path / "bin")
    earlier_run(tree)
    result = make(tree, "lib", f"PYTHON={python}", path=f"{CASES / 'extract_fails'}{os.pathsep}{tmp_path / 'bin'}")
    assert result.returncode != 0
    assert "stand-in signoff: extract fails" in result.stdout + result.stderr
    assert [path for path in LIBERTY if (tree / path).exists()] == []
    assert not log.exists()


@pytest.mark.parametrize("goals, failing", [
    (["all"], "portage.build site"), (["all"], "portage.build layout"), (["all"], "signoff extract"),
    (["all"], "portage.char"), (["all"], "portage.build verilog"), (["all"], "portage.block"),
    (["lib"], "signoff extract"), (["lib"], "portage.char"),
    (["lib", "verilog", "block"], "signoff extract"), (["verilog", "block"], "portage.build verilog"),
    (["layout", "lib"], "portage.build layout")])
@pytest.mark.parametrize("jobs", ["-j1", "-j4"])
def test_failed_step_leaves_no_view_of_an_earlier_run(tree, tmp_path, goals, failing, jobs):
    python, log = stand_ins(tmp_path / "bin", failing)
    earlier_run(tree)
    result = make(tree, jobs, *goals, f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode != 0
    assert any(line.endswith("failed") for line in log.read_text().splitlines())
    replaced = {path for goal in goals for path in REPLACED[goal]}
    assert [path for path in stale(tree) if path in replaced] == []


# make -j

def step(call, extract="extract"):
    """The step of the build that a call belongs to; the extraction is the lib step's own when it runs"""
    words = call.split()
    if words[:3] == ["python", "-m", "portage.build"]:
        return words[3]
    if words[:2] == ["signoff", "extract"]:
        return extract
    if words[:3] == ["python", "-m", "portage.char"]:
        return "lib"
    return "block"


READS = {"site": [], "layout": [], "lib": ["layout"], "verilog": ["lib"], "block": ["site", "layout", "lib", "verilog"]}


@pytest.mark.parametrize("goals", [["all"], ["lib", "verilog", "block"], ["block", "layout"]])
def test_parallel_make_runs_each_step_after_the_steps_it_reads(tree, tmp_path, goals):
    python, log = stand_ins(tmp_path / "bin", pause=0.3)
    earlier_run(tree)
    result = make(tree, "-j4", *goals, f"PYTHON={python}", path=tmp_path / "bin")
    assert result.returncode == 0, result.stderr
    lines = log.read_text().splitlines()
    starts, ends = {}, {}
    for number, line in enumerate(lines):
        kind, call = line.split(" ", 1)
        (starts if kind == "start" else ends).setdefault(step(call, "lib"), []).append(number)
    taken = list(READS) if goals == ["all"] else goals
    assert sorted(starts) == sorted(taken)
    for later in taken:
        for before in READS[later]:
            if before in taken:
                assert min(starts[later]) > max(ends[before]), \
                    f"{later} started before {before} ended:\n" + "\n".join(lines)


def test_parallel_make_makes_the_calls_of_a_serial_one(tree, tmp_path):
    python, log = stand_ins(tmp_path / "bin")
    assert make(tree, "all", f"PYTHON={python}", path=tmp_path / "bin").returncode == 0
    serial = calls(log)
    log.unlink()
    assert make(tree, "-j4", "all", f"PYTHON={python}", path=tmp_path / "bin").returncode == 0
    assert sorted(calls(log)) == sorted(serial)
    assert len(serial) == len(set(serial))
