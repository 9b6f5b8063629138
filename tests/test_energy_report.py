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
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
# the committed copy, so that the tests need no build
COMMITTED_LIBERTY = ROOT / "lib" / "portage_central_tt_025C_1v80.lib"
# the same with input-pin power, against which the log with the half-cycle measures is checked
OWN_LIBERTY = CASES / "typical_input_power.lib"
HALVES = Path(__file__).parent / "cases" / "energy" / "tt_halves.log"
KIT_LIBERTY = PDK_ROOT / energy_report.KIT_LIBERTY.format(corner="tt_025C_1v80")

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
MISSED = ["enable_energy_ebufn_8", "off_leakage_ebufn_8", "own_energy_inv_4", "own_energy_mux2_4",
          "select_energy_mux2_4"]


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASES, folder)
    shutil.copy(HALVES, folder / "energy" / TT / "run.log")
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

def test_real_folder_passes(spec):
    # the pending rows of the run that made the case; the project's own list follows the cells as they are now,
    # and make signoff holds it to a fresh run
    lines = []
    verify(spec, limits_path=LIMITS, pending_path=write_pending(spec.parent / "pending", MISSED), pdk_root=PDK_ROOT,
           own_liberty=OWN_LIBERTY, log=lines.append)
    assert len([line for line in lines if " delay at " in line]) == 12
    assert len([line for line in lines if f" at {TT}: bench " in line and " fJ, Liberty " in line]) == 8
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


# select and enable edges against the Liberty's input power

# (cell, pin, when, edge, the deck's name for the half cycle) of every edge that is compared
HIDDEN_EDGES = [(cell, pin, when, edge, f"{toggle}{edge[0]}{data}_{key}_own")
                for cell, pin, toggle, key, whens in energy_report.HIDDEN
                for data, when in enumerate(whens) for edge in ("rise", "fall")]
HIDDEN_IDS = [f"{cell}_{pin}_{edge}_{when}" for cell, pin, when, edge, _ in HIDDEN_EDGES]


def hidden_edge(name):
    return next(edge for edge in HIDDEN_EDGES if edge[4] == name)


def set_kept(path, name, value):
    """The measure's value set, and the rest of its line, such as its window, kept."""
    text, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", lambda match: f"{match[1]}{value}", path.read_text())
    assert count == 1
    path.write_text(text)


def liberty_energy(folder, name):
    cell, pin, when, edge, _ = hidden_edge(name)
    return energy_report.input_energy(OWN_LIBERTY, cell, pin, when, edge, measures(folder)[f"slew{name}"])


def set_bench_energy(folder, name, energy):
    """The half cycle's supply charge set so that the bench's energy, less the static current, is `energy`."""
    path = folder / "energy" / TT / "run.log"
    raw = energy_report.read_figures(path)
    start, stop = raw.window(f"q{name}")
    set_kept(path, f"q{name}", f"{-energy / raw['supply'] + raw[f'i{name}'] * (stop - start):.9e}")


def band(energy):
    share, amount = energy_report.HIDDEN_TOLERANCE
    return share * abs(energy) + amount


def hidden(folder, liberty=OWN_LIBERTY):
    return energy_report.check_hidden(energy_report.read_figures(folder / "energy" / TT / "run.log"), TT, liberty)


def hidden_message(name):
    cell, pin, when, edge, _ = hidden_edge(name)
    return f"^{cell} {pin} {edge} when {re.escape(when)} at {TT}: "


def test_hidden_edges_of_the_tt_run(spec):
    lines = [line for line in run(spec) if " fJ, Liberty " in line]
    assert [line.split(":")[0] for line in lines] == [f"{cell} {pin} {edge} when {when} at {TT}"
                                                      for cell, pin, when, edge, _ in HIDDEN_EDGES]
    # the bench's own figures: supply charge 0.261645 fC over 9 to 13 ns, less -0.7074 nA for 4 ns
    assert lines[0] == (f"portage_mux2_4 S rise when !A0&!A1 at {TT}: bench -0.476 fJ, Liberty -0.542 fJ at "
                        f"25.5 ps")


@pytest.mark.parametrize("name", ["selr0_mux_own", "self1_mux_own", "enr0_buf_own", "enr1_buf_own"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_hidden_band(spec, name, side, factor, passes):
    table = liberty_energy(spec, name)
    set_bench_energy(spec, name, table + side * factor * band(table))
    if passes:
        hidden(spec)
    else:
        message = hidden_message(name) + "bench .* fJ, Liberty .* more than 25 % and 0.1 fJ apart$"
        with pytest.raises(ReportError, match=message):
            hidden(spec)


@pytest.mark.parametrize("name", [edge[4] for edge in HIDDEN_EDGES], ids=HIDDEN_IDS)
@pytest.mark.parametrize("factor", [2, 0.5])
def test_hidden_bench_a_factor_of_two_off(spec, name, factor):
    set_bench_energy(spec, name, liberty_energy(spec, name) * factor)
    with pytest.raises(ReportError, match=hidden_message(name) + "bench "):
        hidden(spec)


def scaled_group(text, cell, when, factor=None, swapped=False):
    """The Liberty text with one internal_power group of a cell scaled, or with its rise and fall swapped."""
    start = text.index(f'    cell ("{cell}") {{')
    begin = text.index(f'when : "{when}";', start)
    end = text.index("            }\n", text.index("fall_power", begin))
    group = text[begin:end]
    if swapped:
        changed = group.replace("rise_power", "@").replace("fall_power", "rise_power").replace("@", "fall_power")
    else:
        changed = re.sub(r'values \( \\\n\s*"([^"]*)"', lambda match: match[0].replace(
            match[1], ", ".join(f"{float(value) * factor:.6g}" for value in match[1].split(","))), group)
    assert changed != group
    return text[:begin] + changed + text[end:]


@pytest.mark.parametrize("cell, pin, when", [(cell, pin, when) for cell, pin, _, _, whens in energy_report.HIDDEN
                                              for when in whens])
@pytest.mark.parametrize("factor", [2, 0.5])
def test_hidden_liberty_a_factor_of_two_off(spec, tmp_path, cell, pin, when, factor):
    liberty = tmp_path / "own.lib"
    liberty.write_text(scaled_group(OWN_LIBERTY.read_text(), cell, when, factor))
    with pytest.raises(ReportError, match=rf"^{cell} {pin} (rise|fall) when {re.escape(when)} at {TT}: bench"):
        hidden(spec, liberty)


@pytest.mark.parametrize("cell, pin, when", [(cell, pin, when) for cell, pin, _, _, whens in energy_report.HIDDEN
                                              for when in whens])
def test_hidden_liberty_rise_and_fall_swapped(spec, tmp_path, cell, pin, when):
    # the tt run's edges differ by 9.6 fJ (S) and 16 to 30 fJ (TE_B), far more than the band of either
    liberty = tmp_path / "own.lib"
    liberty.write_text(scaled_group(OWN_LIBERTY.read_text(), cell, when, swapped=True))
    with pytest.raises(ReportError, match=rf"^{cell} {pin} rise when {re.escape(when)} at {TT}: bench"):
        hidden(spec, liberty)


@pytest.mark.parametrize("rise, fall", [("selr1_mux_own", "self1_mux_own"), ("enr0_buf_own", "enf0_buf_own")])
def test_hidden_bench_rise_and_fall_swapped(spec, rise, fall):
    path = spec / "energy" / TT / "run.log"
    raw = measures(spec)
    for prefix in ("q", "i", "slew"):
        set_kept(path, f"{prefix}{rise}", f"{raw[prefix + fall]:.9e}")
        set_kept(path, f"{prefix}{fall}", f"{raw[prefix + rise]:.9e}")
    with pytest.raises(ReportError, match=hidden_message(rise) + "bench "):
        hidden(spec)


@pytest.mark.parametrize("name", ["qenf1_buf_own", "ienr0_buf_own", "slewself0_mux_own"])
def test_hidden_measure_missing_fails(spec, name):
    drop_measure(spec / "energy" / TT / "run.log", name)
    half = re.sub(r"^(q|i|slew)", "", name)
    with pytest.raises(ReportError, match=hidden_message(half) + f"{name} is missing from {TT}/run.log$"):
        hidden(spec)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("name", ["qselr1_mux_own", "iself0_mux_own", "slewenr1_buf_own"])
def test_hidden_measure_not_finite_fails(spec, name, value):
    set_kept(spec / "energy" / TT / "run.log", name, value)
    half = re.sub(r"^(q|i|slew)", "", name)
    with pytest.raises(ReportError, match=hidden_message(half) + f"{name} is {value} in {TT}/run.log$"):
        hidden(spec)


@pytest.mark.parametrize("value", ["0.00000e+00", "-1.80000e+00"])
def test_hidden_supply_not_above_zero_fails(spec, value):
    set_kept(spec / "energy" / TT / "run.log", "supply", value)
    with pytest.raises(ReportError, match=hidden_message("selr0_mux_own") + f"supply is {float(value):g} V in "):
        hidden(spec)


def test_hidden_measure_garbled_fails(spec):
    set_kept(spec / "energy" / TT / "run.log", "qenr1_buf_own", "-3.93176e-1x5")
    message = hidden_message("enr1_buf_own") + rf"{TT}/run.log: the measure qenr1_buf_own reads '-3\.93176e-1x5'"
    with pytest.raises(ReportError, match=message):
        hidden(spec)


@pytest.mark.parametrize("window", ["", " from=  2.50000e-08 to=  2.5000x0e-08",
                                    " from=  2.90000e-08 to=  2.50000e-08"], ids=["none", "garbled", "backwards"])
def test_hidden_window_unreadable_fails(spec, window):
    path = spec / "energy" / TT / "run.log"
    text, count = re.subn(r"(?m)^(qself1_mux_own\s*=\s*\S+).*$", lambda match: match[1] + window, path.read_text())
    assert count == 1
    path.write_text(text)
    message = hidden_message("self1_mux_own") + "qself1_mux_own (prints no window|has the window)"
    with pytest.raises(ReportError, match=message):
        hidden(spec)


@pytest.mark.parametrize("slew, shown", [(9.99e-12, "0.00999"), (1.5015e-9, "1.5015")])
def test_hidden_slew_outside_the_table_fails(spec, slew, shown):
    set_kept(spec / "energy" / TT / "run.log", "slewself0_mux_own", f"{slew:.6e}")
    message = hidden_message("self0_mux_own") + rf"slew {shown} ns lies outside the table's 0\.01 to 1\.5 ns$"
    with pytest.raises(ReportError, match=message):
        hidden(spec)


def test_hidden_slew_at_the_tables_first_point_passes(spec):
    set_kept(spec / "energy" / TT / "run.log", "slewself0_mux_own", "1.000000e-11")
    found = {where: slew for where, _, _, slew in hidden(spec)}
    assert found[f"portage_mux2_4 S fall when !A0&!A1 at {TT}"] == pytest.approx(10e-12)


def without_group(text, cell, when):
    start = text.index(f'    cell ("{cell}") {{')
    begin = text.rindex("            internal_power () {\n", 0, text.index(f'when : "{when}";', start))
    end = text.index("\n            }\n", text.index("fall_power", begin)) + len("\n            }\n")
    return text[:begin] + text[end:]


@pytest.mark.parametrize("change, message", [
    (lambda text: without_group(text, "portage_mux2_4", "A0&A1"),
     rf"^portage_mux2_4 S rise when A0&A1 at {TT}: .*own\.lib: portage_mux2_4 pin S has no rise_power when A0&A1$"),
    (lambda text: text.replace('when : "!A";', ""),
     rf"^portage_ebufn_8 TE_B rise when !A at {TT}: .*own\.lib: portage_ebufn_8 pin TE_B has an internal_power "
     rf"without its when$"),
    (lambda text: text.replace('when : "A0&A1";', 'when : "!A0&!A1";'),
     rf"^portage_mux2_4 S rise when !A0&!A1 at {TT}: .*two internal_power groups when !A0&!A1$"),
    (lambda text: text.replace('"0.0238, 0.0236, ', '"0.0238, 0.02x6, '),
     rf"^portage_ebufn_8 TE_B rise when !A at {TT}: .*fall_power when A: can't read the row"),
    (lambda text: text.replace('"0.00915, 0.00895, 0.00882, 0.00879, ', '"0.00915, 0.00895, 0.00882, '),
     rf"^portage_mux2_4 S rise when !A0&!A1 at {TT}: .*fall_power when !A0&!A1: 1 rows of 6 values against 7 "
     rf"slews$"),
    (lambda text: re.sub(r'(?s)(power_lut_template \("power_inputs_portage_ebufn_8"\) \{.*?)\n\s*index_1 [^;]*;',
                         r"\1", text),
     rf"^portage_ebufn_8 TE_B rise when !A at {TT}: .*pin TE_B rise_power when !A: no index_1 in the table or "
     rf"its template$"),
    (lambda text: text.replace('pin ("S")', 'pin ("S0")'),
     rf"^portage_mux2_4 S rise when !A0&!A1 at {TT}: .*own\.lib: portage_mux2_4 has 0 pins S, not one$"),
], ids=["group_missing", "when_missing", "when_twice", "value_garbled", "value_missing", "index_missing",
        "pin_missing"])
def test_hidden_liberty_bad_fails(spec, tmp_path, change, message):
    liberty = tmp_path / "own.lib"
    text = OWN_LIBERTY.read_text()
    assert change(text) != text
    liberty.write_text(change(text))
    with pytest.raises(ReportError, match=message):
        hidden(spec, liberty)


def test_hidden_table_with_its_own_index(spec, tmp_path):
    # an index in the table, as the kit writes it, wins over the template's
    text = OWN_LIBERTY.read_text()
    table = 'fall_power ("power_inputs_portage_mux2_4") {\n'
    first = text.index(table)
    liberty = tmp_path / "own.lib"
    liberty.write_text(text[:first] + table + '                    index_1 ("0.0125, 0.023, 0.053, 0.122, 0.282, '
                       '0.65, 1.5");\n' + text[first + len(table):])
    with pytest.raises(ReportError, match=rf"^portage_mux2_4 S fall when !A0&!A1 at {TT}: slew 0\.01247\d* ns lies "
                                          rf"outside the table's 0\.0125 to 1\.5 ns$"):
        hidden(spec, liberty)


def test_hidden_read_at_tt_only(spec):
    # the ss log has no half-cycle measures, and nothing reads them there
    assert "qselr0_mux_own" not in (spec / "energy" / SS / "run.log").read_text()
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
    ("portage_mux2_4", "A0", "X", COMMITTED_LIBERTY, 0.2),
    ("portage_inv_4", "A", "Y", COMMITTED_LIBERTY, 0.3),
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
        liberty_delays(COMMITTED_LIBERTY, cell, pin, output, {"rise": 50e-12, "fall": 50e-12}, load * 1e-12)

