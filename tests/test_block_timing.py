"""The block's worst path at each corner against a hand calculation from the Liberty tables and the SDC."""

import hashlib
import math
import os
import re
from pathlib import Path

import pytest

from portage.char.liberty import parse, timing_tables
from tests import blockscript

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "block" / "portage_bussel16_central.sdc"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
REPORTS = {corner: ROOT / "build" / "block" / f"timing_{corner}.rpt" for corner in ("tt", "ss")}
ODB = ROOT / "build" / "block" / "portage_bussel16_central.odb"
LIBERTY = {"tt": ROOT / "build" / "lib" / "portage_central_tt_025C_1v80.lib",
           "ss": ROOT / "build" / "lib" / "portage_central_ss_100C_1v60.lib"}
# the committed copy, so that the tests of the reader need no build
TYPICAL = ROOT / "lib" / "portage_central_tt_025C_1v80.lib"

DRIVER = "portage_ebufn_8"
RELATIVE = 0.02
ABSOLUTE_NS = 0.002
WIRE_PF = 0.020



timing_check = blockscript.load("timing_check")
electrical_check = blockscript.load("electrical_check")
TimingCheckError = timing_check.TimingCheckError


def built(path, target):
    assert path.exists(), f"{path} is missing: {target} writes it"
    return path


def routed(path, odb=ODB):
    """A report of the block, which must have been made from the ODB that is there now."""
    built(path, "make block")
    electrical_check.check_stamp(path, odb)
    return path


def driver_arc(liberty):
    arcs = [arc for arc in timing_tables(Path(liberty).read_text(), str(liberty))[DRIVER]
            if arc["pin"] == "Z" and arc["related"] == "A" and arc["type"] == "combinational"]
    assert len(arcs) == 1, f"{liberty}: {len(arcs)} A to Z arcs of {DRIVER}"
    return arcs[0]


def bilinear(arc, table, slew, load):
    """The table at (input slew, load), linear in each index between the two points around it."""
    slews, loads = arc["indices"][table]
    values = arc[table]
    assert slews[0] <= slew <= slews[-1], f"{table}: slew {slew} is off the index {slews}"
    assert loads[0] <= load <= loads[-1], f"{table}: load {load} is off the index {loads}"
    i = max(n for n in range(len(slews) - 1) if slews[n] <= slew)
    j = max(n for n in range(len(loads) - 1) if loads[n] <= load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


def hand_driver(path, arc):
    """[(what, report value, hand value)] of the delay and output slew of the last stage."""
    pin, out = path.driver()
    assert out.cell == DRIVER and out.pin.endswith("/Z"), f"{path.source}:{out.line}: {out.pin} is not a {DRIVER} Z"
    assert arc["sense"] == "positive_unate" and pin.edge == out.edge, \
        f"{path.source}:{out.line}: {pin.pin} {pin.edge} and {out.pin} {out.edge} on a {arc['sense']} arc"
    assert out.cap is not None, f"{path.source}:{out.line}: no load on {out.pin}"
    delay, transition = ("cell_rise", "rise_transition") if out.edge == "^" else ("cell_fall", "fall_transition")
    return [(f"{out.pin} {delay}", out.delay, bilinear(arc, delay, pin.slew, out.cap)),
            (f"{out.pin} {transition}", out.slew, bilinear(arc, transition, pin.slew, out.cap))]


def check_driver(path, arc):
    figures = hand_driver(path, arc)
    for what, reported, hand in figures:
        assert abs(reported - hand) <= RELATIVE * hand, \
            f"{path.source}: {what} {reported:.4f} ns in the report, {hand:.4f} ns by hand"
    return figures


def check_load(path, sdc):
    _, out = path.driver()
    output = path.stages[-1]
    assert output.cell == "out" and output.pin.startswith("y["), f"{path.source}:{output.line}: not the bus y"
    model = sdc["load"]["y[*]"]
    assert model <= out.cap <= model + WIRE_PF, \
        f"{path.source}:{out.line}: {out.cap} pF on {output.pin}, not from {model:.6f} to {model + WIRE_PF:.6f} pF"
    return out.cap, model


def check_sums(path, sdc):
    arrival = sdc["input_delay"] + sum(stage.delay for stage in path.stages)
    slack = sdc["period"] - sdc["output_delay"] - path.arrival
    # the report has 1 ps steps; the difference is rounded to 1 fs so that exactly 2 ps does not fail on float error
    assert round(abs(path.arrival - arrival), 6) <= ABSOLUTE_NS, \
        f"{path.source}: arrival {path.arrival} ns, input delay and stage delays {arrival:.4f} ns"
    assert round(abs(path.slack - slack), 6) <= ABSOLUTE_NS, \
        f"{path.source}: slack {path.slack} ns, period less output delay and arrival {slack:.4f} ns"
    return [("arrival", path.arrival, arrival), ("slack", path.slack, slack)]


# the built block

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_driver_matches_liberty(corner):
    path = timing_check.read_report(routed(REPORTS[corner]))
    assert path.corner == corner
    check_driver(path, driver_arc(built(LIBERTY[corner], "make lib")))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_load_on_bus_is_model_and_wire(corner):
    path = timing_check.read_report(routed(REPORTS[corner]))
    check_load(path, timing_check.read_sdc(SDC))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_arrival_and_slack_add_up(corner):
    path = timing_check.read_report(routed(REPORTS[corner]))
    assert path.external == timing_check.read_sdc(SDC)["input_delay"]
    check_sums(path, timing_check.read_sdc(SDC))


def test_sdc_figures():
    sdc = timing_check.read_sdc(SDC)
    assert sdc["period"] == 5.0 and sdc["input_delay"] == 1.5 and sdc["output_delay"] == 1.5
    assert list(sdc["load"]) == ["y[*]"]


def test_bus_load_is_the_long_bus_model():
    """1 mm of met3 at the platform's typical capacitance, and three more disabled drivers' Z pins."""
    rc = (PLATFORM / "setRC.tcl").read_text()
    per_um = float(re.search(r"set_layer_rc -layer met3 -capacitance (\S+)", rc).group(1))
    library = parse(TYPICAL.read_text())
    cell = next(group for group in library["groups"] if group["type"] == "cell" and group["args"] == [DRIVER])
    pin = next(group for group in cell["groups"] if group["type"] == "pin" and group["args"] == ["Z"])
    off = float(pin["attrs"]["capacitance"])
    assert timing_check.read_sdc(SDC)["load"]["y[*]"] == pytest.approx(1000 * per_um + 3 * off, rel=0.005)


# reports written here

def row(cap, slew, delay, time, edge, description):
    text = "".join(f"{'' if value is None else f'{value:.3f}':>{width}}"
                   for value, width in ((cap, 8), (slew, 9), (delay, 9), (time, 9)))
    return f"{text} {edge or ' '} {description}".rstrip()


def report_text(path_stages, input_delay=1.5, period=5.0, output_delay=1.5, arrival=None, slack=True):
    """A report_checks -fields {slew cap input_pins} text of one path; stages are (pin, cell, edge, cap, slew,
    delay) from the input port on."""
    time = input_delay
    lines = ["Startpoint: sel[0] (input port clocked by bus_clk)", "Endpoint: y[0] (output port clocked by bus_clk)",
             "Path Group: bus_clk", "Path Type: max", "Corner: tt", "",
             "     Cap     Slew    Delay     Time   Description", "-" * 75,
             row(None, 0.0, 0.0, 0.0, None, "clock bus_clk (rise edge)"),
             row(None, None, 0.0, 0.0, None, "clock network delay (ideal)"),
             row(None, None, input_delay, input_delay, "^", "input external delay")]
    for pin, cell, edge, cap, slew, delay in path_stages:
        time += delay
        lines.append(row(cap, slew, delay, time, edge, f"{pin} ({cell})"))
    if arrival is None:
        arrival = time
    required = period - output_delay
    lines += [row(None, None, None, arrival, None, "data arrival time"), "",
              row(None, 0.0, period, period, None, "clock bus_clk (rise edge)"),
              row(None, None, 0.0, period, None, "clock network delay (ideal)"),
              row(None, None, 0.0, period, None, "clock reconvergence pessimism"),
              row(None, None, -output_delay, required, None, "output external delay"),
              row(None, None, None, required, None, "data required time"), "-" * 75,
              row(None, None, None, required, None, "data required time"),
              row(None, None, None, -arrival, None, "data arrival time"), "-" * 75]
    if slack:
        lines.append(row(None, None, None, required - arrival, None, "slack (MET)"))
    return "\n".join(lines) + "\n\n"


def written(tmp_path, text, name="timing.rpt"):
    (tmp_path / name).write_text(text)
    return tmp_path / name


def sample_stages(delay=0.520, slew=0.651, cap=0.230, edge="^", input_slew=0.027):
    return [("sel[0]", "in", edge, 0.095, 0.198, 0.132),
            ("mux_0/S", "portage_mux2_4", edge, None, 0.198, 0.0),
            ("mux_0/X", "portage_mux2_4", edge, 0.004, input_slew, 0.210),
            ("drive_0/A", DRIVER, edge, None, input_slew, 0.0),
            ("drive_0/Z", DRIVER, edge, cap, slew, delay),
            ("y[0]", "out", edge, None, slew, 0.0)]


def matching(arc, edge="^", cap=0.230, input_slew=0.027, delay=None):
    table, transition = ("cell_rise", "rise_transition") if edge == "^" else ("cell_fall", "fall_transition")
    if delay is None:
        delay = bilinear(arc, table, input_slew, cap)
    return sample_stages(delay=delay, slew=bilinear(arc, transition, input_slew, cap), cap=cap, edge=edge,
                         input_slew=input_slew)


def steps_around(limit):
    """The 1 ps report steps just below and just above a limit in ns."""
    below, above = math.floor(limit * 1000) / 1000, math.ceil(limit * 1000) / 1000
    return below, above if above != below else above + 0.001


def test_reader_takes_every_field(tmp_path):
    path = timing_check.read_report(written(tmp_path, report_text(sample_stages())))
    assert (path.startpoint, path.endpoint, path.corner, path.external) == ("sel[0]", "y[0]", "tt", 1.5)
    assert [stage.pin for stage in path.stages] == ["sel[0]", "mux_0/S", "mux_0/X", "drive_0/A", "drive_0/Z", "y[0]"]
    pin, out = path.driver()
    assert (pin.pin, pin.slew, pin.cap) == ("drive_0/A", 0.027, None)
    assert (out.pin, out.edge, out.cap, out.slew, out.delay, out.time) == ("drive_0/Z", "^", 0.23, 0.651, 0.52, 2.362)
    assert (path.arrival, path.slack) == (2.362, 1.138)


def stamped_report(tmp_path, odb_bytes):
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"routed block")
    digest = hashlib.sha256(odb_bytes).hexdigest()
    return written(tmp_path, f"odb_sha256 {digest}\n" + report_text(sample_stages())), odb


def test_report_of_the_odb_there_is_read(tmp_path):
    report, odb = stamped_report(tmp_path, b"routed block")
    path = timing_check.read_report(routed(report, odb))
    assert path.slack == 1.138


def test_report_of_an_earlier_run_fails(tmp_path):
    report, odb = stamped_report(tmp_path, b"routed block, an earlier run")
    with pytest.raises(electrical_check.ElectricalError, match="from another run"):
        routed(report, odb)


def test_report_without_a_stamp_fails(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"routed block")
    with pytest.raises(electrical_check.ElectricalError, match="no odb_sha256 line"):
        routed(written(tmp_path, report_text(sample_stages())), odb)


def test_report_without_its_odb_fails(tmp_path):
    report, odb = stamped_report(tmp_path, b"routed block")
    odb.unlink()
    with pytest.raises(electrical_check.ElectricalError, match="block.odb"):
        routed(report, odb)


def test_bilinear_on_points_and_between():
    arc = {"indices": {"t": [[1.0, 3.0], [10.0, 20.0]]}, "t": [[1.0, 2.0], [5.0, 8.0]]}
    assert bilinear(arc, "t", 1.0, 20.0) == 2.0
    assert bilinear(arc, "t", 3.0, 10.0) == 5.0
    assert bilinear(arc, "t", 2.0, 15.0) == pytest.approx(4.0)
    assert bilinear(arc, "t", 2.0, 10.0) == pytest.approx(3.0)
    with pytest.raises(AssertionError, match="off the index"):
        bilinear(arc, "t", 3.5, 15.0)


@pytest.mark.parametrize("edge", ["^", "v"])
def test_driver_on_table_passes(tmp_path, edge):
    arc = driver_arc(TYPICAL)
    check_driver(timing_check.read_report(written(tmp_path, report_text(matching(arc, edge)))), arc)


@pytest.mark.parametrize("edge", ["^", "v"])
def test_driver_just_past_two_percent_fails(tmp_path, edge):
    arc = driver_arc(TYPICAL)
    hand = bilinear(arc, "cell_rise" if edge == "^" else "cell_fall", 0.027, 0.230)
    above, past_above = steps_around(hand * (1 + RELATIVE))
    past_below, below = steps_around(hand * (1 - RELATIVE))
    for delay in (above, below):
        check_driver(timing_check.read_report(written(tmp_path, report_text(matching(arc, edge, delay=delay)))), arc)
    for delay in (past_above, past_below):
        with pytest.raises(AssertionError, match="cell_"):
            check_driver(timing_check.read_report(written(tmp_path, report_text(matching(arc, edge, delay=delay)))),
                         arc)


@pytest.mark.parametrize("table, swapped", [("cell_rise", "v"), ("cell_fall", "^")])
def test_driver_with_edge_swapped_fails(tmp_path, table, swapped):
    arc = driver_arc(TYPICAL)
    other = "cell_fall" if table == "cell_rise" else "cell_rise"
    assert abs(bilinear(arc, table, 0.027, 0.230) - bilinear(arc, other, 0.027, 0.230)) \
        > RELATIVE * bilinear(arc, other, 0.027, 0.230)
    right = matching(arc, "^" if swapped == "v" else "v")
    check_driver(timing_check.read_report(written(tmp_path, report_text(right))), arc)
    wrong = [(pin, cell, swapped, cap, slew, delay) for pin, cell, _, cap, slew, delay in right]
    with pytest.raises(AssertionError, match=other):
        check_driver(timing_check.read_report(written(tmp_path, report_text(wrong))), arc)


def test_load_in_femtofarads_fails(tmp_path):
    arc = driver_arc(TYPICAL)
    sdc = timing_check.read_sdc(SDC)
    path = timing_check.read_report(written(tmp_path, report_text(sample_stages(cap=230.0))))
    with pytest.raises(AssertionError, match="pF on y"):
        check_load(path, sdc)
    with pytest.raises(AssertionError, match="off the index"):
        check_driver(path, arc)


def test_load_just_past_each_limit(tmp_path):
    sdc = timing_check.read_sdc(SDC)
    model = sdc["load"]["y[*]"]
    for cap in (model + 0.0005, model + WIRE_PF - 0.0005):
        check_load(timing_check.read_report(written(tmp_path, report_text(sample_stages(cap=cap)))), sdc)
    for cap in (model - 0.0005, model + WIRE_PF + 0.0005):
        with pytest.raises(AssertionError, match="pF on y"):
            check_load(timing_check.read_report(written(tmp_path, report_text(sample_stages(cap=cap)))), sdc)


def test_arrival_and_slack_just_past_two_picoseconds(tmp_path):
    sdc = timing_check.read_sdc(SDC)
    sum_of_stages = 1.5 + sum(stage[-1] for stage in sample_stages())

    def path(**options):
        return timing_check.read_report(written(tmp_path, report_text(sample_stages(), **options)))

    for arrival in (sum_of_stages - 0.002, sum_of_stages + 0.002):
        check_sums(path(arrival=arrival), sdc)
    for arrival in (sum_of_stages - 0.003, sum_of_stages + 0.003):
        with pytest.raises(AssertionError, match="input delay and stage delays"):
            check_sums(path(arrival=arrival), sdc)
    for output_delay in (1.498, 1.502):
        check_sums(path(output_delay=output_delay), sdc)
    for output_delay in (1.497, 1.503):
        with pytest.raises(AssertionError, match="period less output delay"):
            check_sums(path(output_delay=output_delay), sdc)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_driver_is_last_cell_in_either_order(tmp_path, order):
    cells = [[("buffer_0/A", DRIVER, "^", None, 0.027, 0.0), ("buffer_0/Z", DRIVER, "^", 0.100, 0.300, 0.300)],
             [("drive_0/A", DRIVER, "^", None, 0.300, 0.001), ("drive_0/Z", DRIVER, "^", 0.230, 0.651, 0.520)]]
    first, second = (cells[n] for n in order)
    text = report_text([("sel[0]", "in", "^", 0.095, 0.027, 0.132)] + first + second
                       + [("y[0]", "out", "^", None, second[-1][4], 0.0)])
    pin, out = timing_check.read_report(written(tmp_path, text)).driver()
    (input_pin, _, _, _, input_slew, _), (output_pin, _, _, cap, slew, delay) = second
    assert (pin.pin, pin.slew) == (input_pin, input_slew)
    assert (out.pin, out.cap, out.slew, out.delay) == (output_pin, cap, slew, delay)


def test_driver_without_input_pin_line_fails(tmp_path):
    text = report_text([stage for stage in sample_stages() if stage[0] != "drive_0/A"])
    with pytest.raises(TimingCheckError, match=r"timing\.rpt:\d+: no input pin line of drive_0"):
        timing_check.read_report(written(tmp_path, text)).driver()


def test_report_without_path_fails(tmp_path):
    with pytest.raises(TimingCheckError, match=r"timing\.rpt:1: no path"):
        timing_check.read_report(written(tmp_path, "No paths found.\n"))


def test_report_without_slack_fails(tmp_path):
    with pytest.raises(TimingCheckError, match=r"timing\.rpt:1: the path has no slack line"):
        timing_check.read_report(written(tmp_path, report_text(sample_stages(), slack=False)))


def test_report_without_arrival_fails(tmp_path):
    text = "\n".join(line for line in report_text(sample_stages()).splitlines()
                     if not (line.endswith("data arrival time") and "-" not in line))
    with pytest.raises(TimingCheckError, match=r"timing\.rpt:18: the launch path ends with no data arrival time"):
        timing_check.read_report(written(tmp_path, text))


@pytest.mark.parametrize("old, new", [("0.210", "0.2l0"), ("  0.210", "0.210  "), ("^ mux_0/X", "% mux_0/X"),
                                      ("mux_0/X (portage_mux2_4)", "mux_0/X portage_mux2_4")])
def test_garbled_stage_line_fails(tmp_path, old, new):
    text = report_text(sample_stages())
    lines = text.splitlines()
    number = next(n for n, line in enumerate(lines, 1) if "mux_0/X" in line)
    lines[number - 1] = lines[number - 1].replace(old, new)
    assert lines[number - 1] != text.splitlines()[number - 1]
    with pytest.raises(TimingCheckError, match=rf"timing\.rpt:{number}: "):
        timing_check.read_report(written(tmp_path, "\n".join(lines) + "\n"))


def test_sdc_expr_that_is_not_arithmetic_fails(tmp_path):
    text = SDC.read_text().replace("3 * 0.00310373", "3 * $pin_cap")
    with pytest.raises(TimingCheckError, match=r"\.sdc:\d+: .* is not plain arithmetic"):
        timing_check.read_sdc(written(tmp_path, text, "block.sdc"))
