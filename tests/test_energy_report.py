import csv
import os
import re
import shutil
from pathlib import Path

import pytest

from portage import energy_report
from portage.energy import read_log
from portage.energy_report import (EPSILON_OX, MODEL_CARDS, ReportError, hand_capacitances, hand_own_energy,
                                   liberty_delays, read_subckt, read_values, stretch_misses, verify)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "energy_report"
LIMITS = ROOT / "signoff" / "portage.limits.toml"
PENDING = ROOT / "signoff" / "pending"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
# the committed copy, so that the tests need no build
OWN_LIBERTY = ROOT / "lib" / "portage_central_tt_025C_1v80.lib"
KIT_LIBERTY = PDK_ROOT / energy_report.KIT_LIBERTY.format(corner="tt_025C_1v80")

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
MISSED = ["enable_energy_ebufn_8", "off_leakage_ebufn_8", "own_energy_inv_4", "own_energy_mux2_4",
          "select_energy_mux2_4"]


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASES, folder)
    return folder


def write_pending(path, rows):
    path.write_text("# open items\n" + "".join(f"stretch:{row}    over its limit\n" for row in rows))
    return path


def run(folder, pending=None, liberty=OWN_LIBERTY):
    lines = []
    if pending is None:
        pending = write_pending(Path(folder).parent / "pending", MISSED)
    verify(folder, limits_path=LIMITS, pending_path=pending, pdk_root=PDK_ROOT, own_liberty=liberty,
           log=lines.append)
    return lines


def set_measure(path, name, value):
    text = path.read_text()
    text, count = re.subn(rf"(?m)^{name}\s*=.*$", f"{name} = {value:.9e}", text)
    assert count == 1
    path.write_text(text)


def drop_measure(path, name):
    text = path.read_text()
    text, count = re.subn(rf"(?m)^{name}\s*=.*\n", "", text)
    assert count == 1
    path.write_text(text)


def measures(folder, corner=TT, log="run.log"):
    return read_log((folder / "energy" / corner / log).read_text(), corner)


def set_value(folder, row, corner, value):
    path = folder / "values.csv"
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    hits = [line for line in lines if line[:2] == [row, corner]]
    assert len(hits) == 1
    hits[0][2] = value
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(lines)


# real folder

def test_real_folder_passes():
    lines = []
    verify(CASES, limits_path=LIMITS, pending_path=PENDING, pdk_root=PDK_ROOT, own_liberty=OWN_LIBERTY,
           log=lines.append)
    assert len([line for line in lines if " delay at " in line]) == 12
    assert lines[-1].endswith(", ".join(MISSED))


def test_default_liberty_is_read(spec, monkeypatch):
    monkeypatch.setattr(energy_report, "OWN_LIBERTY", spec.parent / "none_{corner}.lib")
    with pytest.raises(ReportError, match="none_tt_025C_1v80.lib"):
        verify(spec, limits_path=LIMITS, pending_path=write_pending(spec.parent / "pending", MISSED),
               pdk_root=PDK_ROOT, log=lambda line: None)


def test_main_exits_1_with_message(tmp_path, capsys):
    assert energy_report.main(["verify", "--run", str(tmp_path)]) == 1
    assert re.search(r"energy_report: .*values\.csv", capsys.readouterr().err)


# stretch rows

def test_just_past_stretch_max_is_a_miss(spec):
    set_value(spec, "own_energy_ebufn_8", TT, "0.6001")
    with pytest.raises(ReportError, match="missed but not in signoff/pending.*own_energy_ebufn_8"):
        run(spec)
    run(spec, write_pending(spec.parent / "pending", MISSED + ["own_energy_ebufn_8"]))


def test_stretch_max_itself_is_no_miss(spec):
    set_value(spec, "own_energy_ebufn_8", TT, "0.6")
    set_value(spec, "own_energy_ebufn_8", SS, "0.6")
    run(spec)
    _, rows = energy_report.limits(LIMITS)
    assert "own_energy_ebufn_8" not in stretch_misses(read_values(spec / "values.csv"), rows)


def test_miss_at_either_corner(spec):
    set_value(spec, "own_energy_ebufn_8", TT, "0.61")
    set_value(spec, "own_energy_ebufn_8", SS, "0.59")
    set_value(spec, "delay_ebufn_8", TT, "0.99")
    set_value(spec, "delay_ebufn_8", SS, "1.01")
    _, rows = energy_report.limits(LIMITS)
    misses = stretch_misses(read_values(spec / "values.csv"), rows)
    assert misses == sorted(MISSED + ["delay_ebufn_8", "own_energy_ebufn_8"])
    run(spec, write_pending(spec.parent / "pending", misses))


def test_missed_row_not_pending_fails(spec):
    pending = write_pending(spec.parent / "pending", [row for row in MISSED if row != "own_energy_mux2_4"])
    with pytest.raises(ReportError, match="missed but not in signoff/pending as stretch:ROW: own_energy_mux2_4$"):
        run(spec, pending)


def test_pending_row_not_missed_fails(spec):
    pending = write_pending(spec.parent / "pending", MISSED + ["delay_inv_4"])
    with pytest.raises(ReportError, match="lists stretch:delay_inv_4, which no run missed"):
        run(spec, pending)


# leakage

@pytest.mark.parametrize("corner, name", [(TT, "ileak0_buf_own"), (SS, "ileak1_buf_kit")])
@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_leakage_one_percent_apart_passes(spec, corner, name, factor):
    log = spec / "energy" / corner / "run.log"
    set_measure(log, name, measures(spec, corner)[f"{name}_op"] * factor)
    run(spec)


@pytest.mark.parametrize("corner, name", [(TT, "ileak0_buf_own"), (SS, "ileak1_buf_kit")])
@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_leakage_past_one_percent_fails(spec, corner, name, factor):
    log = spec / "energy" / corner / "run.log"
    set_measure(log, name, measures(spec, corner)[f"{name}_op"] * factor)
    with pytest.raises(ReportError, match=f"off leakage .* at {corner}: transient average"):
        run(spec)


def test_leakage_op_above_average_fails(spec):
    log = spec / "energy" / TT / "run.log"
    set_measure(log, "ileak0_buf_kit_op", measures(spec)["ileak0_buf_kit"] * 1.012)
    with pytest.raises(ReportError, match=f"off leakage \\(kit, bus at 0\\) at {TT}"):
        run(spec)


def test_leakage_without_operating_point_fails(spec):
    drop_measure(spec / "energy" / SS / "run.log", "ileak1_buf_kit_op")
    with pytest.raises(ReportError, match=f"at {SS}: .*ileak1_buf_kit_op is missing"):
        run(spec)


def set_printed(folder, corner, name, value):
    path = folder / "energy" / corner / "post.log"
    text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value:.6g}", path.read_text())
    assert count == 1
    path.write_text(text)


def worse_operating_point_pa(folder, corner, side):
    raw = measures(folder, corner)
    return max(abs(raw[f"ileak{level}_buf_{side}_op"]) for level in (0, 1)) * 1e12


@pytest.mark.parametrize("corner, side, name", [(TT, "own", "ebufn_8_off_leakage_pa"),
                                                (SS, "kit", "ebufn_8_kit_off_leakage_pa")])
@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.011, False), (0.989, False),
                                            (1000, False), (2, False)])
def test_printed_leakage_against_operating_point(spec, corner, side, name, factor, passes):
    set_printed(spec, corner, name, worse_operating_point_pa(spec, corner, side) * factor)
    if passes:
        run(spec)
    else:
        with pytest.raises(ReportError, match=f"{name} at {corner}: printed"):
            run(spec)


@pytest.mark.parametrize("side", ["own", "kit"])
def test_printed_leakage_of_the_better_level_fails(spec, side):
    raw = measures(spec, SS)
    better = min(abs(raw[f"ileak{level}_buf_{side}_op"]) for level in (0, 1)) * 1e12
    name = f"ebufn_8_{'kit_' * (side == 'kit')}off_leakage_pa"
    set_printed(spec, SS, name, better)
    with pytest.raises(ReportError, match=f"{name} at {SS}: printed"):
        run(spec)


def test_printed_leakage_missing_fails(spec):
    path = spec / "energy" / SS / "post.log"
    path.write_text(re.sub(r"(?m)^ebufn_8_off_leakage_pa = .*\n", "", path.read_text()))
    with pytest.raises(ReportError, match=f"ebufn_8_off_leakage_pa is missing from {SS}/post.log"):
        run(spec)


# delays against Liberty

def liberty_edge(folder, liberty, cell, key, side, edge):
    """The Liberty delay of a non-inverting pair's edge at the bench's pin slew and load."""
    raw = measures(folder)
    slews = {"rise": raw[f"slewr_{key}_{side}"], "fall": raw[f"slewf_{key}_{side}"]}
    rise, fall = liberty_delays(liberty, cell, "A0", "X", slews, raw["load"])
    return {"rise": rise, "fall": fall}[edge]


DELAY_CASES = [
    ("portage_mux2_4", "own", "rise", 0.149, True),
    ("portage_mux2_4", "own", "rise", 0.151, False),
    ("portage_mux2_4", "own", "fall", -0.149, True),
    ("portage_mux2_4", "own", "fall", -0.151, False),
    ("sky130_fd_sc_hd__mux2_4", "kit", "fall", 0.249, True),
    ("sky130_fd_sc_hd__mux2_4", "kit", "fall", 0.251, False),
    ("sky130_fd_sc_hd__mux2_4", "kit", "rise", -0.249, True),
    ("sky130_fd_sc_hd__mux2_4", "kit", "rise", -0.251, False),
]


@pytest.mark.parametrize("cell, side, edge, offset, passes", DELAY_CASES)
def test_delay_band(spec, cell, side, edge, offset, passes):
    liberty = OWN_LIBERTY if side == "own" else KIT_LIBERTY
    table = liberty_edge(spec, liberty, cell, "mux", side, edge)
    set_measure(spec / "energy" / TT / "run.log", f"t{edge}_mux_{side}", table * (1 + offset))
    if passes:
        lines = run(spec)
        assert f"{cell} {edge} delay at {TT}: bench {table * (1 + offset) * 1e12:.1f} ps, Liberty " \
               f"{table * 1e12:.1f} ps" in lines
    else:
        with pytest.raises(ReportError, match=f"{cell} {edge} delay at {TT}: bench"):
            run(spec)


def test_swapped_ebufn_edges_fail(spec):
    log = spec / "energy" / TT / "run.log"
    raw = measures(spec)
    set_measure(log, "trise_buf_own", raw["tfall_buf_own"])
    set_measure(log, "tfall_buf_own", raw["trise_buf_own"])
    with pytest.raises(ReportError, match=f"portage_ebufn_8 rise delay at {TT}"):
        run(spec)


def test_delay_measure_missing_fails(spec):
    drop_measure(spec / "energy" / TT / "run.log", "slewf_buf_kit")
    with pytest.raises(ReportError, match=f"slewf_buf_kit is missing from {TT}"):
        run(spec)


# hand calculation

TINY = """\
.subckt tiny A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.8 w=1 l=0.15
X1 VGND A Y VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.3 ps=2.2 w=0.65 l=0.15
C0 A Y 1e-16
C1 A VGND 3e-17
.ends tiny
"""


def test_hand_capacitances_of_a_small_netlist():
    devices, capacitors = read_subckt(TINY, "tiny")
    pin_c, output_c = hand_capacitances(devices, capacitors, "A", "Y")

    p, n = MODEL_CARDS["sky130_fd_pr__pfet_01v8"], MODEL_CARDS["sky130_fd_pr__nfet_01v8"]
    gate = (EPSILON_OX / p["toxe"] * 1e-6 * 0.15e-6 + EPSILON_OX / n["toxe"] * 0.65e-6 * 0.15e-6)
    # overlap: doubled where the far end is the output
    pin_overlap = p["cgdo"] * 1e-6 * (2 + 1) + n["cgdo"] * 0.65e-6 * (1 + 2)
    coupling = 2 * 1e-16
    assert pin_c == pytest.approx(gate + pin_overlap + coupling + 3e-17, rel=1e-12)

    # pfet drain and nfet source on Y: area, sidewall off the gate edge, gate edge, doubled overlap
    pfet_drain = 0.5e-12 * p["cj"] + (3 - 1) * 1e-6 * p["cjsw"] + 1e-6 * p["cjswg"] + 2 * p["cgdo"] * 1e-6
    nfet_source = 0.3e-12 * n["cj"] + (2.2 - 0.65) * 1e-6 * n["cjsw"] + 0.65e-6 * n["cjswg"] + 2 * n["cgdo"] * 0.65e-6
    assert output_c == pytest.approx(pfet_drain + nfet_source + coupling, rel=1e-12)

    assert hand_own_energy(devices, capacitors, 1.8, "A", "Y") == pytest.approx((pin_c + output_c) * 1.8 ** 2 / 2)


def test_coupling_counted_twice_on_both_sides():
    pin_c, output_c = hand_capacitances([], [("A", "Y", 1e-16), ("Y", "A", 2e-16)], "A", "Y")
    assert (pin_c, output_c) == pytest.approx((6e-16, 6e-16))


def hand_fj(folder):
    devices, capacitors = read_subckt((folder / "energy" / TT / "cells.spice").read_text(), "portage_inv_4")
    return hand_own_energy(devices, capacitors, measures(folder)["supply"]) * 1e15


@pytest.mark.parametrize("factor", [0.81, 1.24])
def test_own_energy_inside_band_passes(spec, factor):
    set_measure(spec / "energy" / TT / "post.log", "inv_4_energy_fj", hand_fj(spec) * factor)
    assert f"ratio {factor:.3f}" in run(spec)[-2]


@pytest.mark.parametrize("factor", [2, 0.5, 0.79, 1.26])
def test_own_energy_outside_band_fails(spec, factor):
    set_measure(spec / "energy" / TT / "post.log", "inv_4_energy_fj", hand_fj(spec) * factor)
    with pytest.raises(ReportError, match=f"portage_inv_4 own energy at {TT}: .*ratio {factor:.3f} outside"):
        run(spec)


def test_own_energy_missing_fails(spec):
    drop_measure(spec / "energy" / TT / "post.log", "inv_4_energy_fj")
    with pytest.raises(ReportError, match=f"inv_4_energy_fj is missing from {TT}"):
        run(spec)


# garbled or missing inputs

def test_values_missing_fails(spec):
    (spec / "values.csv").unlink()
    with pytest.raises(ReportError, match=r"values\.csv: No such file"):
        run(spec)


def test_values_word_for_number_fails(spec):
    set_value(spec, "delay_inv_4", TT, "fast")
    with pytest.raises(ReportError, match=r"values\.csv:4: not a row, corner and number"):
        run(spec)


def test_values_not_text_fails(spec):
    (spec / "values.csv").write_bytes(b"row,where,value\n\xff\xfe,tt,1\n")
    with pytest.raises(ReportError, match=r"values\.csv: "):
        run(spec)


def test_values_repeated_fails(spec):
    with open(spec / "values.csv", "a") as stream:
        stream.write(f"delay_inv_4,{TT},0.8,,layout\n")
    with pytest.raises(ReportError, match=f"delay_inv_4 at {TT} twice"):
        run(spec)


def test_values_corner_missing_fails(spec):
    path = spec / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(f"delay_mux2_4,{SS},")))
    with pytest.raises(ReportError, match=f"delay_mux2_4 at {SS}: not measured"):
        run(spec)


def test_values_not_finite_fails(spec):
    set_value(spec, "off_leakage_ebufn_8", SS, "inf")
    with pytest.raises(ReportError, match=f"off_leakage_ebufn_8 at {SS}: not measured \\(inf\\)"):
        run(spec)


@pytest.mark.parametrize("corner", [TT, SS])
def test_run_log_missing_fails(spec, corner):
    (spec / "energy" / corner / "run.log").unlink()
    with pytest.raises(ReportError, match=f"{corner}/run.log: No such file"):
        run(spec)


def test_run_log_not_text_fails(spec):
    (spec / "energy" / SS / "run.log").write_bytes(b"supply = 1.6\n\xff\xfe\n")
    with pytest.raises(ReportError, match=f"{SS}/run.log: "):
        run(spec)


def test_cells_not_text_fails(spec):
    (spec / "energy" / TT / "cells.spice").write_bytes(b".subckt portage_inv_4 A Y\n\xff\xfe\n.ends\n")
    with pytest.raises(ReportError, match=f"{TT}/cells.spice: "):
        run(spec)


def test_pending_not_text_fails(spec):
    pending = spec.parent / "pending"
    pending.write_bytes(b"stretch:own_energy_inv_4 \xff\xfe\n")
    with pytest.raises(ReportError, match="pending: "):
        run(spec, pending)


def test_cells_without_inv_4_fails(spec):
    path = spec / "energy" / TT / "cells.spice"
    path.write_text(path.read_text().replace("portage_inv_4", "portage_inv_2"))
    with pytest.raises(ReportError, match=r"no \.subckt portage_inv_4"):
        run(spec)


@pytest.mark.parametrize("old, new", [("w=2 ", "w=2u "), ("w=2 ", ""), ("ad=0.53 ", "")])
def test_unreadable_device_line_fails(spec, old, new):
    path = spec / "energy" / TT / "cells.spice"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    path.write_text(text.replace(line, line.replace(old, new)))
    with pytest.raises(ReportError, match=f"portage_inv_4: unreadable device line: {re.escape(line.replace(old, new))}"):
        run(spec)


def test_liberty_without_cell_fails(spec, tmp_path):
    liberty = tmp_path / "own.lib"
    liberty.write_text(OWN_LIBERTY.read_text().replace('cell ("portage_mux2_4")', 'cell ("portage_mux2_4_old")'))
    with pytest.raises(ReportError, match="own.lib: no cell portage_mux2_4$"):
        run(spec, liberty=liberty)


def test_liberty_output_without_capacitance_fails(spec, tmp_path):
    liberty = tmp_path / "own.lib"
    text, count = re.subn(r'(cell \("portage_ebufn_8"\).*?pin \("Z"\) \{.*?)\n\s*capacitance : [^;]*;', r"\1",
                          OWN_LIBERTY.read_text(), count=1, flags=re.S)
    assert count == 1
    liberty.write_text(text)
    with pytest.raises(ReportError, match="portage_ebufn_8 has no pin Z with a capacitance"):
        run(spec, liberty=liberty)


@pytest.mark.parametrize("old, new", [('time_unit : "1ns"', 'time_unit : "1ps"'),
                                      ('capacitive_load_unit (1.0, "pf")', 'capacitive_load_unit (1.0, "ff")')])
def test_liberty_in_other_units_fails(spec, tmp_path, old, new):
    liberty = tmp_path / "own.lib"
    text = OWN_LIBERTY.read_text()
    assert old in text
    liberty.write_text(text.replace(old, new))
    with pytest.raises(ReportError, match="own.lib: time_unit is not 1ns or capacitive_load_unit is not 1 pF"):
        run(spec, liberty=liberty)


@pytest.mark.parametrize("name, cell", [("ebufn_8_delay_ps", "portage_ebufn_8"),
                                        ("mux2_4_kit_delay_ps", "sky130_fd_sc_hd__mux2_4"),
                                        ("inv_4_delay_ps", "portage_inv_4")])
@pytest.mark.parametrize("factor", [2, 0.5, 1000])
def test_printed_delay_far_from_liberty_fails(spec, name, cell, factor):
    printed = measures(spec, TT, "post.log")[name]
    set_printed(spec, TT, name, printed * factor)
    with pytest.raises(ReportError, match=f"{cell} printed delay at {TT}"):
        run(spec)


# bad input that must give a message

def test_lower_case_ports_in_cells(spec):
    path = spec / "energy" / TT / "cells.spice"
    hand = next(line for line in run(spec) if line.startswith("portage_inv_4 own energy"))
    text = path.read_text()
    path.write_text(text.splitlines(keepends=True)[0] + "".join(text.splitlines(keepends=True)[1:]).lower())
    assert hand in run(spec)


def test_cells_with_other_pin_names_fails(spec):
    path = spec / "energy" / TT / "cells.spice"
    path.write_text(re.sub(r"\bA\b", "IN", re.sub(r"\bY\b", "OUT", path.read_text())))
    with pytest.raises(ReportError, match=r"^portage_inv_4: no device has its gate on A$"):
        run(spec)


def write_limits(folder, text):
    path = folder.parent / "limits.toml"
    path.write_text(text)
    return path


def test_corner_without_name_fails(spec):
    limits_path = write_limits(spec, LIMITS.read_text().replace('name = "ss_100C_1v60"\n', "", 1))
    with pytest.raises(ReportError, match=r"limits\.toml: the \[\[corner\]\] with process ss has no name$"):
        verify(spec, limits_path=limits_path, pending_path=write_pending(spec.parent / "pending", MISSED),
               pdk_root=PDK_ROOT, own_liberty=OWN_LIBERTY, log=lambda line: None)


def corners_swapped(text):
    tt = re.search(r'(?ms)^\[\[corner\]\]\nname = "tt_025C_1v80".*?\n\n', text)[0]
    ss = re.search(r'(?ms)^\[\[corner\]\]\nname = "ss_100C_1v60".*?\n\n', text)[0]
    return text.replace(tt, "@").replace(ss, tt).replace("@", ss)


def test_typical_corner_is_chosen_by_process(spec):
    text = corners_swapped(LIMITS.read_text())
    assert text.index("ss_100C_1v60") < text.index("tt_025C_1v80")
    lines = []
    verify(spec, limits_path=write_limits(spec, text), pending_path=write_pending(spec.parent / "pending", MISSED),
           pdk_root=PDK_ROOT, own_liberty=OWN_LIBERTY, log=lines.append)
    assert len([line for line in lines if f" delay at {TT}: " in line]) == 12


@pytest.mark.parametrize("process, message", [("ss", "no [[corner]] has process tt"),
                                              ("tt", "2 [[corner]]s have process tt: tt_025C_1v80, ss_100C_1v60")])
def test_typical_corner_not_one_fails(spec, process, message):
    text = LIMITS.read_text().replace('process = "tt"', f'process = "{process}"').replace('process = "ss"',
                                                                                          f'process = "{process}"')
    with pytest.raises(ReportError, match=re.escape(message)):
        verify(spec, limits_path=write_limits(spec, text), pending_path=write_pending(spec.parent / "pending", MISSED),
               pdk_root=PDK_ROOT, own_liberty=OWN_LIBERTY, log=lambda line: None)


def test_liberty_mean_of_zero_fails(spec, tmp_path):
    liberty = tmp_path / "own.lib"
    text = OWN_LIBERTY.read_text()
    cell = re.search(r'(?ms)^    cell \("portage_inv_4"\) \{.*?^    \}', text)[0]
    zeroed = re.sub(r'(cell_(?:rise|fall) \("delay_portage_inv_4"\) \{\s*values \()([^;]*)',
                    lambda match: match[1] + re.sub(r"[-\d.e]+(?=[,\"])", "0", match[2]), cell)
    assert zeroed.count("0, 0, 0") >= 14
    liberty.write_text(text.replace(cell, zeroed))
    with pytest.raises(ReportError, match=f"^portage_inv_4 delay at {TT}: Liberty gives 0.0 ps rising and 0.0 ps "
                                          f"falling"):
        run(spec, liberty=liberty)


# points of a Liberty table

SQUARE = ([0.01, 0.1], [0.001, 0.2])
VALUES = [[0.1, 0.3], [0.2, 0.5]]


def test_interpolate_at_the_corners_of_the_table():
    for i, slew in enumerate(SQUARE[0]):
        for j, load in enumerate(SQUARE[1]):
            assert energy_report._interpolate(SQUARE, VALUES, slew, load) == pytest.approx(VALUES[i][j], rel=1e-12)


@pytest.mark.parametrize("slew, load, message", [
    (0.1001, 0.1, "slew 0.1001 ns lies outside the table's 0.01 to 0.1 ns"),
    (0.0099, 0.1, "slew 0.0099 ns lies outside the table's 0.01 to 0.1 ns"),
    (0.05, 0.201, "load 0.201 pF lies outside the table's 0.001 to 0.2 pF"),
    (0.05, 0.0009, "load 0.0009 pF lies outside the table's 0.001 to 0.2 pF"),
], ids=["slew_past_last", "slew_before_first", "load_past_last", "load_before_first"])
def test_interpolate_outside_the_table_fails(slew, load, message):
    with pytest.raises(ReportError, match=re.escape(message)):
        energy_report._interpolate(SQUARE, VALUES, slew, load)


def test_interpolate_repeated_index_fails():
    with pytest.raises(ReportError, match=r"index 0\.001, 0\.001 of load is not increasing"):
        energy_report._interpolate((SQUARE[0], [0.001, 0.001]), VALUES, 0.05, 0.001)


@pytest.mark.parametrize("cell, pin, output, liberty, load", [
    ("portage_mux2_4", "A0", "X", OWN_LIBERTY, 0.2),
    ("portage_inv_4", "A", "Y", OWN_LIBERTY, 0.3),
    ("sky130_fd_sc_hd__mux2_4", "A0", "X", KIT_LIBERTY, 0.536509),
], ids=["own_mux2_4", "own_inv_4", "kit_mux2_4"])
def test_liberty_one_step_past_the_last_load(cell, pin, output, liberty, load):
    slews = {"rise": 50e-12, "fall": 50e-12}
    rise, fall = liberty_delays(liberty, cell, pin, output, slews, load * 1e-12)
    assert rise > 0 and fall > 0
    with pytest.raises(ReportError, match=rf"^{cell}: cell_rise {pin} -> {output}: load {load + 0.001:g} pF lies "
                                          rf"outside the table's"):
        liberty_delays(liberty, cell, pin, output, slews, (load + 0.001) * 1e-12)


@pytest.mark.parametrize("cell, pin, output, load", [("portage_mux2_4", "A0", "X", 0.536509),
                                                     ("portage_inv_4", "A", "Y", 0.563059)])
def test_liberty_at_the_kits_largest_load_fails(cell, pin, output, load):
    # design review finding T4: the kit's largest loads lie past the ends of the project's tables
    with pytest.raises(ReportError, match=rf"^{cell}: cell_rise {pin} -> {output}: load {load:g} pF lies outside"):
        liberty_delays(OWN_LIBERTY, cell, pin, output, {"rise": 50e-12, "fall": 50e-12}, load * 1e-12)

