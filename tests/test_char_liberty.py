"""The Liberty writer's checks, the table reader's checks and the Verilog specify lines read from the tables."""

import math
import re
from pathlib import Path

import pytest

from portage import cells
from portage.char import cellspec
from portage.char.deck import Corner
from portage.char.liberty import LibertyError, library_text, number, timing_tables
from portage.char.run import CENTRE
from portage.char.specify import centre, specify_lines
from tests.test_char_units import inv_data

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char"
TYPICAL = ROOT / "lib" / "portage_central_tt_025C_1v80.lib"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")


# writer data: the inverter of test_char_units, and a three-state buffer, a tie cell and a tap like the real ones

def spread(base, scale=1.0):
    """A 7 by 7 table whose values differ, in several magnitudes, so the number format is exercised."""
    return [[(base + 0.0137 * i + 0.00113 * j) * scale * (1 + 0.5 * (i == 6)) for j in range(7)] for i in range(7)]


def ebufn_data():
    tables = {name: spread(0.1 * (k + 1)) for k, name in enumerate(DELAYS)}
    tables["rise_power"] = spread(0.002, 1e-3)
    tables["fall_power"] = spread(-0.3, 10.0)
    tables["fall_power"][0][0] = -0.0
    enable = {name: spread(0.2 + 0.01 * k) for k, name in enumerate(DELAYS + POWERS)}
    enable["rise_power"][6][6] = 1234567.0
    disable = {"cell_rise": spread(0.05), "cell_fall": spread(0.06)}
    leakage = [{"when": w, "value": v} for w, v in (("!A&!TE_B", 0.51), ("!A&TE_B", 3.2e-5), ("A&!TE_B", 12.75),
                                                     ("A&TE_B", 0.0))]
    return {"name": "demo_ebufn", "kind": "logic", "loads": [0.002, 0.005, 0.013, 0.033, 0.08, 0.2, 0.5],
            "leakage": leakage, "cell_leakage": sum(item["value"] for item in leakage) / 4,
            "pins": [{"name": "A", "direction": "input", "rise_cap": 0.00211, "fall_cap": 0.0023, "cap": 0.002205},
                     {"name": "TE_B", "direction": "input", "rise_cap": 0.004, "fall_cap": 0.0041, "cap": 0.00405},
                     {"name": "Z", "direction": "output", "function": "A", "three_state": "TE_B",
                      "rise_cap": 0.0105, "fall_cap": 0.0107, "cap": 0.0106, "max_cap": 0.5,
                      "timings": [{"pin": "Z", "related": "A", "type": "combinational", "sense": "positive_unate",
                                   "tables": tables},
                                  {"pin": "Z", "related": "TE_B", "type": "three_state_enable",
                                   "sense": "negative_unate", "tables": enable},
                                  {"pin": "Z", "related": "TE_B", "type": "three_state_disable",
                                   "sense": "positive_unate", "tables": disable}]}]}


def tie_data():
    return {"name": "demo_tiehi", "kind": "tie", "loads": [], "leakage": [{"when": "", "value": 0.02}],
            "cell_leakage": 0.02,
            "pins": [{"name": "HI", "direction": "output", "function": "1", "three_state": None, "max_cap": None,
                      "timings": []}]}


def tap_data():
    return {"name": "demo_tap", "kind": "tap", "loads": [], "leakage": [], "cell_leakage": 0.0, "pins": []}


def all_data():
    return [inv_data(), ebufn_data(), tie_data(), tap_data()]


@pytest.fixture
def lef_dir(tmp_path):
    for name, width in (("demo_inv", 0.92), ("demo_ebufn", 4.6), ("demo_tiehi", 0.46), ("demo_tap", 0.46)):
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY 5.44 ;\nEND {name}\n")
    return tmp_path


# the writer's text for good data

def test_writer_text_is_the_baseline_text(lef_dir):
    # the case file's first line says where it came from; the rest is the writer's text
    expected = (CASES / "liberty_baseline.lib").read_text().split("\n", 1)[1]
    assert library_text("demo_tt", CORNER, all_data(), lef_dir) == expected


# the writer requires each table of an arc

@pytest.mark.parametrize("arc, table", [(0, t) for t in DELAYS + POWERS] + [(1, t) for t in DELAYS + POWERS]
                         + [(2, "cell_rise"), (2, "cell_fall")])
def test_writer_refuses_a_missing_table(lef_dir, arc, table):
    data = ebufn_data()
    timing = data["pins"][2]["timings"][arc]
    del timing["tables"][table]
    where = f"demo_ebufn {timing['related']}->Z {timing['type']}"
    with pytest.raises(LibertyError, match=re.escape(f"{where}: no {table} table")):
        library_text("demo_tt", CORNER, [data], lef_dir)


def test_writer_refuses_a_missing_table_of_the_inverter(lef_dir):
    data = inv_data()
    del data["pins"][1]["timings"][0]["tables"]["rise_power"]
    with pytest.raises(LibertyError, match=re.escape("demo_inv A->Y combinational: no rise_power table")):
        library_text("demo_tt", CORNER, [data], lef_dir)


def test_writer_refuses_a_table_it_would_not_write(lef_dir):
    # a disable arc's slews are written as scalar 0, so a table of them would be dropped or written twice
    data = ebufn_data()
    data["pins"][2]["timings"][2]["tables"]["rise_transition"] = spread(0.1)
    with pytest.raises(LibertyError, match=re.escape("demo_ebufn TE_B->Z three_state_disable: rise_transition "
                                                     "would not be written")):
        library_text("demo_tt", CORNER, [data], lef_dir)


def test_writer_refuses_a_timing_type_it_does_not_know(lef_dir):
    data = inv_data()
    data["pins"][1]["timings"][0]["type"] = "rising_edge"
    with pytest.raises(LibertyError, match=re.escape("demo_inv A->Y rising_edge: the timing type is not one of")):
        library_text("demo_tt", CORNER, [data], lef_dir)


# every value the writer meets that is not finite is named

def set_path(data, path, value):
    *head, last = path
    for key in head:
        data = data[key]
    data[last] = value


@pytest.mark.parametrize("cell, path, message", [
    ("inv", ("pins", 1, "timings", 0, "tables", "cell_fall", 2, 3),
     "demo_inv A->Y combinational cell_fall at row 2, column 3: nan is not finite"),
    ("ebufn", ("pins", 2, "timings", 1, "tables", "fall_power", 6, 0),
     "demo_ebufn TE_B->Z three_state_enable fall_power at row 6, column 0: nan is not finite"),
    ("ebufn", ("pins", 2, "timings", 2, "tables", "cell_rise", 0, 6),
     "demo_ebufn TE_B->Z three_state_disable cell_rise at row 0, column 6: nan is not finite"),
    ("inv", ("cell_leakage",), "demo_inv cell_leakage_power: nan is not finite"),
    ("inv", ("leakage", 1, "value"), "demo_inv leakage_power when 'A': nan is not finite"),
    ("inv", ("pins", 0, "cap"), "demo_inv pin A capacitance: nan is not finite"),
    ("inv", ("pins", 0, "rise_cap"), "demo_inv pin A rise_capacitance: nan is not finite"),
    ("inv", ("pins", 0, "fall_cap"), "demo_inv pin A fall_capacitance: nan is not finite"),
    ("ebufn", ("pins", 2, "cap"), "demo_ebufn pin Z capacitance: nan is not finite"),
    ("inv", ("pins", 1, "max_cap"), "demo_inv pin Y max_capacitance: nan is not finite"),
])
def test_writer_names_a_value_that_is_not_finite(lef_dir, cell, path, message):
    data = inv_data() if cell == "inv" else ebufn_data()
    set_path(data, path, math.nan)
    with pytest.raises(LibertyError, match=re.escape(message)):
        library_text("demo_tt", CORNER, [data], lef_dir)


def test_writer_names_an_infinite_value(lef_dir):
    data = inv_data()
    data["pins"][1]["timings"][0]["tables"]["rise_transition"][0][0] = -math.inf
    with pytest.raises(LibertyError, match=re.escape("demo_inv A->Y combinational rise_transition at row 0, "
                                                     "column 0: -inf is not finite")):
        library_text("demo_tt", CORNER, [data], lef_dir)


def test_writer_names_the_corner_value(lef_dir):
    with pytest.raises(LibertyError, match=re.escape("corner tt_025C_1v80 voltage: nan is not finite")):
        library_text("demo_tt", Corner("tt_025C_1v80", "tt", math.nan, 25.0), [inv_data()], lef_dir)


def test_number_without_a_name():
    assert number(-0.0) == "0"
    with pytest.raises(LibertyError, match="^value nan is not finite$"):
        number(math.nan)
    with pytest.raises(LibertyError, match=re.escape("leakage: None is not a number")):
        number(None, "leakage")


# a one-arc Liberty for the reader's cases: the value at (3, 3) is the centre, every other value differs

def points(count, top):
    return [round(top * (k + 1) / count, 6) for k in range(count)]


def grid(rows, cols, middle):
    return [[middle + 0.01 * (i - 3) + 0.001 * (j - 3) for j in range(cols)] for i in range(rows)]


def values_text(table):
    return ", ".join('"' + ", ".join(repr(v) for v in row) + '"' for row in table)


def one_arc(rise=None, fall=None, index_1=7, index_2=7, template="delay_t", own="", related="A"):
    """One inverter arc; rise or fall False leaves that table out, own is the tables' own index attributes."""
    tables = ""
    for name, table in (("cell_rise", grid(7, 7, 0.05) if rise is None else rise),
                        ("cell_fall", grid(7, 7, 0.045) if fall is None else fall)):
        if table is not False:
            tables += f'{name} ("{template}") {{ {own} values ({values_text(table)}); }}\n'
    return f"""library ("one") {{
    lu_table_template ("delay_t") {{
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("{', '.join(map(str, points(index_1, 1.5)))}");
        index_2 ("{', '.join(map(str, points(index_2, 0.3)))}");
    }}
    cell ("one_inv") {{
        pin ("A") {{ direction : input; }}
        pin ("Y") {{
            direction : output;
            function : "!A";
            timing () {{
                related_pin : "{related}";
                timing_type : combinational;
                timing_sense : negative_unate;
                {tables}
            }}
        }}
    }}
}}
"""


def one_line(text):
    return specify_lines(text, "one_inv", ["A"], "one.lib")


def test_one_arc_gives_its_centre():
    assert one_line(one_arc()) == ["(A => Y) = (0.0500, 0.0450);"]
    assert CENTRE == (cellspec.INDEX_POINTS // 2,) * 2


# the table's shape is its indices', and each index has the library's 7 points

ARC = "one.lib: cell one_inv A->Y combinational cell_rise"


@pytest.mark.parametrize("arguments, message", [
    # an index of 6 or 8 points, with a table of its shape
    ({"index_1": 6, "rise": grid(6, 7, 0.05), "fall": grid(6, 7, 0.045)}, f"{ARC}: index_1 has 6 points, not 7"),
    ({"index_1": 8, "rise": grid(8, 7, 0.05), "fall": grid(8, 7, 0.045)}, f"{ARC}: index_1 has 8 points, not 7"),
    ({"index_2": 6, "rise": grid(7, 6, 0.05), "fall": grid(7, 6, 0.045)}, f"{ARC}: index_2 has 6 points, not 7"),
    ({"index_2": 8, "rise": grid(7, 8, 0.05), "fall": grid(7, 8, 0.045)}, f"{ARC}: index_2 has 8 points, not 7"),
    # 6 or 8 rows, or values a row, under 7-point indices
    ({"rise": grid(6, 7, 0.05)}, f"{ARC}: 6 rows, not the 7 of its indices (7 by 7)"),
    ({"rise": grid(8, 7, 0.05)}, f"{ARC}: 8 rows, not the 7 of its indices (7 by 7)"),
    ({"rise": grid(7, 6, 0.05)}, f"{ARC}: row 0 has 6 values, not the 7 of its indices (7 by 7)"),
    ({"rise": grid(7, 8, 0.05)}, f"{ARC}: row 0 has 8 values, not the 7 of its indices (7 by 7)"),
    ({"rise": grid(3, 7, 0.05)[:3] + grid(4, 7, 0.05)[:3] + [grid(7, 8, 0.05)[6]]},
     f"{ARC}: row 6 has 8 values, not the 7 of its indices (7 by 7)"),
    # the 5 by 5 and 1 by 49 tables, under indices of their shape and under 7-point indices
    ({"index_1": 5, "index_2": 5, "rise": grid(5, 5, 0.05), "fall": grid(5, 5, 0.045)},
     f"{ARC}: index_1 has 5 points, not 7"),
    ({"rise": [sum(grid(7, 7, 0.05), [])]}, f"{ARC}: 1 rows, not the 7 of its indices (7 by 7)"),
    ({"rise": [sum(grid(7, 7, 0.05), [])], "fall": [sum(grid(7, 7, 0.045), [])],
      "own": f'index_1 ("0.1"); index_2 ("{", ".join(map(str, points(49, 0.3)))}");'},
     f"{ARC}: index_1 has 1 points, not 7"),
    # a template that the library does not have, and the built-in scalar one
    ({"template": "delay_none"}, f"{ARC}: the table's template delay_none is not an lu_table_template"),
    ({"template": "scalar", "rise": [[0.05]], "fall": [[0.045]]}, f"{ARC}: 0 indices, not the 2"),
    # the table's own index where it gives one: a 6-point index_2 over a 7 by 7 table
    ({"own": 'index_2 ("0.01, 0.02, 0.03, 0.04, 0.05, 0.06");'},
     f"{ARC}: row 0 has 7 values, not the 6 of its indices (7 by 6)"),
])
def test_specify_refuses_a_table_off_the_grid(arguments, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        one_line(one_arc(**arguments))


def test_specify_takes_the_tables_own_indices():
    # a 3 by 3 template, with 7-point indices given in each table
    own = (f'index_1 ("{", ".join(map(str, points(7, 1.5)))}"); '
           f'index_2 ("{", ".join(map(str, points(7, 0.3)))}");')
    assert one_line(one_arc(index_1=3, index_2=3, own=own)) == ["(A => Y) = (0.0500, 0.0450);"]
    # and without them the 7 by 7 tables are not the template's shape
    with pytest.raises(LibertyError, match=re.escape(f"{ARC}: 7 rows, not the 3 of its indices (3 by 3)")):
        one_line(one_arc(index_1=3, index_2=3))


# every value finite, the centre delay above 0

def with_centre(middle, table="rise"):
    values = grid(7, 7, 0.05 if table == "rise" else 0.045)
    values[3][3] = middle
    return {table: values}


@pytest.mark.parametrize("arguments, message", [
    (with_centre(0.0), f"{ARC}: the centre delay 0.0 ns is not above 0 as written (0.0000)"),
    (with_centre(-0.001), f"{ARC}: the centre delay -0.001 ns is not above 0 as written (-0.0010)"),
    (with_centre(-0.001, "fall"), "one.lib: cell one_inv A->Y combinational cell_fall: the centre delay -0.001 ns"),
    # above 0, but written as 0.0000 in the line
    (with_centre(0.00004), f"{ARC}: the centre delay 4e-05 ns is not above 0 as written (0.0000)"),
    (with_centre(math.nan), f"{ARC}: the value at row 3, column 3 is nan, not finite"),
    (with_centre(math.inf, "fall"),
     "one.lib: cell one_inv A->Y combinational cell_fall: the value at row 3, column 3 is inf, not finite"),
])
def test_specify_refuses_a_centre_that_is_no_delay(arguments, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        one_line(one_arc(**arguments))


def test_specify_refuses_a_value_off_the_centre_that_is_not_finite():
    values = grid(7, 7, 0.05)
    values[0][6] = math.nan
    with pytest.raises(LibertyError, match=re.escape(f"{ARC}: the value at row 0, column 6 is nan, not finite")):
        one_line(one_arc(rise=values))


def test_specify_takes_the_smallest_delay_it_can_write():
    assert one_line(one_arc(**with_centre(0.0001))) == ["(A => Y) = (0.0001, 0.0450);"]
    assert one_line(one_arc(**with_centre(0.00005, "fall"))) == ["(A => Y) = (0.0500, 0.0001);"]


# the related pin is an input of the module

def test_specify_refuses_a_related_pin_that_is_not_an_input():
    with pytest.raises(LibertyError, match=re.escape("one.lib: cell one_inv B->Y combinational: the related pin B "
                                                     "is not an input of the module (A)")):
        one_line(one_arc(related="B"))
    with pytest.raises(LibertyError, match="the related pin Y is not an input"):
        one_line(one_arc(related="Y"))
    with pytest.raises(LibertyError, match=re.escape("is not an input of the module (it has none)")):
        specify_lines(one_arc(), "one_inv", [], "one.lib")


def test_specify_refuses_an_arc_to_a_pin_that_is_not_an_output():
    text = one_arc()
    assert specify_lines(text, "one_inv", ["A"], "one.lib", ["Y"]) == ["(A => Y) = (0.0500, 0.0450);"]
    with pytest.raises(LibertyError, match=re.escape("one.lib: cell one_inv A->Y combinational: the pin Y is not an "
                                                     "output of the module (X)")):
        specify_lines(text, "one_inv", ["A"], "one.lib", ["X"])
    with pytest.raises(LibertyError, match=re.escape("is not an output of the module (it has none)")):
        specify_lines(text, "one_inv", ["A"], "one.lib", [])


def test_build_verilog_refuses_a_related_pin_that_is_not_an_input(tmp_path, monkeypatch, capsys):
    from portage import build
    monkeypatch.setattr(build, "BUILD", tmp_path)
    text = TYPICAL.read_text()
    start = text.index('cell ("portage_inv_4")')
    assert text.count('related_pin : "A";', start) >= 1
    changed = text[:start] + text[start:].replace('related_pin : "A";', 'related_pin : "B";', 1)
    liberty = tmp_path / "typical.lib"
    liberty.write_text(changed)
    assert build.main(["verilog", "--cells", "portage_inv_4", "--liberty", str(liberty)]) == 1
    error = capsys.readouterr().err
    assert f"{liberty}: cell portage_inv_4 B->Y combinational: the related pin B is not an input" in error
    assert not (tmp_path / "verilog" / "portage_inv_4.v").exists()


# an incomplete group names the file, the cell, the arc and the table

SMALL = (CASES / "three_state.lib").read_text()


def small_cell(name):
    """The text of one cell of three_state.lib, from its cell line to the next cell's."""
    start = SMALL.index(f'cell ("{name}")')
    end = SMALL.find("    cell (", start + 1)
    return start, len(SMALL) - 2 if end < 0 else end


def small_edit(name, old, new):
    start, end = small_cell(name)
    part = SMALL[start:end]
    assert old in part
    return SMALL[:start] + part.replace(old, new, 1) + SMALL[end:]


def without_group(name, group, after=""):
    """three_state.lib without the first group of this type in the named cell, after the text `after`."""
    start, end = small_cell(name)
    at = SMALL.index(group + " (", SMALL.index(after, start) if after else start)
    close = SMALL.index("\n                }\n", at) + len("\n                }\n")
    assert close < end
    return SMALL[:SMALL.rindex("\n", 0, at) + 1] + SMALL[close:]


@pytest.mark.parametrize("text, cell, inputs, message", [
    (without_group("small_inv", "cell_rise"), "small_inv", ["A"],
     "small.lib: cell small_inv A->Y combinational: no cell_rise table"),
    (without_group("small_inv", "cell_fall"), "small_inv", ["A"],
     "small.lib: cell small_inv A->Y combinational: no cell_fall table"),
    (without_group("small_ebufn", "cell_fall", "three_state_disable"), "small_ebufn", ["A", "TE_B"],
     "small.lib: cell small_ebufn TE_B->Z three_state_disable: no cell_fall table"),
    (without_group("small_ebufn", "cell_rise", "three_state_enable"), "small_ebufn", ["A", "TE_B"],
     "small.lib: cell small_ebufn TE_B->Z three_state_enable: no cell_rise table"),
    (small_edit("small_inv", 'pin ("Y")', "pin ()"), "small_inv", ["A"],
     "small.lib: cell small_inv: a pin with no name"),
    (small_edit("small_inv", 'pin ("Y")', 'pin ("")'), "small_inv", ["A"],
     "small.lib: cell small_inv: a pin with no name"),
    (small_edit("small_inv", 'cell ("small_inv")', "cell ()"), "small_inv", ["A"], "small.lib: a cell with no name"),
    (small_edit("small_inv", 'related_pin : "A";', ""), "small_inv", ["A"],
     "small.lib: cell small_inv pin Y: a timing with no related_pin"),
    (small_edit("small_ebufn", 'related_pin : "TE_B";', 'related_pin : "";'), "small_ebufn", ["A", "TE_B"],
     "small.lib: cell small_ebufn pin Z: a timing with no related_pin"),
    (small_edit("small_inv", 'cell_rise ("delay_7")', "cell_rise ()"), "small_inv", ["A"],
     "small.lib: cell small_inv A->Y combinational cell_rise: the table names no one template"),
    (small_edit("small_inv", "values ( \\", "novalues ( \\"), "small_inv", ["A"],
     "small.lib: cell small_inv A->Y combinational cell_rise: no values"),
    (SMALL, "small_nand", ["A", "B"],
     "small.lib: the typical Liberty has no cell small_nand"),
    (small_edit("small_inv", "    }\n", "    \n"), "small_inv", ["A"], "small.lib: Liberty: a group is not closed"),
])
def test_specify_names_the_file_cell_arc_and_table(text, cell, inputs, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        specify_lines(text, cell, inputs, "small.lib")


def test_specify_refuses_two_arcs_where_one_gives_the_path():
    start, end = small_cell("small_inv")
    timing = SMALL.index("            timing () {", start)
    close = SMALL.index("\n            }\n", timing) + len("\n            }\n")
    twice = SMALL[:close] + SMALL[timing:close] + SMALL[close:]
    with pytest.raises(LibertyError, match=re.escape("small.lib: cell small_inv A->Y: combinational, combinational "
                                                     "arcs; a path takes one combinational arc")):
        specify_lines(twice, "small_inv", ["A"], "small.lib")


def test_reader_names_the_file_without_specify():
    text = small_edit("small_inv", 'cell_rise ("delay_7")', 'cell_rise ("delay_3")')
    with pytest.raises(LibertyError, match=re.escape("cases/x.lib: cell small_inv A->Y combinational cell_rise: the "
                                                     "table's template delay_3 is not an lu_table_template")):
        timing_tables(text, "cases/x.lib")
    with pytest.raises(LibertyError, match=re.escape("Liberty text: cell small_inv A->Y combinational cell_rise")):
        timing_tables(text)


def test_reader_keeps_each_tables_indices():
    (arc,) = timing_tables(SMALL)["small_inv"]
    assert arc["indices"]["cell_rise"] == [list(cellspec.SLEWS_NS), [0.001, 0.0025, 0.006, 0.015, 0.04, 0.11, 0.3]]
    disable = [a for a in timing_tables(SMALL)["small_ebufn"] if a["type"] == "three_state_disable"][0]
    assert disable["indices"]["rise_transition"] == [] and disable["rise_transition"] == [[0.0]]


def test_centre_refuses_a_table_off_the_grid():
    assert centre(grid(7, 7, 0.05), "t") == 0.05
    with pytest.raises(LibertyError, match=re.escape("t: [7, 7, 7, 7, 7] values a row, not 7 rows of 7")):
        centre(grid(5, 7, 0.05), "t")
    with pytest.raises(LibertyError, match=re.escape("t: [6, 6, 6, 6, 6, 6, 6] values a row, not 7 rows of 7")):
        centre(grid(7, 6, 0.05), "t")
    table = grid(7, 7, 0.05)
    table[3][3] = math.nan
    with pytest.raises(LibertyError, match="t: the centre value nan is not finite"):
        centre(table, "t")


# the real typical Liberty gives the committed Verilog's specify lines

def committed_specify(cell):
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    if "specify" not in text:
        return []
    body = text.split("  specify\n", 1)[1].split("  endspecify\n", 1)[0]
    return [line.strip() for line in body.splitlines()]


def test_typical_liberty_gives_the_committed_specify_lines():
    text = TYPICAL.read_text()
    tables = timing_tables(text, str(TYPICAL))
    timed = [cell for cell, arcs in tables.items() if arcs]
    assert sorted(timed) == ["portage_ebufn_8", "portage_inv_4", "portage_mux2_4"]
    for cell in tables:
        directions = cells.generator(cell).DIRECTIONS
        inputs = [port for port, direction in directions.items() if direction == "input"]
        lines = specify_lines(text, cell, inputs, str(TYPICAL))
        assert lines == committed_specify(cell), cell
        assert bool(lines) == (cell in timed)


def test_build_verilog_gives_the_committed_verilog(tmp_path, monkeypatch):
    from portage import build, template as template_module
    monkeypatch.setattr(build, "BUILD", tmp_path)
    template = template_module.load()
    for cell in cells.CENTRAL:
        build.build_verilog(cell, template, TYPICAL)
        assert (tmp_path / "verilog" / f"{cell}.v").read_text() == (ROOT / "verilog" / f"{cell}.v").read_text(), cell


@pytest.mark.parametrize("size, message", [("1..2 BY 5.44", "can't read the SIZE 1..2 BY 5.44 of demo_inv"),
                                           ("0 BY 5.44", "demo_inv has SIZE 0.0 BY 5.44")])
def test_writer_refuses_a_garbled_lef_size(tmp_path, size, message):
    (tmp_path / "demo_inv.lef").write_text(f"MACRO demo_inv\n  CLASS CORE ;\n  SIZE {size} ;\nEND demo_inv\n")
    with pytest.raises(LibertyError, match=re.escape(f"{tmp_path / 'demo_inv.lef'}: {message}")):
        library_text("demo_tt", CORNER, [inv_data()], tmp_path)
