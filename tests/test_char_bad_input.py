import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from portage import cells
from portage.char import __main__ as char_main, cellspec, characterise
from portage.char.deck import Bench, DeckError, transient
from portage.char.run import CharError, Job, combinational_run, execute, owned, run_all
from portage.spice import Corner
from tests.standin import WAIT, hold, in_thread, wait_for
from tests.test_char_units import inv_data

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char"
LEAKAGE = Path(__file__).parent / "fixtures" / "char" / "inv_4_leakage.txt"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SS = Corner("ss_100C_1v60", "ss", 1.6, 100.0)
LIMITS = ROOT / "signoff" / "central.limits.toml"


# a stand-in ngspice that waits for the test

@pytest.fixture
def standin(tmp_path, monkeypatch):
    """PATH with a stand-in ngspice; returns (go file, file listing each start's folder)."""
    monkeypatch.setenv("PORTAGE_STANDIN_ANSWER", str(LEAKAGE))
    return hold(tmp_path, monkeypatch, "ngspice", CASES / "ngspice_standin.sh")


def leakage_job(folder, name="portage_inv_4 leakage tt_025C_1v80"):
    return Job(name, "portage_inv_4", TT, "* stand-in deck\n", ["state !A", "state A"], ["ip", "ib"], folder)


# two runs in one work folder

def test_second_run_on_a_folder_in_use_refused(tmp_path, standin):
    go, started = standin
    folder = tmp_path / "job"
    thread, outcome = in_thread(lambda: execute(leakage_job(folder)))
    wait_for(started, "ngspice")
    with pytest.raises(CharError, match=f"work folder {folder} is in use by another run"):
        execute(leakage_job(folder, "portage_inv_4 other job"))
    go.touch()
    thread.join(WAIT)
    assert not thread.is_alive() and "error" not in outcome
    assert outcome["value"][1] == {"ip": -7.38284e-10, "ib": -6.14327e-12}
    assert started.read_text().splitlines() == [str(folder)]


def test_job_reads_only_the_log_it_wrote(tmp_path, standin):
    go, started = standin
    folder = tmp_path / "job"
    thread, outcome = in_thread(lambda: execute(leakage_job(folder)))
    wait_for(started, "ngspice")
    # another writer puts a log of other figures at the same path while the run is going
    (folder / "run.log").unlink()
    (folder / "run.log").write_text("RESULT 0 ip=1 ib=1 END\nRESULT 1 ip=1 ib=1 END\n")
    go.touch()
    thread.join(WAIT)
    assert outcome.get("value") == [{"ip": -4.37619e-12, "ib": 3.46945e-17}, {"ip": -7.38284e-10, "ib": -6.14327e-12}]


def test_folder_is_free_after_a_run(tmp_path, standin):
    go, _ = standin
    go.touch()
    folder = tmp_path / "job"
    execute(leakage_job(folder))
    with owned(folder):
        pass


@pytest.mark.parametrize("names", [("a", "a", "b"), ("a", "b", "a"), ("b", "a", "a")])
def test_two_jobs_of_one_name_refused(tmp_path, standin, names):
    go, started = standin
    go.touch()
    jobs = [leakage_job(tmp_path / f"job{k}", name) for k, name in enumerate(names)]
    with pytest.raises(CharError, match="two jobs named 'a'"):
        run_all(jobs, 2)
    assert not started.exists()


def test_two_jobs_in_one_folder_refused(tmp_path, standin):
    go, started = standin
    go.touch()
    jobs = [leakage_job(tmp_path / "job", "a"), leakage_job(tmp_path / "other", "b"),
            leakage_job(tmp_path / "other" / ".." / "job", "c")]
    with pytest.raises(CharError, match="jobs 'a' and 'c' share the work folder"):
        run_all(jobs, 2)
    assert not started.exists()


def cli(tmp_path, *extra, netlists=(("portage_inv_4", CASES / "portage_inv_4.spice"),), work=None, out=None):
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    for name, netlist in netlists:
        shutil.copy(netlist, extracted / f"{name}.spice")
    args = ["--out", str(out or tmp_path / "lib"), "--work", str(work or tmp_path / "char"),
            "--extracted", str(extracted), "--limits", str(CASES / "tt_only.limits.toml"),
            "--lef", str(ROOT / "lef"), *extra]
    return char_main.main(args)


def test_second_characterisation_on_one_work_folder_refused(tmp_path, standin, capsys):
    go, started = standin
    work = tmp_path / "char"
    for run in ("first", "second"):
        (tmp_path / run).mkdir()
    first, outcome = in_thread(lambda: cli(tmp_path / "first", "--cells", "portage_inv_4", "--library", "one",
                                           work=work))
    wait_for(started, "ngspice")
    deck = work / "tt_025C_1v80" / "portage_inv_4" / "leakage" / "deck.sp"
    assert deck.exists()
    status = cli(tmp_path / "second", "--cells", "portage_inv_4", "--library", "two", work=work)
    assert status == 1
    assert f"work folder {work} is in use by another run" in capsys.readouterr().err
    # the first run's folder is as it left it
    assert deck.exists()
    go.touch()
    first.join(WAIT)
    assert not first.is_alive()


# repeated names

TT_TEXT = '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
SS_TEXT = '[[corner]]\nname = "tt_025C_1v80"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n'


@pytest.mark.parametrize("texts", [(TT_TEXT, SS_TEXT), (SS_TEXT, TT_TEXT)])
def test_repeated_corner_refused(tmp_path, capsys, texts):
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(texts))
    status = char_main.main(["--cells", *cells.CENTRAL, "--limits", str(limits), "--out", str(tmp_path / "lib"),
                             "--work", str(tmp_path / "char")])
    error = capsys.readouterr().err
    assert status == 1
    assert f"{limits}:6: corner tt_025C_1v80 repeated" in error
    assert not (tmp_path / "lib").exists() and not (tmp_path / "char").exists()


def test_repeated_corner_given_directly_refused(tmp_path):
    with pytest.raises(CharError, match="corner tt_025C_1v80 given twice"):
        characterise.characterise(["portage_inv_4"], [TT, SS, TT], 1, tmp_path / "char", tmp_path, tmp_path)


@pytest.mark.parametrize("names, places", [
    (["portage_inv_4", "portage_inv_4", "portage_mux2_4"], (1, 2)),
    (["portage_mux2_4", "portage_inv_4", "portage_inv_4"], (2, 3)),
    (["portage_inv_4", "portage_mux2_4", "portage_inv_4"], (1, 3)),
])
def test_repeated_cell_refused(tmp_path, capsys, names, places):
    status = cli(tmp_path, "--cells", *names, "--library", "demo")
    assert status == 1
    assert f"cell portage_inv_4 named twice (places {places[0]} and {places[1]})" in capsys.readouterr().err
    assert not (tmp_path / "char").exists()


def test_unknown_cell_refused(tmp_path, capsys):
    assert cli(tmp_path, "--cells", "portage_inv_4", "nokit_inv_4", "--library", "demo") == 1
    assert "no characterisation entry for nokit_inv_4" in capsys.readouterr().err


# a subset of the central cells

def test_subset_does_not_take_the_central_library(tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    central = [out / f"portage_central_{corner}.lib" for corner in ("tt_025C_1v80", "ss_100C_1v60")]
    for path in central:
        path.write_text("earlier run\n")
    assert cli(tmp_path, "--cells", "portage_tap_1", out=out) == 1
    assert cli(tmp_path, "--cells", "portage_inv_4", out=out) == 1
    assert "not the central cells" in capsys.readouterr().err
    assert cli(tmp_path, "--cells", *cells.CENTRAL[:-1], out=out) == 1
    assert "not the central cells" in capsys.readouterr().err
    assert [path.read_text() for path in central] == ["earlier run\n"] * 2


def test_central_cells_in_any_order_take_the_central_library():
    assert char_main.library_name(list(reversed(cells.CENTRAL)), None) == "portage_central"
    assert char_main.library_name(list(reversed(cells.CENTRAL)), "portage_central") == "portage_central"
    assert char_main.library_name(["portage_inv_4"], "portage_demo") == "portage_demo"


@pytest.mark.parametrize("names", [["portage_inv_4"], cells.CENTRAL[:-1], [*cells.CENTRAL, "portage_inv_4"]])
def test_central_name_given_by_hand_needs_the_central_cells(names):
    with pytest.raises(CharError, match="not the central cells"):
        char_main.library_name(list(names), "portage_central")


@pytest.mark.parametrize("library", ["", " ", "lib/portage_central", "../x"])
def test_library_name_must_be_a_file_name(library):
    with pytest.raises(CharError, match="is not a file name"):
        char_main.library_name(["portage_inv_4"], library)


def test_tap_alone_refused(tmp_path, capsys):
    assert cli(tmp_path, "--cells", "portage_tap_1", "--library", "taps") == 1
    assert "no cell to characterise in portage_tap_1" in capsys.readouterr().err
    assert characterise.cell_list(["portage_tap_1", "portage_inv_4"]) == ["portage_tap_1", "portage_inv_4"]


# tie-cell pins

@pytest.mark.parametrize("netlist, message", [
    ("tiehi_renamed.spice", "portage_tiehi_1: .*portage_tiehi_1.spice has port HIGH, which the cell does not have, "
                            "and no port HI"),
    ("tiehi_extra_port.spice", "portage_tiehi_1: .*portage_tiehi_1.spice has port LOW, which the cell does not "
                               "have\n"),
])
def test_tie_cell_ports_checked(tmp_path, capsys, netlist, message):
    status = cli(tmp_path, "--cells", "portage_tiehi_1", "--library", "ties",
                 netlists=(("portage_tiehi_1", CASES / netlist),))
    error = capsys.readouterr().err
    assert status == 1
    assert re.search(message, error), error
    # refused before any run
    assert not (tmp_path / "char" / "tt_025C_1v80").exists()


def test_missing_port_named():
    with pytest.raises(CharError, match="portage_inv_4: .*no_output_inv_4.spice has no port Y"):
        characterise.check_ports(cellspec.cell("portage_inv_4"), CASES / "no_output_inv_4.spice")
    characterise.check_ports(cellspec.cell("portage_inv_4"), CASES / "portage_inv_4.spice")
    characterise.check_ports(cellspec.cell("portage_tiehi_1"), ROOT / "cells" / "portage_tiehi_1.cdl")


# Liberty written whole

def canned_inverter():
    return {**inv_data(), "name": "portage_inv_4"}


@pytest.fixture
def canned(monkeypatch):
    """The characteriser replaced by canned data at both central corners, so only the writing is tested."""
    def fake(names, corners, count, work, extracted, models):
        return {corner.name: [canned_inverter()] for corner in corners}
    monkeypatch.setattr(characterise, "characterise", fake)


def both_corners(tmp_path, out, library="demo"):
    (tmp_path / "extracted").mkdir(exist_ok=True)
    return char_main.main(["--cells", "portage_inv_4", "--library", library, "--out", str(out),
                           "--work", str(tmp_path / "char"), "--extracted", str(tmp_path / "extracted"),
                           "--limits", str(LIMITS), "--lef", str(ROOT / "lef")])


def test_both_files_written(tmp_path, canned, capsys):
    out = tmp_path / "lib"
    assert both_corners(tmp_path, out) == 0
    assert sorted(path.name for path in out.iterdir()) == ["demo_ss_100C_1v60.lib", "demo_tt_025C_1v80.lib"]


@pytest.mark.parametrize("blocked", ["tt_025C_1v80", "ss_100C_1v60"])
def test_one_unwritable_file_leaves_neither(tmp_path, canned, capsys, blocked):
    out = tmp_path / "lib"
    out.mkdir()
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        (out / f"demo_{corner}.lib").write_text("earlier run\n")
    # a folder where one corner's file goes
    (out / f"demo_{blocked}.lib").unlink()
    (out / f"demo_{blocked}.lib").mkdir()
    assert both_corners(tmp_path, out) == 1
    error = capsys.readouterr().err
    assert f"can't write {out / f'demo_{blocked}.lib'}" in error and "Traceback" not in error
    assert sorted(path.name for path in out.iterdir()) == [f"demo_{blocked}.lib"]


def test_failed_run_removes_the_earlier_files(tmp_path, monkeypatch, capsys):
    def failing(names, corners, count, work, extracted, models):
        raise CharError("portage_inv_4 A_Y tt_025C_1v80: stand-in failure")
    monkeypatch.setattr(characterise, "characterise", failing)
    out = tmp_path / "lib"
    out.mkdir()
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        (out / f"demo_{corner}.lib").write_text("earlier run\n")
    assert both_corners(tmp_path, out) == 1
    assert "stand-in failure" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_output_folder_whose_parent_is_missing(tmp_path, canned, capsys):
    out = tmp_path / "a" / "b"
    assert both_corners(tmp_path, out) == 0
    assert sorted(path.name for path in out.iterdir()) == ["demo_ss_100C_1v60.lib", "demo_tt_025C_1v80.lib"]


def test_output_folder_under_a_file(tmp_path, canned, capsys):
    plain = tmp_path / "plain"
    plain.write_text("")
    assert both_corners(tmp_path, plain / "lib") == 1
    error = capsys.readouterr().err
    assert f"output folder {plain / 'lib'}" in error and "Traceback" not in error


def test_work_folder_under_a_file(tmp_path, capsys):
    plain = tmp_path / "plain"
    plain.write_text("")
    assert cli(tmp_path, "--cells", "portage_inv_4", "--library", "demo", work=plain / "char") == 1
    error = capsys.readouterr().err
    assert f"work folder {plain / 'char'}" in error and "Traceback" not in error


# messages that name where

def test_function_of_an_unknown_pin_names_cell_and_pin(monkeypatch):
    inverter = cellspec.cell("portage_inv_4")
    bad = dataclasses.replace(inverter, outputs=(cellspec.Output("Y", "!B"),))
    monkeypatch.setitem(cellspec.CELLS, "portage_inv_4", bad)
    with pytest.raises(CharError, match="portage_inv_4 pin Y: function names pin B, which is not an input"):
        characterise.cell_list(["portage_inv_4"])
    enable = dataclasses.replace(inverter, outputs=(cellspec.Output("Y", "!A", three_state="OE"),))
    monkeypatch.setitem(cellspec.CELLS, "portage_inv_4", enable)
    with pytest.raises(CharError, match="portage_inv_4 pin Y: three_state names pin OE"):
        characterise.cell_list(["portage_inv_4"])


def test_value_that_is_not_finite_names_run_and_pin():
    inverter = cellspec.cell("portage_inv_4")
    run = combinational_run(inverter, cellspec.arcs(inverter)[0], {}, TT, 3, 3)
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    bench = Bench(inverter.name, ports, "/n", "/m", TT, "portage_inv_4 A_Y tt_025C_1v80", output="Y")
    wave = list(run.waves["A"])
    wave[2] = (wave[2][0], math.nan)
    bad = dataclasses.replace(run, waves={"A": tuple(wave)})
    with pytest.raises(DeckError, match=r"portage_inv_4 A_Y tt_025C_1v80: run .*point 3,3.*: A has the point "
                                        r"\(.*, nan\), which is not finite"):
        transient(bench, [run, bad])
    with pytest.raises(DeckError, match="load nan is not finite"):
        transient(bench, [run, dataclasses.replace(run, load_f=math.nan)])
    hot = Corner("tt_025C_1v80", "tt", 1.8, math.nan)
    with pytest.raises(DeckError, match="portage_inv_4 A_Y tt_025C_1v80: corner tt_025C_1v80 temp: value nan"):
        transient(dataclasses.replace(bench, corner=hot), [run])
