import re

import pytest

from portage import build, cells
from portage.char import cellspec
from portage.char.liberty import LibertyError
from portage.char.specify import specify_lines
from tests.test_char_liberty import ROOT, TYPICAL, committed_specify


def without_timing(cell, related, *kinds):
    """The typical Liberty without the named timing groups of one cell."""
    text = TYPICAL.read_text()
    start = text.index(f'    cell ("{cell}")')
    end = text.find("\n    cell (", start)
    for kind in kinds:
        head = f'            timing () {{\n                related_pin : "{related}";\n                timing_type : {kind};\n'
        at = text.index(head, start)
        close = text.index("\n            }\n", at) + len("\n            }\n")
        assert end < 0 or close < end
        text = text[:at] + text[close:]
        end = text.find("\n    cell (", start)
    return text


def module_inputs(cell):
    return [port for port, direction in cells.generator(cell).DIRECTIONS.items() if direction == "input"]


# every input that an output depends on has its path

@pytest.mark.parametrize("cell, related, kinds, message", [
    ("portage_mux2_4", "S", ["combinational"], "no combinational timing to X, whose function depends on S"),
    ("portage_mux2_4", "A0", ["combinational"], "no combinational timing to X, whose function depends on A0"),
    ("portage_mux2_4", "A1", ["combinational"], "no combinational timing to X, whose function depends on A1"),
    ("portage_inv_4", "A", ["combinational"], "no combinational timing to Y, whose function depends on A"),
    ("portage_ebufn_8", "A", ["combinational"], "no combinational timing to Z, whose function depends on A"),
    ("portage_ebufn_8", "TE_B", ["three_state_disable"],
     "no three_state_disable timing to Z, whose three_state depends on TE_B"),
    ("portage_ebufn_8", "TE_B", ["three_state_enable"],
     "no three_state_enable timing to Z, whose three_state depends on TE_B"),
    ("portage_ebufn_8", "TE_B", ["three_state_enable", "three_state_disable"],
     "no three_state_enable timing to Z, whose three_state depends on TE_B"),
])
def test_build_verilog_refuses_a_liberty_without_a_path(tmp_path, monkeypatch, capsys, cell, related, kinds, message):
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    liberty = tmp_path / "typical.lib"
    liberty.write_text(without_timing(cell, related, *kinds))
    assert build.main(["verilog", "--cells", cell, "--liberty", str(liberty)]) == 1
    error = capsys.readouterr().err
    assert f"build verilog {cell}: {liberty}: cell {cell} pin {related}: {message}" in error
    assert "Traceback" not in error
    assert not (tmp_path / "build" / "verilog" / f"{cell}.v").exists()


def test_specify_names_the_missing_path():
    text = without_timing("portage_mux2_4", "S", "combinational")
    arcs = cellspec.arcs(cellspec.cell("portage_mux2_4"))
    with pytest.raises(LibertyError, match=re.escape("cut.lib: cell portage_mux2_4 pin S: no combinational timing "
                                                     "to X, whose function depends on S")):
        specify_lines(text, "portage_mux2_4", ["A0", "A1", "S"], "cut.lib", ["X"], arcs)
    # the two paths left are written as before when the function's arcs are not given
    assert specify_lines(text, "portage_mux2_4", ["A0", "A1", "S"], "cut.lib") == \
        committed_specify("portage_mux2_4")[:2]


def test_cells_without_inputs_need_no_path():
    text = TYPICAL.read_text()
    for cell in ("portage_tiehi_1", "portage_tielo_1", "portage_tap_1"):
        assert cellspec.arcs(cellspec.cell(cell)) == []
        assert specify_lines(text, cell, module_inputs(cell), str(TYPICAL), None, []) == []


def test_full_liberty_gives_every_committed_path():
    text = TYPICAL.read_text()
    for cell in cells.CENTRAL:
        outputs = [port for port, direction in cells.generator(cell).DIRECTIONS.items()
                   if direction in ("output", "inout")]
        arcs = cellspec.arcs(cellspec.cell(cell))
        lines = specify_lines(text, cell, module_inputs(cell), str(TYPICAL), outputs, arcs)
        assert lines == committed_specify(cell), cell
    assert (ROOT / "verilog" / "portage_mux2_4.v").read_text().count(" => X)") == 3
