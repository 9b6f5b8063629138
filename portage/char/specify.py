"""Verilog specify lines whose delays are the typical Liberty's values at the centre of each table."""

from portage.char.liberty import LibertyError, timing_tables


def centre(table, what):
    rows = len(table)
    cols = {len(row) for row in table}
    if rows == 0 or len(cols) != 1:
        raise LibertyError(f"{what}: the table is empty or ragged")
    return table[rows // 2][cols.pop() // 2]


def _ns(value):
    return f"{value:.4f}"


def specify_lines(liberty_text, cell):
    """Path delays of one cell: (IN => OUT) = (rise, fall), and the six delays of a three-state output."""
    tables = timing_tables(liberty_text)
    if cell not in tables:
        raise LibertyError(f"the typical Liberty has no cell {cell}")
    arcs = tables[cell]
    lines = []
    done = set()
    for arc in arcs:
        key = (arc["related"], arc["pin"])
        if key in done:
            continue
        what = f"{cell} {arc['related']}->{arc['pin']}"
        if arc["type"] == "combinational":
            rise, fall = centre(arc["cell_rise"], what + " cell_rise"), centre(arc["cell_fall"], what + " cell_fall")
            lines.append(f"({arc['related']} => {arc['pin']}) = ({_ns(rise)}, {_ns(fall)});")
        elif arc["type"] in ("three_state_enable", "three_state_disable"):
            on = [a for a in arcs if (a["related"], a["pin"]) == key and a["type"] == "three_state_enable"]
            off = [a for a in arcs if (a["related"], a["pin"]) == key and a["type"] == "three_state_disable"]
            if len(on) != 1 or len(off) != 1:
                raise LibertyError(f"{what}: a three-state output needs one enable and one disable arc")
            z1 = centre(on[0]["cell_rise"], what + " enable cell_rise")
            z0 = centre(on[0]["cell_fall"], what + " enable cell_fall")
            zero_z = centre(off[0]["cell_rise"], what + " disable cell_rise")
            one_z = centre(off[0]["cell_fall"], what + " disable cell_fall")
            # 0->1 and 1->0 through the enable pass the high-impedance state, so they take the enable's delays
            values = (z1, z0, zero_z, z1, one_z, z0)
            lines.append(f"({arc['related']} => {arc['pin']}) = ({', '.join(_ns(v) for v in values)});")
        else:
            raise LibertyError(f"{what}: timing type {arc['type']} has no Verilog delay here")
        done.add(key)
    return lines
