"""The sizing sweep of the central cells: its netlists and sites, its bench decks and figures, the choice, and the
drive comparison at the kit's largest load."""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from cells.sizing import circuits, drive, sweep
from cells.sizing.sweep import Entry, SweepError, choose, read_table
from portage import energy
from portage.energy import EnergyError
from portage.spice import Corner

CASES = Path(__file__).parent / "cases" / "sizing"
ENERGY_CASES = Path(__file__).parent / "cases" / "energy"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "energy.sp"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SS = Corner("ss_100C_1v60", "ss", 1.6, 100.0)
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
KIT_AREA = 15.0144
SEVEN_SITES = 7 * 0.46 * 5.44


def entry(point, own=(0.7, 0.7), delay=(0.9, 0.9), rise=(0.9, 0.9), fall=(0.9, 0.9), drive_ratio=(1.0, 1.0),
          area=SEVEN_SITES, fit="", failures=None):
    figures = {}
    for k, corner in enumerate(CORNERS):
        figures[corner] = {"own_ratio": own[k], "delay_ratio": delay[k], "rise_ratio": rise[k],
                           "fall_ratio": fall[k], "drive_ratio": drive_ratio[k]}
    for corner in failures or {}:
        del figures[corner]
    return Entry(point, 7, area, KIT_AREA, fit, f"point={point}", figures, dict(failures or {}))


def table(*entries):
    return {entry.point: entry for entry in entries}


# the choice

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_energy_chosen_in_either_order(order):
    points = {"a": entry("a", own=(0.70, 0.60)), "b": entry("b", own=(0.65, 0.90))}
    choice = choose(table(*(points[name] for name in order)), CORNERS)
    assert choice.chosen.point == "b"
    assert [entry.point for entry in choice.meeting] == ["b", "a"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_equal_energy_at_tt_is_decided_at_ss_in_either_order(order):
    points = {"a": entry("a", own=(0.65, 0.70)), "b": entry("b", own=(0.65, 0.66))}
    assert choose(table(*(points[name] for name in order)), CORNERS).chosen.point == "b"


def test_delay_at_the_bound_meets():
    choice = choose(table(entry("a", delay=(0.9, 1.0)), entry("b", own=(0.8, 0.8))), CORNERS)
    assert choice.chosen.point == "a"


def test_delay_just_past_the_bound_is_outside():
    choice = choose(table(entry("a", delay=(0.9, 1.001)), entry("b", own=(0.8, 0.8))), CORNERS)
    assert choice.chosen.point == "b"
    assert "delay 1.001 times the kit cell's at ss_100C_1v60" in choice.outside["a"]


def test_area_at_the_bound_meets():
    choice = choose(table(entry("a", area=1.25 * KIT_AREA), entry("b", own=(0.8, 0.8))), CORNERS)
    assert choice.chosen.point == "a"


def test_area_just_past_the_bound_is_outside():
    choice = choose(table(entry("a", area=1.25 * 1.001 * KIT_AREA), entry("b", own=(0.8, 0.8))), CORNERS)
    assert choice.chosen.point == "b"
    assert "over 1.25" in choice.outside["a"][0]


def test_devices_that_do_not_fit_their_bands_are_outside():
    choice = choose(table(entry("a", fit="a pfet 2.3 um high passes the mux2_4 band of 2.275 um"),
                          entry("b", own=(0.8, 0.8))), CORNERS)
    assert choice.chosen.point == "b"
    assert "do not fit" in choice.outside["a"][0]


def test_no_point_inside_the_bounds_keeps_the_current_sizing():
    entries = table(entry("a", delay=(1.01, 0.9)), entry("b", area=1.3 * KIT_AREA))
    choice = choose(entries, CORNERS)
    assert choice.chosen is None and not choice.meeting and set(choice.outside) == {"a", "b"}
    assert "no point is inside both the delay and the area bound, so the current sizing is kept" in \
        sweep.report(entries, choice, CORNERS, "mux2_4")


def test_each_edge_is_held_only_when_asked():
    entries = table(entry("a", own=(0.6, 0.6), rise=(1.001, 0.9), delay=(0.95, 0.9)), entry("b"))
    assert choose(entries, CORNERS).chosen.point == "a"
    assert choose(entries, CORNERS, edges=True).chosen.point == "b"


def test_drive_at_the_bound_meets_and_just_past_is_outside():
    entries = table(entry("a", own=(0.6, 0.6), drive_ratio=(1.1, 1.0)), entry("b", drive_ratio=(1.0, 1.1 * 1.001)))
    choice = choose(entries, CORNERS, drive_bound=1.1)
    assert choice.chosen.point == "a"
    assert choice.outside["b"] == ["drive 1.101 times the kit cell's at ss_100C_1v60"]


def test_drive_bound_without_a_drive_figure_fails():
    lacking = entry("a")
    del lacking.figures["ss_100C_1v60"]["drive_ratio"]
    with pytest.raises(SweepError, match="no drive_ratio at ss_100C_1v60"):
        choose(table(lacking), CORNERS, drive_bound=1.1)


def test_failed_point_is_reported_and_never_chosen():
    entries = read_table(CASES / "table.csv")
    choice = choose(entries, CORNERS)
    assert choice.chosen.point == "mux2_4.02"
    assert list(choice.failed) == ["mux2_4.03"]
    assert "ngspice exited 1" in choice.failed["mux2_4.03"][0]
    text = sweep.report(entries, choice, CORNERS, "mux2_4", sweep.STRICTER)
    assert re.search(r"\| mux2_4\.03 .*\| FAILED: ss_100C_1v60: ngspice exited 1", text)
    assert "1 points failed: mux2_4.03" in text


def test_point_without_a_run_at_a_corner_is_failed():
    entries = table(entry("a", own=(0.5, 0.5), failures={}), entry("b"))
    del entries["a"].figures["ss_100C_1v60"]
    choice = choose(entries, CORNERS)
    assert choice.chosen.point == "b"
    assert choice.failed["a"] == ["ss_100C_1v60: not run"]


def test_choose_command_exits_non_zero_on_a_failed_point(capsys):
    assert sweep.main(["choose", str(CASES / "table.csv")]) == 1
    assert "mux2_4.03" in capsys.readouterr().out


@pytest.mark.parametrize("order", [("b", "c"), ("c", "b")])
def test_each_variant_of_a_study_is_chosen_on_its_own(order):
    points = {"a": entry("a", own=(0.5, 0.5)), "b": entry("b", own=(0.4, 0.4)), "c": entry("c", own=(0.3, 0.3))}
    for name, length in (("a", "0.15"), ("b", "0.25"), ("c", "0.25")):
        points[name].sizes = f"length={length} stacked=False"
    groups = sweep.variants(table(points["a"], *(points[name] for name in order)), ("length",))
    assert {variant: choose(group, CORNERS).chosen.point for variant, group in groups.items()} == \
        {("0.15",): "a", ("0.25",): "c"}


def test_variant_without_its_size_fails():
    with pytest.raises(SweepError, match="no size stacked"):
        sweep.variants(table(entry("a")), ("stacked",))


# the table

def test_table_reads_each_point_once_with_its_failures():
    entries = read_table(CASES / "table.csv")
    assert list(entries) == ["mux2_4.01", "mux2_4.02", "mux2_4.03"]
    assert entries["mux2_4.02"].figures["ss_100C_1v60"]["own_ratio"] == 0.66
    assert list(entries["mux2_4.03"].failures) == ["ss_100C_1v60"]
    assert entries["mux2_4.01"].sites == 7 and entries["mux2_4.01"].kit_area == KIT_AREA


def changed(tmp_path, old, new, count=1):
    text = (CASES / "table.csv").read_text()
    assert old in text
    path = tmp_path / "table.csv"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("mux2_4.02,tt_025C_1v80,ok,0.65", "mux2_4.02,tt_025C_1v80,ok,0.65x", "own_ratio reads '0.65x'"),
    ("mux2_4.02,tt_025C_1v80,ok,0.65", "mux2_4.02,tt_025C_1v80,ok,nan", "own_ratio is nan"),
    ("mux2_4.02,tt_025C_1v80,ok,0.65", "mux2_4.02,tt_025C_1v80,ok,-0.65", "own_ratio -0.65"),
    ("mux2_4.02,tt_025C_1v80,ok,0.65,0.92", "mux2_4.02,tt_025C_1v80,ok,0.65,", "has no delay_ratio"),
    ("mux2_4.02,ss_100C_1v60", "mux2_4.02,tt_025C_1v80", "at tt_025C_1v80 twice"),
    ("mux2_4.02,tt_025C_1v80,ok", "mux2_4.02,tt_025C_1v80,done", "status 'done'"),
    ("ngspice exited 1 (see /tmp/work/mux2_4/mux2_4.03/ss_100C_1v60/run.log)", "",
     "failed at ss_100C_1v60 with no reason"),
    ("7,17.5168,15.0144,,out_n=0.2", "8,20.0192,15.0144,,out_n=0.2", "another area or fit"),
    ("7,17.5168,15.0144,,out_n=0.1", "seven,17.5168,15.0144,,out_n=0.1", "sites reads 'seven'"),
    (",delay_ratio,", ",delay,", "no column delay_ratio"),
    ("mux2_4.01,ss_100C_1v60,ok,0.71,0.88,0.93,0.83,0.9,,,,,,,,7,17.5168,15.0144,,out_n=0.1,",
     "mux2_4.01,ss_100C_1v60,ok,0.71,0.88", "does not have the 21 columns"),
])
def test_garbled_table_is_refused(tmp_path, old, new, message):
    with pytest.raises(SweepError, match=re.escape(message)):
        read_table(changed(tmp_path, old, new))


def test_table_without_a_point_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text((CASES / "table.csv").read_text().splitlines()[1] + "\n")
    with pytest.raises(SweepError, match="no point"):
        read_table(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(SweepError, match="nothing.csv"):
        read_table(tmp_path / "nothing.csv")


# the bench's statements for each pair

def outside_subckts(text):
    statements, inside = [], False
    for line in text.splitlines()[1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        inside = inside or word == ".subckt"
        if not inside:
            statements.append(stripped)
        inside = inside and word != ".ends"
    return statements


def test_pair_decks_hold_every_statement_of_the_bench():
    bench = BENCH.read_text()
    decks = {cell: set(sweep.pair_deck(bench, cell)) for cell in sweep.PAIR_WORDS}
    for statement in outside_subckts(bench):
        if statement.lower().startswith((".end", ".param vdd", ".tran")) and statement.lower() != ".ends":
            continue
        holders = [cell for cell, deck in decks.items() if statement in deck]
        assert holders == list(decks) or len(holders) == 1, statement
    assert all(any(f"portage_{other}" in line.split() for line in decks[cell]) == (other == cell)
               for cell in decks for other in decks)
    assert any(line.startswith("xleak0_own ") for line in decks["ebufn_8"])


@pytest.mark.parametrize("cell, stop", [("inv_4", "9n"), ("mux2_4", "29n"), ("ebufn_8", "33n")])
def test_pair_deck_stops_where_its_last_window_ends(cell, stop):
    transients = [line for line in sweep.pair_deck(BENCH.read_text(), cell) if line.startswith(".tran")]
    assert transients == [f".tran 5p {stop}"]


def test_statement_of_two_pairs_is_refused():
    bench = BENCH.read_text() + "cboth inv_own_y mux_own_x 1f\n"
    with pytest.raises(SweepError, match="names the pairs inv_4 and mux2_4"):
        sweep.pair_deck(bench, "ebufn_8")


def test_bench_without_the_kit_cell_is_refused():
    bench = BENCH.read_text().replace("sky130_fd_sc_hd__inv_4", "nokit_inv_4")
    with pytest.raises(SweepError, match="no instance of sky130_fd_sc_hd__inv_4"):
        sweep.pair_deck(bench, "inv_4")


def test_deck_takes_its_supply_from_the_corner():
    text = sweep.deck("inv_4", SS, "own.spice", "/kit", BENCH.read_text(), "title")
    assert re.findall(r"(?m)^\.param vdd=.*$", text) == [".param vdd=1.6"]
    assert ".lib" in text and text.splitlines()[2] == ".temp 100"


# figures of a run

def deck_tt():
    return sweep.deck("inv_4", TT, "own.spice", "/kit", BENCH.read_text(), "title")


def test_figures_of_a_sweep_run_are_the_whole_bench_run():
    """The sweep's deck, one pair stopped at 9 ns, against a run of the whole bench on the same cells."""
    own = sweep.figures((CASES / "inv_4_tt.log").read_text(), deck_tt(), "inv_4", TT.name)
    bench = energy.figures_of((ENERGY_CASES / "tt_run.log").read_text(), BENCH.read_text(), TT.name)
    assert own["own_ratio"] == pytest.approx(bench["inv_4_own_ratio"], rel=1e-4)
    assert own["delay_ratio"] == pytest.approx(bench["inv_4_delay_ratio"], rel=1e-4)
    assert own["energy_fj"] == pytest.approx(bench["inv_4_energy_fj"], rel=1e-4)
    assert own["rise_ratio"] == pytest.approx(4.839903e-11 / 6.579226e-11, rel=1e-6)


@pytest.mark.parametrize("name", ["trise_inv_kit", "qin_inv_own", "run_end"])
def test_figures_refuse_a_log_without_a_measure(name):
    text = "\n".join(line for line in (CASES / "inv_4_tt.log").read_text().splitlines()
                     if not line.startswith(f"{name} "))
    with pytest.raises(EnergyError):
        sweep.figures(text, deck_tt(), "inv_4", TT.name)


def test_figures_refuse_a_failed_measure():
    text = re.sub(r"(?m)^tfall_inv_own .*$", "tfall_inv_own = failed", (CASES / "inv_4_tt.log").read_text())
    with pytest.raises(EnergyError, match="tfall_inv_own"):
        sweep.figures(text, deck_tt(), "inv_4", TT.name)


# a run that fails stays in the table as a failed point

@pytest.fixture
def answering(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "ngspice_answer.sh", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def answer(text, status=0):
        path = tmp_path / "answer.log"
        path.write_text(text)
        monkeypatch.setenv("PORTAGE_STANDIN_ANSWER", str(path))
        monkeypatch.setenv("PORTAGE_STANDIN_STATUS", str(status))
    return answer


def run_point(tmp_path, name="inv_4.25"):
    point = sweep.Point(name, "inv_4", dict(sweep.CURRENT["inv_4"]))
    job = sweep.Job(point, TT, tmp_path / "work" / name / TT.name, "* netlist\n")
    return sweep.execute(job, "/kit", BENCH.read_text())


def test_run_with_its_whole_log_is_a_point(tmp_path, answering):
    answering((CASES / "inv_4_tt.log").read_text())
    job = run_point(tmp_path)
    assert (job.status, job.reason) == ("ok", "")
    assert job.values["own_ratio"] == pytest.approx(0.9227, abs=1e-4)
    assert (job.folder / "run.sp").read_text().startswith("sizing sweep of portage_inv_4, point inv_4.25")


@pytest.mark.parametrize("status, cut, reason", [
    (1, None, "ngspice exited 1"),
    (0, "trise_inv_own ", "trise_inv_own is missing"),
    (0, "run_end ", "stops before its end line"),
])
def test_failed_run_is_a_failed_point_in_the_table(tmp_path, answering, status, cut, reason):
    lines = (CASES / "inv_4_tt.log").read_text().splitlines()
    answering("\n".join(line for line in lines if not (cut and line.startswith(cut))) + "\n", status)
    good = sweep.Point("inv_4.24", "inv_4", dict(sweep.CURRENT["inv_4"]))
    jobs = [run_point(tmp_path), sweep.Job(good, TT, tmp_path / "work" / "inv_4.24" / TT.name, "* netlist\n")]
    assert jobs[0].status == "failed" and reason in jobs[0].reason
    circuit = circuits.inv_4(sweep.CURRENT["inv_4"])
    jobs[1].status, jobs[1].values = "ok", {"own_ratio": 0.5, "delay_ratio": 0.9}
    path = tmp_path / "inv_4.csv"
    sweep.write_table(path, [sweep.row_of(job, 6.256, circuit) for job in jobs])
    assert path.read_text().startswith("# generated by cells/sizing/sweep.py")
    choice = choose(read_table(path), [TT.name])
    assert list(choice.failed) == ["inv_4.25"] and reason in choice.failed["inv_4.25"][0]
    assert choice.chosen.point == "inv_4.24"


# netlists and sites

CURRENT_SITES = {"inv_4": 3, "mux2_4": 7, "ebufn_8": 10}


@pytest.mark.parametrize("cell", list(CURRENT_SITES))
def test_sites_of_the_current_sizes(cell):
    circuit = circuits.CIRCUITS[cell](sweep.CURRENT[cell])
    assert (circuit.sites, circuit.fits) == (CURRENT_SITES[cell], "")


@pytest.mark.parametrize("cell, change, sites", [
    ("inv_4", {"fingers": 1}, 3),
    ("inv_4", {"fingers": 3}, 4),
    # one or three output fingers, or devices past the 7-site floorplan's ranges, take the 9-site column rule
    ("mux2_4", {"fingers": 1}, 9),
    ("mux2_4", {"fingers": 3}, 10),
    ("mux2_4", {"tg_n": 0.435}, 7),
    ("mux2_4", {"tg_n": 0.44}, 9),
    ("mux2_4", {"tg_p": 0.83}, 7),
    ("mux2_4", {"tg_p": 0.835}, 9),
    ("mux2_4", {"out_n": 1.455}, 7),
    ("mux2_4", {"out_n": 1.46}, 9),
    ("mux2_4", {"out_p": 2.005}, 7),
    ("mux2_4", {"out_p": 2.01}, 9),
    ("mux2_4", {"sel_p": 0.78}, 7),
    ("mux2_4", {"sel_p": 0.785}, 9),
    ("mux2_4", {"sel_n": 0.625, "out_n": 0.625}, 7),
    ("mux2_4", {"sel_n": 0.63, "out_n": 0.63}, 9),
    ("mux2_4", {"sel_n": 0.55, "out_n": 0.545}, 9),
    ("ebufn_8", {"fingers": 3}, 11),
    ("ebufn_8", {"fingers": 3, "length": 0.25}, 12),
    ("ebufn_8", {"fingers": 4, "stacked": True}, 16),
])
def test_sites_of_other_sizes(cell, change, sites):
    assert circuits.CIRCUITS[cell]({**sweep.CURRENT[cell], **change}).sites == sites


def test_finger_at_the_band_fits_and_just_past_does_not():
    assert circuits.inv_4({"n": 1.735, "p": 2.51, "fingers": 1}).fits == ""
    assert "passes the inv_4 band of 1.735 um" in circuits.inv_4({"n": 1.74, "p": 2.51, "fingers": 1}).fits
    assert "pfet 2.515" in circuits.inv_4({"n": 1.735, "p": 2.515, "fingers": 1}).fits


@pytest.mark.parametrize("width, message", [(0.415, "under the floor"), (0.4225, "off the 5 nm grid"),
                                            (math.nan, "under the floor")])
def test_device_off_the_rules_is_refused(width, message):
    with pytest.raises(circuits.CircuitError, match=message):
        circuits.inv_4({"n": width, "p": 2.0, "fingers": 2})


def parameters(line):
    words = line.split()
    return words[1:4], {key: float(value) for key, value in (word.split("=") for word in words[6:])}


def test_diffusion_of_the_current_inv_4_is_magics():
    extracted = {}
    for line in (CASES / "portage_inv_4_extracted.spice").read_text().splitlines():
        if line.startswith("X"):
            (drain, _, source), values = parameters(line)
            extracted.setdefault(values["w"], []).append(
                {drain: (values["ad"], values["pd"]), source: (values["as"], values["ps"])})
    circuit = circuits.inv_4(sweep.CURRENT["inv_4"])
    capacitors = circuits.wiring(CASES / "portage_inv_4_extracted.spice", circuit.cell, circuit.nets())
    for line in circuits.netlist(circuit, capacitors, "test").splitlines():
        if line.startswith("XM"):
            (drain, _, source), values = parameters(line)
            ours = {drain: (values["ad"], values["pd"]), source: (values["as"], values["ps"])}
            assert ours in extracted[values["w"]], line


def test_mux2_4_past_its_seven_sites_is_counted_on_nine_and_the_rule_named():
    circuit = circuits.mux2_4({**sweep.CURRENT["mux2_4"], "tg_n": 0.44})
    assert (circuit.sites, circuit.fits) == (9, "")
    assert "MNT and MNB share the n band" in circuits.mux_floorplan({**sweep.CURRENT["mux2_4"], "tg_n": 0.44})


def test_diffusion_of_the_current_mux2_4_on_its_switching_nets_is_magics():
    extracted = {}
    for line in (CASES / "portage_mux2_4_extracted.spice").read_text().splitlines():
        if line.startswith("X"):
            (drain, gate, source), values = parameters(line)
            for net, area in ((drain, values["ad"]), (source, values["as"])):
                extracted.setdefault((net.upper(), gate.upper(), values["w"]), set()).add(area)
    circuit = circuits.mux2_4(sweep.CURRENT["mux2_4"])
    for line in circuits.netlist(circuit, [], "test").splitlines():
        if line.startswith("XM"):
            (drain, gate, source), values = parameters(line)
            for net, area in ((drain, values["ad"]), (source, values["as"])):
                if net in ("MUX", "MUXB", "SB", "X", "A0", "A1"):
                    assert area in extracted[(net, gate, values["w"])], line


def test_wiring_goes_on_the_sweep_nets_in_any_case():
    circuit = circuits.mux2_4(sweep.CURRENT["mux2_4"])
    capacitors = circuits.wiring(CASES / "portage_mux2_4_extracted.spice", circuit.cell, circuit.nets())
    assert len(capacitors) == 50
    assert ("Cw47", "MUX", "MUXB", 3.616e-17) in capacitors


@pytest.mark.parametrize("old, new, message", [
    ("Cw47 mux muxb", "Cw47 mux other", "on net other"),
    ("3.616e-17", "3.616x-17", "has the value '3.616x-17'"),
    ("Cw47 mux muxb 3.616e-17", "Cw47 mux muxb", "can't read the capacitor"),
    (".subckt portage_mux2_4", ".subckt portage_mux2_2", "no .subckt portage_mux2_4"),
])
def test_garbled_wiring_is_refused(tmp_path, old, new, message):
    path = tmp_path / "portage_mux2_4.spice"
    path.write_text((CASES / "portage_mux2_4_extracted.spice").read_text().replace(old, new))
    circuit = circuits.mux2_4(sweep.CURRENT["mux2_4"])
    with pytest.raises(circuits.CircuitError, match=re.escape(message)):
        circuits.wiring(path, circuit.cell, circuit.nets())


def test_netlist_without_wiring_is_refused(tmp_path):
    path = tmp_path / "portage_inv_4.spice"
    path.write_text("".join(line + "\n" for line in (CASES / "portage_inv_4_extracted.spice").read_text().splitlines()
                            if not line.startswith("Cw")))
    circuit = circuits.inv_4(sweep.CURRENT["inv_4"])
    with pytest.raises(circuits.CircuitError, match="holds no capacitor"):
        circuits.wiring(path, circuit.cell, circuit.nets())


def test_stacked_output_is_two_series_devices_a_finger():
    lines = circuits.cdl(circuits.ebufn_8({**sweep.CURRENT["ebufn_8"], "stacked": True, "length": 0.18,
                                           "p_length": 0.18}))
    assert "MNZ0A ZN0 NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.18" in lines
    assert "MNZ0B Z NGATE ZN0 VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.18" in lines
    assert "MPZ1B Z PGATE ZP1 VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.18" in lines


def test_output_pfets_take_their_own_length_and_set_the_pitch():
    sizes = {**sweep.CURRENT["ebufn_8"], "fingers": 3, "p_length": 0.25}
    circuit = circuits.ebufn_8(sizes)
    lines = circuits.cdl(circuit)
    assert "MNZ2 Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15" in lines
    assert "MPZ2 Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.25" in lines
    assert circuit.sites == circuits.ebufn_8({**sizes, "length": 0.25}).sites == 12


# the drive comparison

LIBERTY = (CASES / "drive.lib").read_text()


def test_kit_point_is_the_middle_slew_and_the_largest_load():
    point = drive.kit_point(LIBERTY, "order_a", "A0", "X", "drive.lib")
    assert point == drive.KitPoint(0.12, 0.5, 1.1, 0.7)


@pytest.mark.parametrize("cell", ["order_a", "order_b"])
def test_kit_point_takes_the_slower_arc_of_each_edge_in_either_order(cell):
    assert drive.kit_point(LIBERTY, cell, "S", "X", "drive.lib") == drive.KitPoint(0.12, 0.5, 1.3, 0.9)


@pytest.mark.parametrize("cell, pin, message", [
    ("mismatch", "S", "at different points"),
    ("no_fall", "A0", "has no cell_fall"),
    ("order_a", "A1", "no combinational arc A1 -> X"),
])
def test_kit_point_refuses_a_table_it_cannot_read(cell, pin, message):
    with pytest.raises(drive.DriveError, match=message):
        drive.kit_point(LIBERTY, cell, pin, "X", "drive.lib")


def test_kit_point_of_the_kit_mux2_4_at_tt():
    text, source = drive.kit_liberty("tt_025C_1v80")
    text = drive.cell_text(text, "sky130_fd_sc_hd__mux2_4", source)
    point = drive.kit_point(text, "sky130_fd_sc_hd__mux2_4", "S", "X", source)
    assert point == drive.KitPoint(0.122474, 0.536509, 1.2686948, 0.8604151)


def row(rise, fall):
    return drive.Row("mux2_4", "S -> X", "tt_025C_1v80", drive.KitPoint(0.12, 0.5, 1.0, 2.0),
                     {"rise": rise * 1e-9, "fall": fall * 2e-9})


def test_drive_at_the_bound_holds_and_just_past_does_not():
    assert row(1.1, 1.0).holds() and row(1.0, 1.1).holds()
    assert not row(1.1 * 1.001, 1.0).holds() and not row(1.0, 1.1 * 1.001).holds()


@pytest.mark.parametrize("rise, fall", [(1.2, 0.9), (0.9, 1.2)])
def test_drive_is_the_slower_edge_in_either_order(rise, fall):
    assert row(rise, fall).worst() == pytest.approx(1.2)


MUX_ARCS = drive.CELLS["mux2_4"].arcs
MUX_LOG = (CASES / "drive_mux2_4_tt.log").read_text()


def test_delays_take_the_slowest_side_state_of_each_side():
    data, select = drive.delays(MUX_LOG, MUX_ARCS, TT, "case")
    assert data["own"] == {"rise": 1.130383e-09, "fall": 7.288425e-10}
    assert data["kit"] == {"rise": 1.172548e-09, "fall": 8.147529e-10}
    assert select["own"] == {"rise": 1.158839e-09, "fall": 7.899616e-10}
    assert select["kit"] == {"rise": 1.237848e-09, "fall": 8.441208e-10}


def test_delays_refuse_a_missing_measure():
    text = re.sub(r"(?m)^d_kit_1_1_rise .*\n", "", MUX_LOG)
    with pytest.raises(drive.DriveError, match="d_kit_1_1_rise is missing"):
        drive.delays(text, MUX_ARCS, TT, "case")


def test_delays_refuse_a_log_cut_before_its_end():
    with pytest.raises(drive.DriveError, match="stops before its end line"):
        drive.delays(MUX_LOG.replace("run_end ", "run_"), MUX_ARCS, TT, "case")


def test_delays_refuse_an_output_that_has_not_settled():
    text = MUX_LOG.replace("v_own_1_1_2         =  1.800000e+00", "v_own_1_1_2         =  1.780000e+00")
    with pytest.raises(drive.DriveError, match="own_1_1 is at 1.78 V before the next edge, not within 1 % of 1.8 V"):
        drive.delays(text, MUX_ARCS, TT, "case")


def test_delays_within_one_percent_are_settled():
    text = MUX_LOG.replace("v_own_1_1_2         =  1.800000e+00", "v_own_1_1_2         =  1.782000e+00")
    assert drive.delays(text, MUX_ARCS, TT, "case")[1]["own"]["rise"] == 1.158839e-09


def test_drive_deck_biases_each_side_state():
    point = drive.KitPoint(0.122474, 0.536509, 1.2686948, 0.8604151)
    arcs = [(arc, point) for arc in MUX_ARCS]
    text = drive.deck(drive.CELLS["mux2_4"], arcs, TT, ("own.spice",), "title", sides=("own",))
    assert "xown_1_0 0 vdd in_1 0 0 vdd vdd out_own_1_0 portage_mux2_4" in text
    assert "xown_1_1 vdd 0 in_1 0 0 vdd vdd out_own_1_1 portage_mux2_4" in text
    assert "xown_0_1 in_0 vdd 0 0 0 vdd vdd out_own_0_1 portage_mux2_4" in text
    assert "cown_0_0 out_own_0_0 0 0.536509p" in text and "kit" not in text.replace("title", "")
    assert "vin_1 in_1 0 pwl(0 0 1.0n 0 1.20412n {vdd}" in text


# sizes back from a table

def test_sizes_read_back_as_the_grid_wrote_them():
    sizes = dict(sweep.CURRENT["ebufn_8"], stacked=True)
    assert sweep.sizes_of(sweep.sizes_text(sizes), "case") == sizes


@pytest.mark.parametrize("text, message", [("out_n=1.5x", "size out_n reads '1.5x'"), ("out_n", "can't read the size")])
def test_garbled_sizes_are_refused(text, message):
    with pytest.raises(SweepError, match=re.escape(message)):
        sweep.sizes_of(text, "case")


def test_cdl_of_a_point_not_in_the_table_fails(capsys):
    assert sweep.main(["cdl", str(CASES / "table.csv"), "mux2_4.09"]) == 1
    assert "no point mux2_4.09" in capsys.readouterr().err
