import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from portage import spice
from portage.char import __main__ as char_main, cellspec
from portage.char.deck import Corner
from portage.char.run import CharError, bench, combinational_run, edge_figures, execute
from portage.char.characterise import _job

CASES = Path(__file__).parent / "cases" / "char"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
INV = cellspec.cell("portage_inv_4")
ARC = cellspec.arcs(INV)[0]


def inverter_job(tmp_path, runs, name="portage_inv_4 A_Y tt_025C_1v80"):
    the_bench = bench(INV, TT, CASES / "portage_inv_4.spice", spice.MODELS, name, "Y")
    return _job(name, INV, TT, the_bench, runs, tmp_path / name.replace(" ", "_"))


def shortened(run, end):
    """The run with its last edge, and the run itself, ending at `end`."""
    edges = run.edges[:-1] + (dataclasses.replace(run.edges[-1], end=end),)
    return dataclasses.replace(run, edges=edges, stop=end)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """One table point of the inverter run in full: the run, its figures, and the rising output's 80 % time."""
    run = combinational_run(INV, ARC, {}, TT, 3, 3)
    job = inverter_job(tmp_path_factory.mktemp("reference"), [run])
    figures = execute(job)[0]
    log = (job.folder / "run.log").read_text()
    match = re.search(r"^s1\s*=\s*\S+\s+targ=\s*(\S+)", log, re.M)
    assert match, "the slew measurement's target time is not in the log"
    return run, figures, float(match.group(1))


# a full point

def test_point_gives_delay_slew_energy_and_capacitance(reference):
    run, figures, _ = reference
    rise = edge_figures(figures, 1, TT.vdd, run.load_f, run.edges[1], run.label)
    fall = edge_figures(figures, 0, TT.vdd, run.load_f, run.edges[0], run.label)
    assert 0 < fall["delay"] < rise["delay"] < 1e-9
    assert 0 < rise["slew"] < 1e-9 and 0 < fall["slew"] < 1e-9
    assert rise["energy"] + fall["energy"] > 0
    # four gates of 0.15 um over 6.6 um of width hold a few fF
    assert 3e-15 < rise["cin"] < 20e-15


# the NaN guard

def test_window_one_step_too_short_fails_the_arc(reference, tmp_path):
    run, _, crossing = reference
    # the window ends one largest step before the rising output's 80 % crossing
    short = shortened(run, crossing - run.max_step)
    got = execute(inverter_job(tmp_path, [short]))[0]
    with pytest.raises(CharError, match=r"portage_inv_4 A_Y tt_025C_1v80.*point 3,3.*after its window ends"):
        edge_figures(got, 1, TT.vdd, short.load_f, short.edges[1], short.label)


def test_window_that_ends_before_settling_fails_the_arc(reference, tmp_path):
    run, figures, crossing = reference
    # past every crossing, but the output is not within 1 % of its rail yet
    short = shortened(run, crossing + 3 * run.max_step)
    got = execute(inverter_job(tmp_path, [short]))[0]
    with pytest.raises(CharError, match=r"point 3,3.*not within 1 %"):
        edge_figures(got, 1, TT.vdd, short.load_f, short.edges[1], short.label)


# bad input stops the build

def characterise_cli(tmp_path, netlist, capsys, models=None):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(netlist, extracted / "portage_inv_4.spice")
    out = tmp_path / "lib"
    args = ["--cells", "portage_inv_4", "--library", "portage_demo", "--out", str(out), "--work", str(tmp_path / "char"),
            "--extracted", str(extracted), "--limits", str(CASES / "tt_only.limits.toml"),
            "--lef", str(Path(__file__).parent.parent / "lef")]
    if models:
        args += ["--models", str(models)]
    status = char_main.main(args)
    return status, capsys.readouterr().err, out


def test_netlist_without_an_output_pin_stops(tmp_path, capsys):
    status, error, out = characterise_cli(tmp_path, CASES / "no_output_inv_4.spice", capsys)
    assert status == 1
    assert "portage_inv_4: " in error and "portage_inv_4.spice has no port Y" in error
    assert "no Liberty file written" in error
    assert not list(out.iterdir())


def test_missing_model_file_stops(tmp_path, capsys):
    status, error, out = characterise_cli(tmp_path, CASES / "portage_inv_4.spice", capsys,
                                          models=tmp_path / "nokit.lib.spice")
    assert status == 1
    assert "nokit.lib.spice" in error and "portage_inv_4" in error and "tt_025C_1v80" in error
    assert not list(out.iterdir())


def test_failed_measurement_stops(tmp_path, capsys):
    status, error, out = characterise_cli(tmp_path, CASES / "open_output_inv_4.spice", capsys)
    assert status == 1
    assert "portage_inv_4 A_Y" in error and "tt_025C_1v80" in error and "(point 0,0)" in error
    assert "ngspice says: Error: measure" in error
    assert not list(out.iterdir())
