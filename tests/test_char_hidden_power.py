"""Internal power on the input pins whose toggle leaves the output held: runs, checks, tables and Liberty text."""

import dataclasses
import difflib
import math
import re
from pathlib import Path

import pytest

from portage import spice
from portage.char import __main__ as char_main, cellspec, characterise, run as char_run
from portage.char.deck import Bench, Corner, DeckError, Edge, transient
from portage.char.liberty import LibertyError, library_text, parse
from portage.char.run import CharError, edge_figures
from tests.test_char_liberty import ebufn_data, tie_data

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
MUX = cellspec.cell("portage_mux2_4")
EBUFN = cellspec.cell("portage_ebufn_8")
MUX_PORTS = ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X")
EBUFN_PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.exists(), f"{path} is missing: make lib writes it"
    return path


# the runs

@pytest.mark.parametrize("state, level", [({"A0": False, "A1": False}, False), ({"A0": True, "A1": True}, True)])
def test_select_run_holds_the_mux_output(state, level):
    run = char_run.hidden_run(MUX, "S", "X", state, TT, 2)
    assert [(e.measure, e.level) for e in run.edges] == [("held", level)] * 2
    assert run.load_f == pytest.approx(MUX.loads_pf[char_run.HIDDEN_LOAD] * 1e-12)
    assert run.holds is None
    # S rises over edge 0 and falls over edge 1
    wave = run.waves["S"]
    assert characterise.wave_level(wave, run.edges[0].start) == 0.0
    assert characterise.wave_level(wave, run.edges[0].end) == TT.vdd
    assert characterise.wave_level(wave, run.edges[1].end) == 0.0
    assert all(v == (TT.vdd if state[p] else 0.0) for p in state for _, v in run.waves[p])
    text = transient(Bench(MUX.name, MUX_PORTS, "/n", "/m", TT, "t", output="X"), [run])
    assert "  meas tran vlo0 min v(x) from=$&x_e0_start to=$&x_e0_end" in text
    assert "  meas tran vhi1 max v(x) from=$&x_e1_start to=$&x_e1_end" in text
    assert "  meas tran vs1 find v(x) at=$&x_e1_start" in text


def test_select_run_refuses_a_state_that_moves_the_output():
    with pytest.raises(CharError, match=re.escape("portage_mux2_4: pin S moves X in state A0&!A1")):
        char_run.hidden_run(MUX, "S", "X", {"A0": True, "A1": False}, TT, 0)


@pytest.mark.parametrize("level", [False, True])
def test_enable_run_starts_on_and_keeps_the_data_level(level):
    run = char_run.hidden_run(EBUFN, "TE_B", "Z", {"A": level}, TT, 0)
    assert [(e.measure, e.level) for e in run.edges] == [("held", level)] * 2
    assert run.waves["TE_B"][0][1] == 0.0
    assert run.holds is None


def test_data_run_while_off_floats_the_output_from_ground():
    run = char_run.hidden_run(EBUFN, "A", "Z", {"TE_B": True}, TT, 6)
    assert [e.measure for e in run.edges] == ["floating"] * 2
    # the pull to ground is gone before the first edge
    assert run.holds["0"][0][1] > 0 and run.holds["0"][-1] == (pytest.approx(run.edges[0].start - char_run.PULL_GAP_S),
                                                              0.0)
    assert all(g == 0 for _, g in run.holds["1"])
    text = transient(Bench(EBUFN.name, EBUFN_PORTS, "/n", "/m", TT, "t", output="Z"), [run])
    assert "  meas tran vhi0 max v(z) from=$&x_e0_start to=$&x_e0_end" in text


@pytest.mark.parametrize("change, message", [({"level": None}, "a held edge of X has no level"),
                                             ({"measure": "hold"}, "edge measure 'hold' is not one of")])
def test_deck_refuses_a_held_edge_it_cannot_measure(change, message):
    run = char_run.hidden_run(MUX, "S", "X", {"A0": False, "A1": False}, TT, 0)
    bad = dataclasses.replace(run, edges=tuple(dataclasses.replace(e, **change) for e in run.edges))
    with pytest.raises(DeckError, match=message):
        transient(Bench(MUX.name, MUX_PORTS, "/n", "/m", TT, "t", output="X"), [bad])


# the held-output check

def held_figures(low, high, start=None, k=0):
    start = low if start is None else start
    names = {"vs": start, "vlo": low, "vhi": high, "qp": -2e-14, "qb": -1e-15, "qi": 3e-15, "v": start,
             "ip": -1e-9, "ib": -1e-11}
    return {f"{name}{k}": value for name, value in names.items()}


def held(level):
    return Edge("S", "X", None, 1e-10, 1.1e-9, measure="held", level=level)


def test_held_energy_has_no_load_term():
    got = edge_figures(held_figures(0.0, 0.01), 0, 1.8, 15e-15, held(False), "here")
    supplied = 1.8 * (2e-14 + 1e-15)
    static = 1.8 * (1e-9 + 1e-11) * 1e-9
    assert got["energy"] == pytest.approx(supplied - static)
    assert got["cin"] == pytest.approx(3e-15 / 1.8)


@pytest.mark.parametrize("level, low, high, passes", [
    (False, -0.01, 0.36 - 1e-4, True),
    (False, -0.01, 0.36 + 1e-4, False),
    (True, 1.44 + 1e-4, 1.81, True),
    (True, 1.44 - 1e-4, 1.81, False),
])
def test_held_output_must_not_cross_its_threshold(level, low, high, passes):
    figures = held_figures(low, high, start=1.8 if level else 0.0)
    where = "portage_mux2_4 S_X_hidden tt_025C_1v80 slew 0.01 ns (point 0,3) state !A0&!A1"
    if passes:
        edge_figures(figures, 0, 1.8, 15e-15, held(level), where)
    else:
        with pytest.raises(CharError, match=re.escape(where) + ".*edge 0.*held at"):
            edge_figures(figures, 0, 1.8, 15e-15, held(level), where)


@pytest.mark.parametrize("way, past", [(1, -1e-4), (1, 1e-4), (-1, -1e-4), (-1, 1e-4)])
def test_floating_output_may_move_by_its_share_either_way(way, past):
    edge = Edge("A", "Z", None, 1e-10, 1.1e-9, measure="floating")
    moved = 0.3 + way * (char_run.FLOAT_SHARE * 1.8 + past)
    figures = held_figures(min(0.3, moved), max(0.3, moved), start=0.3)
    if past < 0:
        edge_figures(figures, 0, 1.8, 33e-15, edge, "here")
    else:
        with pytest.raises(CharError, match="here: edge 0: the output, off, moves by"):
            edge_figures(figures, 0, 1.8, 33e-15, edge, "here")


@pytest.mark.parametrize("change", ["missing", "nan"])
def test_held_check_refuses_a_missing_or_garbled_level(change):
    figures = held_figures(0.0, 0.01)
    if change == "missing":
        del figures["vhi0"]
    else:
        figures["vhi0"] = math.nan
    with pytest.raises(CharError, match="here: edge 0: vhi"):
        edge_figures(figures, 0, 1.8, 15e-15, held(False), "here")


# the jobs and their tables

def plan(cell, tmp_path, corner=TT):
    return characterise.Plan(cell, corner, extracted(cell.name), spice.MODELS, tmp_path)


def hidden_jobs(the_plan):
    return [job for job in the_plan.first_jobs() if "hidden" in job.name]


def test_both_central_corners_have_the_hidden_jobs(tmp_path):
    corners = characterise.corners()
    assert [corner.name for corner in corners] == ["tt_025C_1v80", "ss_100C_1v60"]
    for corner in corners:
        jobs = [job for cell in (MUX, EBUFN) for job in hidden_jobs(plan(cell, tmp_path, corner))]
        assert len(jobs) == 5 and all(job.name.endswith(corner.name) for job in jobs)


def test_first_jobs_hold_one_job_a_group(tmp_path):
    mux, ebufn = hidden_jobs(plan(MUX, tmp_path)), hidden_jobs(plan(EBUFN, tmp_path))
    assert [job.name for job in mux] == ["portage_mux2_4 S_X_hidden_nA0_nA1 tt_025C_1v80",
                                         "portage_mux2_4 S_X_hidden_A0_A1 tt_025C_1v80"]
    assert [job.name for job in ebufn] == ["portage_ebufn_8 A_Z_hidden_TE_B tt_025C_1v80",
                                           "portage_ebufn_8 TE_B_Z_hidden_nA tt_025C_1v80",
                                           "portage_ebufn_8 TE_B_Z_hidden_A tt_025C_1v80"]
    for job in mux + ebufn:
        assert len(job.labels) == len(cellspec.SLEWS_NS)
        assert "set num_threads=1" in job.deck
    assert len({job.folder for job in mux + ebufn}) == 5


def test_a_when_naming_a_missing_pin_stops_the_plan(tmp_path):
    cell = dataclasses.replace(MUX, hidden=(cellspec.Hidden("S", "X", ("!A0&!B",)),))
    with pytest.raises(CharError, match=re.escape("portage_mux2_4 pin S: when '!A0&!B'") + ".*pin B"):
        plan(cell, tmp_path).first_jobs()


def test_a_when_that_leaves_a_pin_open_stops_the_plan(tmp_path):
    cell = dataclasses.replace(MUX, hidden=(cellspec.Hidden("S", "X", ("A0",)),))
    with pytest.raises(CharError, match=re.escape("portage_mux2_4 pin S: when 'A0' gives 2 states")):
        plan(cell, tmp_path).first_jobs()


def fake_results(the_plan, moved=None, value=None):
    """Figures for every hidden run: edge 0 draws 5 fJ and edge 1 draws 9 fJ more per slew step."""
    results = {}
    for name, (pin, _, runs) in the_plan.hidden.items():
        rows = []
        for i, run in enumerate(runs):
            figures = {}
            for k, edge in enumerate(run.edges):
                level = 1.8 if edge.level else 0.0
                joules = (5e-15 if k == 0 else 9e-15) + 1e-16 * i
                figures.update(held_figures(level, level, k=k))
                figures.update({f"qp{k}": -joules / 1.8, f"qb{k}": 0.0, f"ip{k}": 0.0, f"ib{k}": 0.0})
            rows.append(figures)
        results[name] = rows
    if moved:
        name, index, key, level = moved
        results[name][index][key] = level
    if value:
        name, index, key, number = value
        results[name][index][key] = number
    return results


def test_tables_take_rise_from_the_rising_edge(tmp_path):
    the_plan = plan(MUX, tmp_path)
    the_plan.first_jobs()
    got = the_plan.hidden_tables(fake_results(the_plan))
    assert list(got) == ["S"]
    assert [group["when"] for group in got["S"]] == ["!A0&!A1", "A0&A1"]
    for group in got["S"]:
        assert group["rise_power"] == pytest.approx([0.005 + 1e-4 * i for i in range(7)])
        assert group["fall_power"] == pytest.approx([0.009 + 1e-4 * i for i in range(7)])


def test_tables_fail_an_output_that_moves(tmp_path):
    the_plan = plan(MUX, tmp_path)
    the_plan.first_jobs()
    name = "portage_mux2_4 S_X_hidden_A0_A1 tt_025C_1v80"
    with pytest.raises(CharError, match=r"portage_mux2_4 S_X_hidden tt_025C_1v80 slew 0.053 ns.*state A0&A1: edge 1"):
        the_plan.hidden_tables(fake_results(the_plan, moved=(name, 2, "vlo1", 1.0)))


def test_tables_fail_a_point_that_is_not_finite(tmp_path):
    the_plan = plan(EBUFN, tmp_path)
    the_plan.first_jobs()
    name = "portage_ebufn_8 TE_B_Z_hidden_A tt_025C_1v80"
    with pytest.raises(CharError, match=r"portage_ebufn_8 pin TE_B when A: rise_power at slew 0.65 ns is inf"):
        the_plan.hidden_tables(fake_results(the_plan, value=(name, 5, "qp0", -math.inf)))


# the Liberty text

def ramp(base):
    return [base * (1 + 0.071 * i) for i in range(7)]


def hidden_data():
    data = ebufn_data()
    pins = {pin["name"]: pin for pin in data["pins"]}
    pins["A"]["hidden_power"] = [{"when": "TE_B", "rise_power": ramp(0.00021), "fall_power": ramp(0.00017)}]
    pins["TE_B"]["hidden_power"] = [{"when": "!A", "rise_power": ramp(0.0031), "fall_power": ramp(0.0142)},
                                    {"when": "A", "rise_power": ramp(-0.0012), "fall_power": ramp(0.0113)}]
    return data


@pytest.fixture
def lef_dir(tmp_path):
    for name, width in (("demo_ebufn", 4.6), ("demo_tiehi", 0.46)):
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY 5.44 ;\nEND {name}\n")
    return tmp_path


def groups(group, kind):
    return [child for child in group["groups"] if child["type"] == kind]


def test_liberty_has_a_group_for_each_when(lef_dir):
    data = hidden_data()
    text = library_text("demo_tt", TT, [data, tie_data()], lef_dir)
    library = parse(text)
    (cell,) = [c for c in groups(library, "cell") if c["args"] == ["demo_ebufn"]]
    pins = {pin["args"][0]: pin for pin in groups(cell, "pin")}
    for pin in ("A", "TE_B"):
        expected = {pin: group for pin, group in ((g["when"], g) for g in next(p for p in data["pins"]
                                                                           if p["name"] == pin)["hidden_power"])}
        found = groups(pins[pin], "internal_power")
        assert [g["attrs"]["when"] for g in found] == list(expected)
        for group in found:
            assert "related_pin" not in group["attrs"]
            tables = {t["type"]: t for t in group["groups"]}
            assert sorted(tables) == ["fall_power", "rise_power"]
            for name, table in tables.items():
                assert table["args"] == ["power_inputs_demo_ebufn"]
                (row,) = table["attrs"]["values"]
                assert [float(v) for v in row.split(",")] == pytest.approx(expected[group["attrs"]["when"]][name])
    # the output keeps its two arcs' power and nothing more
    assert len(groups(pins["Z"], "internal_power")) == 2


def test_liberty_places_the_input_template_beside_the_cells_templates(lef_dir):
    text = library_text("demo_tt", TT, [hidden_data()], lef_dir)
    names = [(g["type"], g["args"][0]) for g in parse(text)["groups"] if g["type"] != "cell"]
    assert names[-3:] == [("lu_table_template", "delay_demo_ebufn"), ("power_lut_template", "power_demo_ebufn"),
                          ("power_lut_template", "power_inputs_demo_ebufn")]
    slews = ", ".join(f"{v:g}" for v in cellspec.SLEWS_NS)
    assert ('    power_lut_template ("power_inputs_demo_ebufn") {\n'
            '        variable_1 : input_transition_time;\n'
            f'        index_1 ("{slews}");\n'
            '    }\n') in text


def test_liberty_adds_only_the_new_groups(lef_dir):
    plain = library_text("demo_tt", TT, [ebufn_data(), tie_data()], lef_dir).splitlines()
    hidden = library_text("demo_tt", TT, [hidden_data(), tie_data()], lef_dir).splitlines()
    operations = {op for op, *_ in difflib.SequenceMatcher(None, plain, hidden, autojunk=False).get_opcodes()}
    assert operations == {"equal", "insert"}
    assert len(hidden) - len(plain) == 4 + 3 * 11


@pytest.mark.parametrize("pin, index, when, message", [
    ("TE_B", 0, "!B", "demo_ebufn pin TE_B internal_power when '!B': pin B is not another input of the cell"),
    ("A", 0, "TE_B&Z", "demo_ebufn pin A internal_power when 'TE_B&Z': pin Z is not another input of the cell"),
    ("A", 0, "A", "demo_ebufn pin A internal_power when 'A': pin A is not another input of the cell"),
    ("A", 0, "TE_B&", "demo_ebufn pin A internal_power when 'TE_B&'"),
    ("TE_B", 1, "", "demo_ebufn pin TE_B internal_power when '': no condition"),
])
def test_liberty_refuses_a_when_it_cannot_use(lef_dir, pin, index, when, message):
    data = hidden_data()
    next(p for p in data["pins"] if p["name"] == pin)["hidden_power"][index]["when"] = when
    with pytest.raises(LibertyError, match=re.escape(message)):
        library_text("demo_tt", TT, [data], lef_dir)


@pytest.mark.parametrize("change, message", [
    (("rise_power", 3, math.nan), "demo_ebufn pin TE_B internal_power when 'A' rise_power at slew point 3: nan is "
                                  "not finite"),
    (("fall_power", 6, math.inf), "demo_ebufn pin TE_B internal_power when 'A' fall_power at slew point 6: inf is "
                                  "not finite"),
    (("fall_power", None, None), "demo_ebufn pin TE_B internal_power when 'A': no fall_power table"),
    (("rise_power", "short", None), "demo_ebufn pin TE_B internal_power when 'A' rise_power: 6 values, not the 7"),
    (("cell_rise", "extra", None), "demo_ebufn pin TE_B internal_power when 'A': cell_rise would not be written"),
])
def test_liberty_refuses_a_table_it_cannot_write(lef_dir, change, message):
    data = hidden_data()
    group = next(p for p in data["pins"] if p["name"] == "TE_B")["hidden_power"][1]
    table, where, value = change
    if where is None:
        del group[table]
    elif where == "short":
        group[table] = group[table][:6]
    elif where == "extra":
        group[table] = ramp(0.1)
    else:
        group[table][where] = value
    with pytest.raises(LibertyError, match=re.escape(message)):
        library_text("demo_tt", TT, [data], lef_dir)


def test_main_writes_no_liberty_for_a_missing_when_pin(tmp_path, monkeypatch, capsys):
    data = hidden_data()
    data["name"] = "portage_inv_4"
    next(p for p in data["pins"] if p["name"] == "TE_B")["hidden_power"][0]["when"] = "!B"
    monkeypatch.setattr(char_main.char, "characterise", lambda *args, **kwargs: {TT.name: [data]})
    out = tmp_path / "lib"
    status = char_main.main(["--cells", "portage_inv_4", "--library", "portage_demo", "--out", str(out),
                             "--work", str(tmp_path / "char"), "--limits", str(CASES / "tt_only.limits.toml"),
                             "--lef", str(ROOT / "lef")])
    error = capsys.readouterr().err
    assert status == 1
    assert "portage_inv_4 pin TE_B internal_power when '!B': pin B is not another input" in error
    assert "no Liberty file written" in error
    assert not list(out.iterdir())


# one real run: the select pin of portage_mux2_4 at tt

# Hand estimate of the select inverter's output (sb), which VPWR charges once a cycle: the gates of the pass
# devices that it drives (two of 0.42 um by 0.15 um, about 0.53 fF each at 8.4 fF/um^2, with 0.3 fF of overlap),
# the two drains of the inverter (about 0.5 fF) and 0.88 fF of extracted wiring to sb, about 2.7 fF in all.
SB_FARADS = 2.7e-15
CYCLE_JOULES = SB_FARADS * 1.8 ** 2


@pytest.fixture(scope="module")
def select_tables(tmp_path_factory):
    the_plan = plan(MUX, tmp_path_factory.mktemp("work"))
    jobs = [job for job in hidden_jobs(the_plan) if job.name.startswith("portage_mux2_4 S_X_hidden")]
    results = char_run.run_all(jobs, 2)
    return the_plan.hidden_tables(results)["S"]


def test_select_energy_is_the_size_of_the_select_inverters_load(select_tables):
    assert [group["when"] for group in select_tables] == ["!A0&!A1", "A0&A1"]
    for group in select_tables:
        rise, fall = group["rise_power"], group["fall_power"]
        assert len(rise) == len(fall) == len(cellspec.SLEWS_NS)
        assert all(math.isfinite(v) for v in rise + fall)
        # S falling raises sb, which VPWR charges; S rising lets sb fall to ground
        assert all(f > r for r, f in zip(rise, fall))
        for r, f in zip(rise, fall):
            assert CYCLE_JOULES / 2 < (r + f) * 1e-12 < 2 * CYCLE_JOULES
