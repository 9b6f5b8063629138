import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from portage import functest, workfolder
from portage.functest import FunctestError, Vector
from tests.standin import WAIT, hold, in_thread, wait_for

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "functest"
LANES = ROOT / "block" / "portage_bussel16_central.lanes.toml"
MODELS = sorted((ROOT / "verilog").glob("portage_*.v"))
TOP = "portage_bussel16_central"
GUARD = 30      # seconds a simulation may take before a test fails


def vector(a=0, b=0, c=0, d=0, sel=0, oe_n=0, park=0):
    return Vector(a, b, c, d, sel, oe_n, park, "hand")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("block") / f"{TOP}.v"
    subprocess.run([sys.executable, "-m", "portage.block", "--lanes", str(LANES), "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    return out


def rewire(netlist, tmp_path, changes):
    """Copies the netlist with pins of named instances moved to other nets."""
    text = netlist.read_text()
    for (instance, pin), net in changes.items():
        block = re.search(rf"\n  \w+ {instance} \(\n.*?\n  \);", text, re.S)
        assert block, instance
        moved, count = re.subn(rf"\.{pin}\([^)]*\)", f".{pin}({net})", block.group(0))
        assert count == 1, (instance, pin)
        text = text.replace(block.group(0), moved)
    out = tmp_path / netlist.name
    out.write_text(text)
    return out


def splice(netlist, tmp_path, case):
    """Copies the netlist with the case's instances added at the end of the module."""
    text = netlist.read_text()
    assert text.count("endmodule") == 1
    out = tmp_path / netlist.name
    out.write_text(text.replace("endmodule", case.read_text() + "endmodule"))
    return out


def slowed_models(tmp_path, delay_ns):
    """The committed models with the driver's A to Z delay set to delay_ns."""
    folder = tmp_path / "models"
    folder.mkdir()
    for model in MODELS:
        text = model.read_text()
        if model.name == "portage_ebufn_8.v":
            text, count = re.subn(r"\(A => Z\) = \([^)]*\);", f"(A => Z) = ({delay_ns}, {delay_ns});", text)
            assert count == 1
        (folder / model.name).write_text(text)
    return sorted(folder.glob("*.v"))


def run(netlist, tmp_path, models=MODELS, **options):
    return functest.run(netlist, models, TOP, tmp_path / "work", **options)


def fake_tool(folder, name, script):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return path


# expected values

def test_selected_source_drives_the_bus():
    assert functest.expected(vector(a=0x8001, b=0x00F0, sel=0)) == "1000000000000001"
    assert functest.expected(vector(a=0x8001, b=0x00F0, sel=1)) == "0000000011110000"
    assert functest.expected(vector(c=0x1234, sel=2)) == "0001001000110100"


def test_d_is_zero_extended():
    assert functest.expected(vector(a=0xFFFF, d=0xFFF, sel=3)) == "0000111111111111"


def test_park_alone_drives_ones():
    assert functest.expected(vector(a=0x1234, oe_n=1, park=1)) == "1" * 16


def test_both_disabled_float():
    assert functest.expected(vector(a=0xFFFF, oe_n=1, park=0)) == "z" * 16


def test_both_enabled_fight_on_zeros():
    assert functest.expected(vector(b=0xA50F, sel=1, oe_n=0, park=1)) == "1x1xx1x1xxxx1111"
    assert functest.expected(vector(d=0x0F0, sel=3, oe_n=0, park=1)) == "xxxxxxxx1111xxxx"


# vector list

def test_vectors_are_fixed():
    assert functest.vectors() == functest.vectors()


def test_every_source_gets_a_walking_one():
    width = {"a": 16, "b": 16, "c": 16, "d": 12}
    for sel, name in enumerate("abcd"):
        chosen = [v for v in functest.vectors() if v.sel == sel and not v.oe_n and not v.park]
        values = {getattr(v, name) for v in chosen}
        assert {1 << bit for bit in range(width[name])} <= values, name


def test_every_mode_is_covered():
    modes = {(v.oe_n, v.park) for v in functest.vectors()}
    assert modes == {(0, 0), (1, 1), (1, 0), (0, 1)}
    fights = {v.sel for v in functest.vectors() if (v.oe_n, v.park) == (0, 1)}
    assert fights == {0, 1, 2, 3}


def test_testbench_ends_with_finish():
    text = functest.testbench(functest.vectors()[:2], TOP)
    assert text.rstrip().endswith("endmodule")
    assert text.index("$finish") > text.rindex("vector %0d")


# output parser

def line(index, value="0" * 16, moved="0" * 16):
    return f"vector {index} y {value} moved {moved}"


def good_output(count, finish=None):
    lines = [line(index) for index in range(count)]
    finish = finish or f"{count * functest.STEP_NS * 1000} (1ps)"
    return "\n".join(lines + [f"done {count}", f"tb.v:9: $finish called at {finish}", ""])


def test_parser_reads_every_vector():
    assert functest.parse_output(good_output(3), 3) == [("0" * 16, "0" * 16)] * 3


def test_parser_keeps_x_and_z():
    text = good_output(1).replace(line(0), line(0, "01xz" * 4, "0011" * 4))
    assert functest.parse_output(text, 1) == [("01xz" * 4, "0011" * 4)]


def test_parser_moved_is_zero_or_one():
    text = good_output(2).replace(line(1), line(1, moved="0" * 15 + "x"))
    with pytest.raises(FunctestError, match="garbled.*line 2"):
        functest.parse_output(text, 2)


def test_parser_moved_missing():
    text = good_output(2).replace(line(1), line(1).split(" moved")[0])
    with pytest.raises(FunctestError, match="garbled.*line 2"):
        functest.parse_output(text, 2)


def test_parser_finish_in_nanoseconds():
    text = good_output(3, finish=f"{3 * functest.STEP_NS} (1ns)")
    assert len(functest.parse_output(text, 3)) == 3


@pytest.mark.parametrize("picoseconds", [3 * functest.STEP_NS * 1000 - 1, 3 * functest.STEP_NS * 1000 + 1,
                                         2 * functest.STEP_NS * 1000, 4 * functest.STEP_NS * 1000])
def test_parser_finish_off_the_last_step(picoseconds):
    text = good_output(3, finish=f"{picoseconds} (1ps)")
    with pytest.raises(FunctestError, match=f"finish.*at {picoseconds / 1000:g} ns.*\\({3 * functest.STEP_NS} ns\\)"):
        functest.parse_output(text, 3)


def test_parser_no_finish_line():
    text = "\n".join(entry for entry in good_output(3).splitlines() if "$finish" not in entry)
    with pytest.raises(FunctestError, match="did not reach \\$finish"):
        functest.parse_output(text, 3)


def test_parser_finish_unknown_unit():
    with pytest.raises(FunctestError, match="garbled"):
        functest.parse_output(good_output(3, finish="60 (1min)"), 3)


def test_parser_garbled_line():
    text = good_output(3).replace(line(1), line(1, "00000000#0000000"))
    with pytest.raises(FunctestError, match="garbled.*line 2"):
        functest.parse_output(text, 3)


def test_parser_short_line():
    text = good_output(3).replace(line(1), line(1, "0" * 15))
    with pytest.raises(FunctestError, match="garbled"):
        functest.parse_output(text, 3)


def test_parser_long_line():
    text = good_output(3).replace(line(1), line(1, "0" * 17))
    with pytest.raises(FunctestError, match="garbled"):
        functest.parse_output(text, 3)


def test_parser_vector_after_done():
    text = good_output(2).replace("done 2", f"done 2\n{line(1)}")
    with pytest.raises(FunctestError, match="garbled.*line 4"):
        functest.parse_output(text, 2)


def test_parser_unknown_line():
    text = "VCD info: dumpfile x.vcd opened\n" + good_output(2)
    with pytest.raises(FunctestError, match="garbled.*line 1"):
        functest.parse_output(text, 2)


def test_parser_missing_line():
    text = good_output(3).replace(f"{line(1)}\n", "")
    with pytest.raises(FunctestError, match="vector 1.*missing"):
        functest.parse_output(text, 3)


def test_parser_repeated_index():
    text = good_output(3).replace("vector 2 ", "vector 1 ")
    with pytest.raises(FunctestError, match="vector 1.*repeated"):
        functest.parse_output(text, 3)


def test_parser_index_past_the_last():
    text = good_output(3).replace("done 3", f"{line(3)}\ndone 3")
    with pytest.raises(FunctestError, match="vector 3.*only 3"):
        functest.parse_output(text, 3)


def test_parser_no_done_line():
    text = good_output(3).replace("done 3\n", "")
    with pytest.raises(FunctestError, match="done"):
        functest.parse_output(text, 3)


def test_parser_wrong_done_count():
    with pytest.raises(FunctestError, match="done"):
        functest.parse_output(good_output(3).replace("done 3", "done 2"), 3)


def test_parser_empty_output():
    with pytest.raises(FunctestError):
        functest.parse_output("", 3)


# comparison

def test_compare_names_vector_and_bit():
    vectors = [vector(a=0x0001), vector(a=0x8000)]
    failures = functest.compare(vectors, [("0000000000000001", "0" * 16), ("0000000000000010", "0" * 16)])
    assert len(failures) == 1
    assert re.search(r"vector 1\b.*y\[15\].*expected 1.*got 0", failures[0])
    assert re.search(r"vector 1\b.*y\[1\].*expected 0.*got 1", failures[0])


def test_compare_x_is_no_one():
    failures = functest.compare([vector(a=0xFFFF, park=1)], [("1" * 15 + "x", "0" * 16)])
    assert re.search(r"y\[0\].*expected 1.*got x", failures[0])


def test_compare_zero_is_no_z():
    failures = functest.compare([vector(oe_n=1)], [("z" * 15 + "0", "0" * 16)])
    assert re.search(r"y\[0\].*expected z.*got 0", failures[0])


def test_compare_x_is_no_z():
    failures = functest.compare([vector(oe_n=1)], [("x" + "z" * 15, "0" * 16)])
    assert re.search(r"y\[15\].*expected z.*got x", failures[0])


def test_compare_bit_that_moved_fails():
    vectors = [vector(a=0x0001), vector(a=0x8000)]
    failures = functest.compare(vectors, [("0000000000000001", "0" * 16), ("1000000000000000", "0" * 15 + "1")])
    assert len(failures) == 1
    assert re.search(rf"vector 1\b.*y\[0\] changed within {functest.SETTLE_NS} ns of the sample", failures[0])
    assert "y[15]" not in failures[0]


def test_compare_reports_moved_and_wrong_bits():
    failures = functest.compare([vector(a=0x0001)], [("1000000000000000", "1" + "0" * 15)])
    assert re.search(r"y\[15\] expected 0, got 1.*y\[15\] changed within", failures[0])
    assert re.search(r"y\[0\] expected 1, got 0", failures[0])


# simulation

def test_committed_netlist_passes(netlist, tmp_path, capsys):
    argv = ["--netlist", str(netlist), "--models", *map(str, MODELS), "--top", TOP, "--work", str(tmp_path)]
    assert functest.main(argv) == 0
    out = capsys.readouterr().out.strip().splitlines()
    count = len(functest.vectors())
    assert out == [f"functest: {TOP}: {count} of {count} vectors passed"]


def test_relative_work_folder(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    argv = ["--netlist", str(netlist), "--models", *map(str, MODELS), "--top", TOP, "--work", "build/functest"]
    assert functest.main(argv) == 0, capsys.readouterr().err


def test_crossed_bus_bits_fail(netlist, tmp_path):
    crossed = rewire(netlist, tmp_path, {("drive_3", "Z"): "y[4]", ("drive_4", "Z"): "y[3]"})
    report = run(crossed, tmp_path)
    assert report.failures
    assert any(re.search(r"vector \d+ .*y\[3\]", failure) for failure in report.failures)
    assert any(re.search(r"vector \d+ .*y\[4\]", failure) for failure in report.failures)


def test_crossed_data_bits_fail(netlist, tmp_path):
    crossed = rewire(netlist, tmp_path, {("mux_cd_9", "A0"): "c[10]", ("mux_cd_10", "A0"): "c[9]"})
    report = run(crossed, tmp_path)
    assert report.failures
    assert all("sel 2" in failure for failure in report.failures)
    assert any(re.search(r"y\[9\]", failure) for failure in report.failures)


def test_crossed_selects_fail(netlist, tmp_path):
    crossed = rewire(netlist, tmp_path, {("mux_ab_6", "S"): "sel[1]", ("mux_6", "S"): "sel[0]"})
    report = run(crossed, tmp_path)
    assert any(re.search(r"vector \d+ .*y\[6\]", failure) for failure in report.failures)


def test_failures_exit_one(netlist, tmp_path, capsys):
    crossed = rewire(netlist, tmp_path, {("drive_3", "Z"): "y[4]", ("drive_4", "Z"): "y[3]"})
    argv = ["--netlist", str(crossed), "--models", *map(str, MODELS), "--top", TOP, "--work", str(tmp_path / "w")]
    assert functest.main(argv) == 1
    out = capsys.readouterr().out
    assert re.search(r"vector \d+ .*y\[3\].*expected .*got ", out)
    assert "failed" in out.splitlines()[-1]


# missing or broken inputs

def test_missing_model_fails_naming_it(netlist, tmp_path):
    gone = tmp_path / "portage_mux2_4.v"
    with pytest.raises(FunctestError, match=re.escape(str(gone))):
        run(netlist, tmp_path, models=[*MODELS, gone])


def test_missing_netlist_fails_naming_it(tmp_path):
    gone = tmp_path / "none.v"
    with pytest.raises(FunctestError, match=re.escape(str(gone))):
        run(gone, tmp_path)


def test_missing_model_exits_one(netlist, tmp_path, capsys):
    gone = tmp_path / "portage_mux2_4.v"
    argv = ["--netlist", str(netlist), "--models", str(gone), "--top", TOP, "--work", str(tmp_path)]
    assert functest.main(argv) == 1
    assert str(gone) in capsys.readouterr().err


def test_model_left_out_fails(netlist, tmp_path):
    models = [path for path in MODELS if path.name != "portage_ebufn_8.v"]
    with pytest.raises(FunctestError, match="iverilog"):
        run(netlist, tmp_path, models=models)


def test_garbled_netlist_fails(netlist, tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(netlist.read_text().replace("endmodule", ""))
    with pytest.raises(FunctestError, match="iverilog"):
        run(broken, tmp_path)


def test_wrong_top_fails(netlist, tmp_path):
    with pytest.raises(FunctestError, match="iverilog"):
        functest.run(netlist, MODELS, "portage_nothing", tmp_path / "work")


def test_no_iverilog_on_path(netlist, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("vvp"), tools / "vvp")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(FunctestError, match="iverilog.*PATH"):
        run(netlist, tmp_path)


def test_no_vvp_on_path(netlist, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(FunctestError, match="vvp.*PATH"):
        run(netlist, tmp_path)


def test_vvp_error_fails(netlist, tmp_path, monkeypatch):
    fake_tool(tmp_path / "tools", "vvp", "echo 'sim.vvp: unable to open input file' >&2\nexit 1")
    monkeypatch.setenv("PATH", f"{tmp_path / 'tools'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(FunctestError, match="vvp.*unable to open"):
        run(netlist, tmp_path)


def test_vvp_error_on_exit_zero_fails(netlist, tmp_path, monkeypatch):
    fake_tool(tmp_path / "tools", "vvp", "echo 'ERROR: tb.v:3: no such system task' >&2")
    monkeypatch.setenv("PATH", f"{tmp_path / 'tools'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(FunctestError, match="vvp.*no such system task"):
        run(netlist, tmp_path)


def test_vvp_truncated_output_fails(netlist, tmp_path, monkeypatch):
    fake_tool(tmp_path / "tools", "vvp", f"echo '{line(0, '1' * 16)}'")
    monkeypatch.setenv("PATH", f"{tmp_path / 'tools'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(FunctestError, match="vector 1.*missing"):
        run(netlist, tmp_path)


def test_hung_simulation_fails(netlist, tmp_path, monkeypatch):
    fake_tool(tmp_path / "tools", "vvp", "exec sleep 5")
    monkeypatch.setenv("PATH", f"{tmp_path / 'tools'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(FunctestError, match="vvp.*0.5 s"):
        run(netlist, tmp_path, timeout=0.5)


# two runs on one work folder

@pytest.fixture
def held_vvp(tmp_path, monkeypatch):
    """PATH with a stand-in vvp that waits for the go file; returns (go file, file listing each start's folder)."""
    monkeypatch.setenv("PORTAGE_STANDIN_VVP", shutil.which("vvp"))
    return hold(tmp_path, monkeypatch, "vvp", CASES / "vvp_standin.sh")


def test_second_run_on_a_folder_in_use_refused(netlist, tmp_path, held_vvp):
    go, started = held_vvp
    work = tmp_path / "work"
    crossed = rewire(netlist, tmp_path, {("drive_3", "Z"): "y[4]", ("drive_4", "Z"): "y[3]"})
    thread, outcome = in_thread(lambda: functest.run(crossed, MODELS, TOP, work))
    try:
        wait_for(started, "vvp")
        with pytest.raises(FunctestError, match=re.escape(f"work folder {work} is in use by another run")):
            functest.run(netlist, MODELS, TOP, work, timeout=5)
    finally:
        go.touch()
    thread.join(WAIT)
    assert not thread.is_alive() and "error" not in outcome
    assert any(re.search(r"y\[3\]", failure) for failure in outcome["value"].failures)
    assert started.read_text().splitlines() == [str(work)]


def test_run_on_a_held_folder_exits_one(netlist, tmp_path, capsys):
    work = tmp_path / "work"
    argv = ["--netlist", str(netlist), "--models", *map(str, MODELS), "--top", TOP, "--work", str(work)]
    with workfolder.owned(work, RuntimeError):
        assert functest.main(argv) == 1
    assert f"functest: work folder {work} is in use by another run" in capsys.readouterr().err
    assert not (work / f"{functest.TESTBENCH}.v").exists()


def test_folder_is_free_after_a_run(netlist, tmp_path):
    assert run(netlist, tmp_path).failures == []
    assert run(netlist, tmp_path).failures == []
    with workfolder.owned(tmp_path / "work", RuntimeError):
        pass


def test_work_folder_that_is_a_file_fails(netlist, tmp_path):
    (tmp_path / "work").write_text("")
    with pytest.raises(FunctestError, match=re.escape(f"work folder {tmp_path / 'work'}")):
        run(netlist, tmp_path)


# loops and settling, in simulated time

def test_loop_on_the_bus_fails(netlist, tmp_path):
    looped = splice(rewire(netlist, tmp_path, {("mux_ab_0", "A0"): "loop_0"}), tmp_path, CASES / "loop_on_bus.v")
    report = run(looped, tmp_path, timeout=GUARD)
    assert report.count == len(functest.vectors())
    assert report.failures
    assert all("sel 0, oe_n 0" in failure for failure in report.failures)
    assert any(re.search(r"y\[0\] changed within", failure) for failure in report.failures)
    assert not any(re.search(r"y\[([1-9]|1[0-5])\]", failure) for failure in report.failures)


def test_loop_off_the_bus_passes(netlist, tmp_path):
    ringed = splice(netlist, tmp_path, CASES / "loop_off_bus.v")
    report = run(ringed, tmp_path, timeout=GUARD)
    assert (report.count, report.failures) == (len(functest.vectors()), [])


def test_driver_that_settles_before_the_window_passes(netlist, tmp_path):
    # the data path ahead of the driver adds at most 0.55 ns
    delay = functest.STEP_NS - functest.SETTLE_NS - 0.6
    report = run(netlist, tmp_path, models=slowed_models(tmp_path, delay), timeout=GUARD)
    assert report.failures == []


def test_driver_that_settles_inside_the_window_fails(netlist, tmp_path):
    delay = functest.STEP_NS - functest.SETTLE_NS
    report = run(netlist, tmp_path, models=slowed_models(tmp_path, delay), timeout=GUARD)
    assert report.failures
    assert all("changed within" in failure for failure in report.failures)
