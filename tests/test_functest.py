import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from portage import functest
from portage.functest import FunctestError, Vector

ROOT = Path(__file__).parent.parent
LANES = ROOT / "block" / "portage_bussel16_central.lanes.toml"
MODELS = sorted((ROOT / "verilog").glob("portage_*.v"))
TOP = "portage_bussel16_central"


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

def good_output(count):
    lines = [f"vector {index} y {'0' * 16}" for index in range(count)]
    return "\n".join(lines + [f"done {count}", "tb.v:9: $finish called at 60000 (1ps)", ""])


def test_parser_reads_every_vector():
    assert functest.parse_output(good_output(3), 3) == ["0" * 16] * 3


def test_parser_keeps_x_and_z():
    text = good_output(1).replace("0" * 16, "01xz" * 4)
    assert functest.parse_output(text, 1) == ["01xz" * 4]


def test_parser_garbled_line():
    text = good_output(3).replace("vector 1 y 0000000000000000", "vector 1 y 00000000#0000000")
    with pytest.raises(FunctestError, match="garbled.*line 2"):
        functest.parse_output(text, 3)


def test_parser_short_line():
    text = good_output(3).replace("vector 1 y 0000000000000000", "vector 1 y 000000000000000")
    with pytest.raises(FunctestError, match="garbled"):
        functest.parse_output(text, 3)


def test_parser_long_line():
    text = good_output(3).replace("vector 1 y 0000000000000000", "vector 1 y 00000000000000000")
    with pytest.raises(FunctestError, match="garbled"):
        functest.parse_output(text, 3)


def test_parser_vector_after_done():
    text = good_output(2).replace("done 2", "done 2\nvector 1 y 0000000000000000")
    with pytest.raises(FunctestError, match="garbled.*line 4"):
        functest.parse_output(text, 2)


def test_parser_unknown_line():
    text = "VCD info: dumpfile x.vcd opened\n" + good_output(2)
    with pytest.raises(FunctestError, match="garbled.*line 1"):
        functest.parse_output(text, 2)


def test_parser_missing_line():
    text = good_output(3).replace("vector 1 y 0000000000000000\n", "")
    with pytest.raises(FunctestError, match="vector 1.*missing"):
        functest.parse_output(text, 3)


def test_parser_repeated_index():
    text = good_output(3).replace("vector 2 ", "vector 1 ")
    with pytest.raises(FunctestError, match="vector 1.*repeated"):
        functest.parse_output(text, 3)


def test_parser_index_past_the_last():
    text = good_output(3).replace("done 3", "vector 3 y 0000000000000000\ndone 3")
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
    failures = functest.compare(vectors, ["0000000000000001", "0000000000000010"])
    assert len(failures) == 1
    assert re.search(r"vector 1\b.*y\[15\].*expected 1.*got 0", failures[0])
    assert re.search(r"vector 1\b.*y\[1\].*expected 0.*got 1", failures[0])


def test_compare_x_is_no_one():
    failures = functest.compare([vector(a=0xFFFF, park=1)], ["1" * 15 + "x"])
    assert re.search(r"y\[0\].*expected 1.*got x", failures[0])


def test_compare_zero_is_no_z():
    failures = functest.compare([vector(oe_n=1)], ["z" * 15 + "0"])
    assert re.search(r"y\[0\].*expected z.*got 0", failures[0])


def test_compare_x_is_no_z():
    failures = functest.compare([vector(oe_n=1)], ["x" + "z" * 15])
    assert re.search(r"y\[15\].*expected z.*got x", failures[0])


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
    fake_tool(tmp_path / "tools", "vvp", "echo 'vector 0 y 1111111111111111'")
    monkeypatch.setenv("PATH", f"{tmp_path / 'tools'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(FunctestError, match="vector 1.*missing"):
        run(netlist, tmp_path)


def test_hung_simulation_fails(netlist, tmp_path, monkeypatch):
    fake_tool(tmp_path / "tools", "vvp", "exec sleep 5")
    monkeypatch.setenv("PATH", f"{tmp_path / 'tools'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(FunctestError, match="vvp.*0.5 s"):
        run(netlist, tmp_path, timeout=0.5)
