"""Verilog specify lines whose delays are the typical Liberty's values at the centre of each table."""

import math

from portage.char import cellspec
from portage.char.liberty import LibertyError, timing_tables
from portage.char.run import CENTRE

POINTS = cellspec.INDEX_POINTS

# the Liberty timing type of each kind of the characteriser's arcs
TIMING_TYPES = {"combinational": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}


def centre(table, what):
    """The value at the characteriser's centre point of a table of the library's points by its points."""
    if len(table) != POINTS or any(len(row) != POINTS for row in table):
        raise LibertyError(f"{what}: {[len(row) for row in table]} values a row, not {POINTS} rows of {POINTS}; the "
                           f"Verilog delay is the value at the centre point {CENTRE} of the characterised grid")
    value = table[CENTRE[0]][CENTRE[1]]
    if not math.isfinite(value):
        raise LibertyError(f"{what}: the centre value {value} is not finite")
    return value


def _ns(value):
    return f"{value:.4f}"


def _delay(arc, table, where):
    """The centre delay of one table of an arc, whose indices each have the library's point count."""
    what = f"{where} {table}"
    if table not in arc:
        raise LibertyError(f"{where}: no {table} table")
    indices = arc["indices"][table]
    if len(indices) != 2:
        raise LibertyError(f"{what}: {len(indices)} indices, not the 2 of input slew and output load")
    for n, index in enumerate(indices, 1):
        if len(index) != POINTS:
            raise LibertyError(f"{what}: index_{n} has {len(index)} points, not {POINTS}; the Verilog delay is the "
                               f"value at the centre point {CENTRE} of the characterised grid")
    value = centre(arc[table], what)
    # a delay that the line would write as 0.0000 or below is refused with the others
    if not float(_ns(value)) > 0:
        raise LibertyError(f"{what}: the centre delay {value} ns is not above 0 as written ({_ns(value)})")
    return value


def specify_lines(liberty_text, cell, inputs, source="Liberty text", outputs=None, function_arcs=None):
    """Path delays of one cell: (IN => OUT) = (rise, fall), and the six delays of a three-state output.

    inputs are the module's input ports, the only related pins a path may start from, and outputs, where given, the
    only pins it may end at; source, the Liberty file's name or a label, begins every error. function_arcs, where
    given, are the arcs of the cell's functions (cellspec.arcs), and each must have its timing group.
    """
    inputs = tuple(inputs)
    tables = timing_tables(liberty_text, source)
    if cell not in tables:
        raise LibertyError(f"{source}: the typical Liberty has no cell {cell}")
    paths = {}
    for arc in tables[cell]:
        where = f"{source}: cell {cell} {arc['related']}->{arc['pin']} {arc['type']}"
        if arc["type"] not in ("combinational", "three_state_enable", "three_state_disable"):
            raise LibertyError(f"{where}: the timing type has no Verilog delay here")
        if arc["related"] not in inputs:
            raise LibertyError(f"{where}: the related pin {arc['related']} is not an input of the module "
                               f"({', '.join(inputs) or 'it has none'})")
        if outputs is not None and arc["pin"] not in outputs:
            raise LibertyError(f"{where}: the pin {arc['pin']} is not an output of the module "
                               f"({', '.join(outputs) or 'it has none'})")
        paths.setdefault((arc["related"], arc["pin"]), []).append(arc)

    # every input that an output's function or enable depends on
    for arc in function_arcs or ():
        kind = TIMING_TYPES[arc.kind]
        if kind not in [found["type"] for found in paths.get((arc.pin, arc.output), [])]:
            what = "function" if arc.kind == "combinational" else "three_state"
            raise LibertyError(f"{source}: cell {cell} pin {arc.pin}: no {kind} timing to {arc.output}, whose {what} "
                               f"depends on {arc.pin}")

    lines = []
    for (related, pin), arcs in paths.items():
        where = f"{source}: cell {cell} {related}->{pin}"
        kinds = sorted(arc["type"] for arc in arcs)
        if kinds == ["combinational"]:
            (arc,) = arcs
            where += " combinational"
            rise, fall = _delay(arc, "cell_rise", where), _delay(arc, "cell_fall", where)
            lines.append(f"({related} => {pin}) = ({_ns(rise)}, {_ns(fall)});")
        elif "combinational" not in kinds:
            if kinds != ["three_state_disable", "three_state_enable"]:
                raise LibertyError(f"{where}: a three-state output needs one enable and one disable arc, not "
                                   f"{', '.join(kinds)}")
            on = next(arc for arc in arcs if arc["type"] == "three_state_enable")
            off = next(arc for arc in arcs if arc["type"] == "three_state_disable")
            z1 = _delay(on, "cell_rise", where + " three_state_enable")
            z0 = _delay(on, "cell_fall", where + " three_state_enable")
            zero_z = _delay(off, "cell_rise", where + " three_state_disable")
            one_z = _delay(off, "cell_fall", where + " three_state_disable")
            # 0->1 and 1->0 through the enable pass the high-impedance state, so they take the enable's delays
            values = (z1, z0, zero_z, z1, one_z, z0)
            lines.append(f"({related} => {pin}) = ({', '.join(_ns(v) for v in values)});")
        else:
            raise LibertyError(f"{where}: {', '.join(kinds)} arcs; a path takes one combinational arc, or one "
                               f"three_state_enable and one three_state_disable")
    return lines
