import dataclasses
import math
import re
from pathlib import Path

import pytest

from portage.char import cellspec
from portage.char.deck import Bench, Corner, DeckError, Edge, Run, statics, transient
from portage.char.liberty import LibertyError, check_index, library_text, parse, timing_tables
from portage.char.logic import Function, FunctionError, states, when
from portage.char.results import RunError, read_log
from portage.char.run import CharError, combinational_run, disable_run, edge_figures, slowest, tristate_run
from portage.char.specify import specify_lines

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char"
TYPICAL = ROOT / "lib" / "portage_central_tt_025C_1v80.lib"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
INV_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
EBUFN_PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


# logic

def test_inverter_and_constants():
    invert = Function("!A")
    assert invert.evaluate({"A": False}) is True
    assert invert.evaluate({"A": True}) is False
    assert Function("A").evaluate({"A": True}) is True
    assert Function("1").evaluate({}) is True
    assert Function("0").evaluate({}) is False
    assert Function("1").pins() == []


def test_mux_and_xor_truth_tables():
    mux = Function("(A0&!S) | (A1&S)")
    for state in states(["A0", "A1", "S"]):
        assert mux.evaluate(state) == (state["A1"] if state["S"] else state["A0"])
    xor = Function("A^B")
    assert [xor.evaluate(s) for s in states(["A", "B"])] == [False, True, True, False]


def test_pins_in_order_of_appearance():
    assert Function("(A0&!S) | (A1&S)").pins() == ["A0", "S", "A1"]
    assert Function("TE_B").pins() == ["TE_B"]


def test_states_count_with_first_pin_most_significant():
    assert states(["A", "B"]) == [{"A": False, "B": False}, {"A": False, "B": True},
                                  {"A": True, "B": False}, {"A": True, "B": True}]
    assert states([]) == [{}]
    assert when({"A1": True, "S": False}) == "A1&!S"
    assert when({}) == ""


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A", "", "   ", "A B", ")", "!"])
def test_garbled_function_refused(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_pin_without_value_refused():
    # A is low, so the and is decided before B; B must still be given
    with pytest.raises(FunctionError, match="no value for pin B"):
        Function("A&B").evaluate({"A": False})


def test_xor_binds_tighter_than_and():
    # Liberty reads A&B^C as A&(B^C)
    assert Function("A&B^C").evaluate({"A": False, "B": True, "C": True}) is False


# arcs from the cell entries

def test_inverter_arc():
    (arc,) = cellspec.arcs(cellspec.cell("portage_inv_4"))
    assert (arc.pin, arc.output, arc.kind, arc.sense) == ("A", "Y", "combinational", "negative_unate")
    assert arc.side_states == ({},)
    assert arc.label == "A_Y"


def test_mux_select_arc_is_non_unate():
    arcs = {arc.pin: arc for arc in cellspec.arcs(cellspec.cell("portage_mux2_4"))}
    select = arcs["S"]
    assert (select.kind, select.sense) == ("combinational", "non_unate")
    assert select.side_states == ({"A0": False, "A1": True}, {"A0": True, "A1": False})


def test_mux_data_arc_holds_select_low():
    arcs = {arc.pin: arc for arc in cellspec.arcs(cellspec.cell("portage_mux2_4"))}
    data = arcs["A0"]
    assert data.sense == "positive_unate"
    assert data.side_states == ({"A1": False, "S": False}, {"A1": True, "S": False})
    assert all(state["S"] for state in arcs["A1"].side_states)


def test_ebufn_arcs():
    arcs = {(arc.pin, arc.kind): arc for arc in cellspec.arcs(cellspec.cell("portage_ebufn_8"))}
    assert sorted(arcs) == [("A", "combinational"), ("TE_B", "disable"), ("TE_B", "enable")]
    data = arcs[("A", "combinational")]
    assert (data.output, data.sense, data.side_states) == ("Z", "positive_unate", ({"TE_B": False},))
    assert arcs[("TE_B", "enable")].sense == "negative_unate"
    assert arcs[("TE_B", "disable")].sense == "positive_unate"
    assert arcs[("TE_B", "enable")].label == "TE_B_Z_enable"


def test_tie_cells_have_no_arcs():
    assert cellspec.arcs(cellspec.cell("portage_tiehi_1")) == []
    with pytest.raises(KeyError):
        cellspec.cell("portage_nand2_1")


# deck writer

def inv_bench(ports=INV_PORTS, output="Y"):
    return Bench("demo_inv", ports, "/cells/demo_inv.spice", "/pdk/sky130.lib.spice", CORNER, "demo_inv A_Y",
                 output=output)


def falling_run(label, load=1e-15, stop=1e-9, wave=None, edges=None):
    wave = wave or ((0.0, 0.0), (1e-10, 0.0), (1.2e-10, 1.8))
    edges = edges or (Edge("A", "Y", False, 1e-10, stop),)
    return Run({"A": wave}, load, stop, edges, label)


def test_transient_deck():
    text = transient(inv_bench(), [falling_run("first"), falling_run("second", load=2e-15)])
    lines = text.splitlines()
    assert '.lib "/pdk/sky130.lib.spice" tt' in lines
    assert ".temp 25" in lines

    # load, stop, step, three vertices of A and one edge window
    composed = [line for line in lines if line.startswith("compose ")]
    assert len(composed) == 3 + 6 + 2
    assert all(len(line.split()) == 5 for line in composed)
    assert "compose load values 1e-15 2e-15" in lines
    assert "while n < 2" in lines
    assert "  let x_load = load[n]" in lines
    assert "  alter @va[pwl] = [ $&x_w_a_t0 $&x_w_a_v0 $&x_w_a_t1 $&x_w_a_v1 $&x_w_a_t2 $&x_w_a_v2 ]" in lines

    # 50 % delay, 20 % to 80 % slew
    delay = next(line for line in lines if line.startswith("  meas tran d0 "))
    slew = next(line for line in lines if line.startswith("  meas tran s0 "))
    assert "trig v(a) val=0.9 " in delay and "targ v(y) val=0.9 " in delay
    assert "trig v(y) val=0.36 " in slew and "targ v(y) val=1.44 " in slew
    echo = next(line for line in lines if "echo" in line)
    assert echo.startswith('  echo "RESULT $&n d0=$&d0 s0=$&s0 tl0=$&tl0 th0=$&th0 qp0=$&qp0')


def test_one_run_deck_does_not_index():
    text = transient(inv_bench(), [falling_run("only")])
    assert "while n < 1" in text
    assert "[n]" not in text
    assert "  let x_load = load" in text.splitlines()


def test_statics_deck():
    text = statics(inv_bench(output=None), states(["A"]))
    assert "compose l_a values 0 1.8" in text
    assert "while n < 2" in text
    assert 'echo "RESULT $&n ip=$&ip ib=$&ib END"' in text


def test_one_state_statics_deck_does_not_index():
    text = statics(inv_bench(output=None), [{"A": True}])
    assert "[n]" not in text


HOLDS = {"0": ((0.0, 1e-3), (1e-10, 0.0)), "1": ((0.0, 0.0), (1e-10, 0.0))}


@pytest.mark.parametrize("bench, runs, message", [
    (inv_bench(), [Run({"B": ((0.0, 0.0), (1e-10, 1.8))}, 1e-15, 1e-9, (), "b")], "no pin B"),
    (inv_bench(ports=("A", "VGND", "VNB", "VPWR", "Y")), [falling_run("a")], "no supply port VPB"),
    (inv_bench(ports=INV_PORTS + ("B",)), [falling_run("a")], "pin B is neither driven"),
    (inv_bench(), [falling_run("late", edges=(Edge("A", "Y", False, 1e-10, 2e-9),))], "edge window"),
    (inv_bench(), [falling_run("early", edges=(Edge("A", "Y", False, -1e-12, 1e-9),))], "edge window"),
    (inv_bench(), [falling_run("still", wave=((0.0, 0.0), (1e-10, 0.0), (1e-10, 1.8)))], "do not increase"),
    (inv_bench(), [falling_run("a"), falling_run("b", wave=((0.0, 0.0), (1e-10, 1.8)))], "vertex counts"),
    (inv_bench(), [falling_run("a"), falling_run("b", edges=(Edge("A", "Y", None, 1e-10, 1e-9),))],
     "other edges"),
    (inv_bench(), [falling_run("a"), falling_run("b", edges=(Edge("A", "Y", False, 1e-10, 5e-10),) * 2)],
     "other edges"),
    (inv_bench(), [], "no runs"),
    (inv_bench(), [falling_run("a"), falling_run("b", load=math.nan)], "not finite"),
    (inv_bench(), [falling_run("a"), falling_run("b", wave=((0.0, 0.0), (1e-10, 0.0), (1.2e-10, math.inf)))],
     "not finite"),
    (inv_bench(), [falling_run("a"), dataclasses.replace(falling_run("b"), holds=HOLDS)], "holds the output otherwise"),
    (inv_bench(), [dataclasses.replace(falling_run("a"), holds={"0": ((0.0, 1e-3), (0.0, 0.0)), "1": HOLDS["1"]})],
     "times of hold 0 do not increase"),
])
def test_bad_deck_refused(bench, runs, message):
    with pytest.raises(DeckError, match=message):
        transient(bench, runs)


def test_run_builders_give_valid_decks():
    mux = cellspec.cell("portage_mux2_4")
    select = next(arc for arc in cellspec.arcs(mux) if arc.pin == "S")
    runs = [combinational_run(mux, select, state, CORNER, 3, 3) for state in select.side_states]
    mux_bench = Bench(mux.name, ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"), "/n", "/m", CORNER, "t",
                      output="X")
    assert "while n < 2" in transient(mux_bench, runs)
    assert [edge.output_rises for edge in runs[0].edges] == [True, False]

    ebufn = cellspec.cell("portage_ebufn_8")
    on = [tristate_run(ebufn, "TE_B", "Z", {"A": level}, level, CORNER, 0, 0) for level in (True, False)]
    assert "alter @vhold0[pwl]" in transient(Bench(ebufn.name, EBUFN_PORTS, "/n", "/m", CORNER, "t", output="Z"), on)
    off = [disable_run(ebufn, "TE_B", "Z", {"A": True}, CORNER, 0)]
    assert "meas tran ion0 find i(vz)" in transient(Bench(ebufn.name, EBUFN_PORTS, "/n", "/m", CORNER, "t"), off)


# log reader

# a leakage run's output, copied from a full run
LEAKAGE = (Path(__file__).parent / "fixtures" / "char" / "inv_4_leakage.txt").read_text()
LABELS = ["state !A", "state A"]
FIGURES = ["ip", "ib"]


def read(text):
    return read_log(text, LABELS, FIGURES, "inv_4 leakage")


def test_good_log():
    assert read(LEAKAGE) == [{"ip": -4.37619e-12, "ib": 3.46945e-17}, {"ip": -7.38284e-10, "ib": -6.14327e-12}]


@pytest.mark.parametrize("after, bad, point", [
    ("RESULT 0", "Error: measure d0 out of interval", "state A"),
    ("RESULT 0", "measurement ip failed", "state A"),
    ("Circuit:", "Error: no such vector ip", "state !A"),
    ("RESULT 1", "doAnalyses: TRAN:  Timestep too small", "after the last run"),
])
def test_bad_line_names_the_run_in_progress(after, bad, point):
    lines = LEAKAGE.splitlines()
    at = next(k for k, line in enumerate(lines) if line.startswith(after))
    text = "\n".join(lines[:at + 1] + [bad] + lines[at + 1:])
    with pytest.raises(RunError, match=re.escape(f"inv_4 leakage, {point}: ngspice says")):
        read(text)


@pytest.mark.parametrize("old, new, message", [
    ("RESULT 1 ip=-7.38284E-10 ib=-6.14327E-12", "", "state A: 0 result lines"),
    ("RESULT 1 ip=-7.38284E-10 ib=-6.14327E-12", "RESULT 1 ip=1 ib=1 END\nRESULT 1 ip=1 ib=1", "state A: 2 result lines"),
    # cut off in the middle of a number, and after the last figure
    ("ib=-6.14327E-12 END", "ib=-3.4", "'RESULT 1 ip=-7.38284E-10 ib=-3.4' does not end in END, so it was cut short"),
    ("ib=-6.14327E-12 END", "ib=-6.14327E-12", "does not end in END"),
    ("ib=-6.14327E-12 END", "END ib=-6.14327E-12", "does not end in END"),
    ("ip=-4.37619E-12", "ip=abc", "can't read 'ip=abc'"),
    ("ip=-4.37619E-12", "ip=", "can't read 'ip='"),
    ("ip=-4.37619E-12", "ip=nan", "can't read 'ip=nan'"),
    ("ip=-4.37619E-12", "ip=1e999", "ip is inf"),
    (" ib=3.46945E-17", "", r"missing \['ib'\]"),
    ("ib=3.46945E-17", "ib=3.46945E-17 qp0=1", r"unexpected \['qp0'\]"),
    ("RESULT 1 ", "RESULT 2 ", "run 2 is not one of the 2 runs"),
    ("RESULT 1 ", "RESULT x ", "can't read the run number"),
    ("ib=3.46945E-17", "ib=3.46945E-17 ib=1", "ib printed twice"),
])
def test_bad_result_refused(old, new, message):
    assert old in LEAKAGE
    with pytest.raises(RunError, match=message):
        read(LEAKAGE.replace(old, new, 1))


def test_empty_log_refused():
    with pytest.raises(RunError, match="state !A: 0 result lines"):
        read("")


# edge figures

def test_edge_figures():
    figures = {"d0": 2e-11, "s0": -3e-11, "tl0": 1.2e-10, "th0": 1.5e-10, "qp0": -1e-14, "qb0": 0.0,
               "qi0": -3.6e-15, "v0": 1.79, "ip0": 0.0, "ib0": 0.0}
    edge = Edge("A", "Y", True, 1e-10, 1.1e-9)
    got = edge_figures(figures, 0, 1.8, 1e-15, edge, "here")
    assert got["delay"] == 2e-11 and got["slew"] == 3e-11
    assert got["cin"] == pytest.approx(2e-15)
    # the load's charge is taken out of a rising edge
    assert got["energy"] == pytest.approx(1.8e-14 - 3.24e-15)
    with pytest.raises(CharError, match="window is too short"):
        edge_figures({**figures, "v0": 1.7}, 0, 1.8, 1e-15, edge, "here")
    # the 80 % crossing just after the window's end
    with pytest.raises(CharError, match="after its window ends"):
        edge_figures({**figures, "th0": 1.1e-9 + 1e-15}, 0, 1.8, 1e-15, edge, "here")


# side states, point by point

def sweep(delays, slews=None, energies=None):
    """One state's tables of one row; slews and energies default to a tenth and a hundredth of the delays."""
    return {"delay": [list(delays)], "slew": [list(slews or [d / 10 for d in delays])],
            "energy": [list(energies or [d / 100 for d in delays])]}


@pytest.mark.parametrize("order", [("A0&!A1", "!A0&A1"), ("!A0&A1", "A0&!A1")])
def test_states_that_cross_between_points(order):
    # made-up figures that cross as portage_mux2_4's rising X does at ss: A0 low slower at the short slew, A0 high
    # at the long ones
    states = {"!A0&A1": sweep([0.0507, 0.3947, 0.5067], [0.0150, 0.0200, 0.0289], [0.010, 0.020, 0.030]),
              "A0&!A1": sweep([0.0476, 0.4135, 0.5580], [0.0140, 0.0210, 0.0335], [0.011, 0.021, 0.033])}
    kept, taken = slowest({key: states[key] for key in order}, "here")
    assert kept["delay"] == [[0.0507, 0.4135, 0.5580]]
    assert kept["slew"] == [[0.0150, 0.0210, 0.0335]]
    assert kept["energy"] == [[0.010, 0.021, 0.033]]
    assert taken == {"delay": [["!A0&A1", "A0&!A1", "A0&!A1"]], "slew": [["!A0&A1", "A0&!A1", "A0&!A1"]]}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_delay_and_slew_taken_each_on_its_own(order):
    # state a is slower, state b has the longer output edge; the energy goes with the delay
    states = {"a": sweep([2.0], [0.3], [5.0]), "b": sweep([1.0], [0.4], [9.0])}
    kept, taken = slowest({key: states[key] for key in order}, "here")
    assert (kept["delay"], kept["slew"], kept["energy"]) == ([[2.0]], [[0.4]], [[5.0]])
    assert taken == {"delay": [["a"]], "slew": [["b"]]}


@pytest.mark.parametrize("order", [("a", "z"), ("z", "a")])
def test_equal_states_give_one_answer_in_either_order(order):
    states = {"a": sweep([1.0], [0.1], [3.0]), "z": sweep([1.0], [0.1], [4.0])}
    kept, taken = slowest({key: states[key] for key in order}, "here")
    assert kept["energy"] == [[4.0]] and taken == {"delay": [["z"]], "slew": [["z"]]}


def test_one_state_is_its_own_table():
    kept, taken = slowest({"-": sweep([1.0, 2.0])}, "here")
    assert kept["delay"] == [[1.0, 2.0]] and taken["delay"] == [["-", "-"]]


@pytest.mark.parametrize("states, message", [
    ({}, "here: no side state"),
    ({"a": sweep([1.0, math.nan]), "b": sweep([1.0, 1.0])}, "here: state a delay at point 0,1 is nan"),
    ({"a": sweep([1.0, 1.0]), "b": sweep([1.0, 1.0], [0.1, math.inf])}, "state b slew at point 0,1 is inf"),
    ({"a": sweep([1.0, 1.0]), "b": sweep([1.0, 1.0], energies=[1.0, None])}, "state b energy at point 0,1 is None"),
    ({"a": sweep([1.0, 1.0]), "b": sweep([1.0, 1.0], energies=[1.0, "1.0"])}, "state b energy at point 0,1 is '1.0'"),
    ({"a": sweep([1.0, 1.0]), "b": {"delay": [[1.0, 1.0]], "slew": [[0.1, 0.1]]}}, "state b has no energy table"),
    ({"a": sweep([1.0, 1.0]), "b": sweep([1.0])}, r"state b: its delay table has rows \[1\], not \[2\]"),
    ({"a": {"delay": [[1.0], [1.0]], "slew": [[0.1], [0.1]], "energy": [[1.0]]}}, "state a: its energy table has rows"),
    ({"a": {"delay": [], "slew": [], "energy": []}}, "tables with no points"),
])
def test_slowest_refuses(states, message):
    with pytest.raises(CharError, match=message):
        slowest(states, "here")


# index checks

SLEWS = list(cellspec.SLEWS_NS)
LOADS = [0.001, 0.0025, 0.006, 0.015, 0.04, 0.11, cellspec.LOAD_LIMIT_PF]


def test_slew_index_limit():
    assert cellspec.SLEW_LIMIT_NS == 1.5
    assert check_index(SLEWS[:-1] + [1.5], cellspec.SLEW_LIMIT_NS, "slews")[-1] == 1.5
    with pytest.raises(LibertyError, match="above the limit"):
        check_index(SLEWS[:-1] + [1.500001], cellspec.SLEW_LIMIT_NS, "slews")


def test_load_index_limit():
    assert check_index(LOADS, cellspec.LOAD_LIMIT_PF, "loads") == LOADS
    with pytest.raises(LibertyError, match="above the limit"):
        check_index(LOADS[:-1] + [cellspec.LOAD_LIMIT_PF + 1e-6], cellspec.LOAD_LIMIT_PF, "loads")


def test_first_point_above_zero():
    assert check_index([1e-9] + SLEWS[1:], 1.5, "slews")[0] == 1e-9
    for first in (0.0, -1e-9):
        with pytest.raises(LibertyError, match="not above 0"):
            check_index([first] + SLEWS[1:], 1.5, "slews")


@pytest.mark.parametrize("values, message", [
    (SLEWS[:6], "6 points, not 7"),
    (SLEWS[:6] + [1.2, 1.5], "8 points, not 7"),
    (SLEWS[:3] + [SLEWS[2]] + SLEWS[4:], "does not follow"),
    (SLEWS[:3] + [0.04] + SLEWS[4:], "does not follow"),
    (SLEWS[:3] + [math.nan] + SLEWS[4:], "not finite"),
    # apart by less than the six digits that the file holds
    (SLEWS[:3] + [SLEWS[2] * (1 + 1e-8)] + SLEWS[4:], "equal as written"),
])
def test_bad_index_refused(values, message):
    with pytest.raises(LibertyError, match=message):
        check_index(values, 1.5, "slews")


# reading Liberty

def test_typical_ebufn_tables():
    arcs = timing_tables(TYPICAL.read_text())["portage_ebufn_8"]
    by_type = {arc["type"]: arc for arc in arcs if arc["pin"] == "Z"}
    assert sorted(by_type) == ["combinational", "three_state_disable", "three_state_enable"]
    assert by_type["three_state_enable"]["related"] == "TE_B"
    for arc in by_type.values():
        for table in ("cell_rise", "cell_fall"):
            assert len(arc[table]) == 7 and {len(row) for row in arc[table]} == {7}


@pytest.mark.parametrize("text, message", [
    ('library ("x") { cell ("a") { area : 1; }', "not closed"),
    ('library ("x") { } }', "closes no group"),
    ('cell ("a") { area : 1; }', "not one library group"),
    ("", "not one library group"),
    ('library ("x") { cell ("a" { }', "unclosed '\\('"),
    ('library ("x") { area = 1; }', "unexpected '='"),
])
def test_bad_liberty_refused(text, message):
    with pytest.raises(LibertyError, match=message):
        parse(text)


def test_liberty_cut_after_colon_refused():
    with pytest.raises(LibertyError):
        parse('library ("x") { area :')


# specify lines

SMALL = (CASES / "three_state.lib").read_text()


def test_specify_centre_values():
    assert specify_lines(SMALL, "small_inv", ["A"]) == ["(A => Y) = (0.0500, 0.0450);"]


def test_specify_three_state_order():
    # 0->1, 1->0, 0->z, z->1, 1->z, z->0
    assert specify_lines(SMALL, "small_ebufn", ["A", "TE_B"]) == [
        "(A => Z) = (0.1100, 0.1200);",
        "(TE_B => Z) = (0.2100, 0.2200, 0.3100, 0.2100, 0.3200, 0.2200);",
    ]


def test_specify_refuses_missing_cell_and_disable_arc():
    with pytest.raises(LibertyError, match="no cell small_nand"):
        specify_lines(SMALL, "small_nand", ["A", "B"])
    with pytest.raises(LibertyError, match="one enable and one disable"):
        specify_lines(SMALL, "small_ebufn_open", ["TE_B"])


# writing Liberty

def grid(base):
    return [[base + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]


def inv_data(loads=LOADS):
    timing = {"pin": "Y", "related": "A", "type": "combinational", "sense": "negative_unate",
              "tables": {name: grid(0.1 * (k + 1)) for k, name in enumerate(TABLES)}}
    return {"name": "demo_inv", "kind": "logic", "loads": list(loads),
            "leakage": [{"when": "!A", "value": 0.5}, {"when": "A", "value": 1.5}], "cell_leakage": 1.0,
            "pins": [{"name": "A", "direction": "input", "rise_cap": 0.002, "fall_cap": 0.0022, "cap": 0.0021},
                     {"name": "Y", "direction": "output", "function": "!A", "three_state": None,
                      "max_cap": loads[-1], "timings": [timing]}]}


@pytest.fixture
def lef_dir(tmp_path):
    (tmp_path / "demo_inv.lef").write_text("MACRO demo_inv\n  CLASS CORE ;\n  SIZE 0.92 BY 5.44 ;\nEND demo_inv\n")
    return tmp_path


def test_library_text(lef_dir):
    text = library_text("demo_tt", CORNER, [inv_data()], lef_dir)
    assert text.splitlines()[0].startswith("/* generated by portage/char")
    (cell,) = [group for group in parse(text)["groups"] if group["type"] == "cell"]
    assert float(cell["attrs"]["area"]) == pytest.approx(0.92 * 5.44)
    (arc,) = timing_tables(text)["demo_inv"]
    for row, expected in zip(arc["cell_rise"], grid(0.1), strict=True):
        assert row == pytest.approx(expected)
    assert (arc["related"], arc["type"], arc["sense"]) == ("A", "combinational", "negative_unate")


def test_library_text_refuses_nan(lef_dir):
    data = inv_data()
    data["pins"][1]["timings"][0]["tables"]["cell_fall"][2][3] = math.nan
    with pytest.raises(LibertyError, match="not finite"):
        library_text("demo_tt", CORNER, [data], lef_dir)


def test_library_text_refuses_load_past_limit(lef_dir):
    with pytest.raises(LibertyError, match="load index: the last point"):
        library_text("demo_tt", CORNER, [inv_data(LOADS[:-1] + [cellspec.LOAD_LIMIT_PF + 1e-6])], lef_dir)


def test_library_text_refuses_missing_lef(tmp_path):
    with pytest.raises(LibertyError, match="no LEF"):
        library_text("demo_tt", CORNER, [inv_data()], tmp_path)


def test_library_text_refuses_ragged_table(lef_dir):
    data = inv_data()
    rows = data["pins"][1]["timings"][0]["tables"]["cell_rise"]
    rows[4] = rows[4][:6]
    with pytest.raises(LibertyError):
        library_text("demo_tt", CORNER, [data], lef_dir)


def test_table_with_a_word_refused():
    text = 'library ("x") { cell ("a") { pin ("Y") { timing () { related_pin : "A"; cell_rise ("t") { values ("1, x"); } } } } }'
    with pytest.raises(LibertyError, match="can't read the row"):
        timing_tables(text)


@pytest.mark.parametrize("ion, passes", [(10e-6, True), (-10e-6, True), (9.99e-6, False), (-9.99e-6, False),
                                         (0.0, False)])
def test_disable_edge_needs_the_driver_on(ion, passes):
    figures = {"ion0": ion, "d0": 9e-11, "qp0": 0.0, "qb0": 0.0, "qi0": 0.0, "v0": 0.9, "ip0": 0.0, "ib0": 0.0}
    edge = Edge("TE_B", "Z", None, 1e-10, 1e-9, measure="current_off")
    if passes:
        assert edge_figures(figures, 0, 1.8, 0.0, edge, "here")["delay"] == 9e-11
    else:
        with pytest.raises(CharError, match="driver was not on"):
            edge_figures(figures, 0, 1.8, 0.0, edge, "here")
