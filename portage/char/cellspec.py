"""What is characterised for each cell: its pins, functions, index values and the window that each edge is given."""

from dataclasses import dataclass, field

from portage.char.logic import Function, states

# Input slew index in ns, 20 % to 80 %, shared by every cell of the library.
# From 10 ps, a little below the sharpest edge that portage_inv_4 gives at its smallest load, to 1.5 ns, the kit's
# max_transition; spaced about 2.3 apart, so the 20 ps to 300 ps of the block's nets fall on four points.
SLEWS_NS = (0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5)

# every table point is checked against these bounds before a Liberty file is written
SLEW_LIMIT_NS = 1.5
LOAD_LIMIT_PF = 1.0
INDEX_POINTS = 7


@dataclass(frozen=True)
class Output:
    name: str
    function: str
    three_state: str | None = None


@dataclass(frozen=True)
class Hidden:
    """An input whose toggle leaves the output where it is, in each state of the other inputs that `whens` names."""
    pin: str
    output: str
    whens: tuple


@dataclass(frozen=True)
class CellChar:
    name: str
    kind: str                      # logic, tie or tap
    inputs: tuple = ()
    outputs: tuple = ()
    loads_pf: tuple = ()
    loads_reason: str = ""
    # the window after each input ramp: base + slope times the load, per process; the run fails a point whose
    # output has not settled within 1 % of its rail by the window's end
    settle_base_ns: dict = field(default_factory=dict)
    settle_ns_per_pf: dict = field(default_factory=dict)
    hidden: tuple = ()
    reason: str = ""

    def output(self, name):
        for output in self.outputs:
            if output.name == name:
                return output
        raise KeyError(f"{self.name}: no output {name}")


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    kind: str                      # combinational, enable or disable
    sense: str                     # positive_unate, negative_unate or non_unate
    # side states: each a dict of the other inputs; for an enable or disable arc, the state sets the output's level
    side_states: tuple

    @property
    def label(self):
        return f"{self.pin}_{self.output}" + ("" if self.kind == "combinational" else f"_{self.kind}")


def arcs(cell):
    """Every arc of a cell, from its functions: which input moves which output, its sense and its side states."""
    found = []
    for output in cell.outputs:
        function = Function(output.function)
        enable = Function(output.three_state) if output.three_state else None
        enable_pins = enable.pins() if enable else []
        for kind, pins in (("function", function.pins()), ("three_state", enable_pins)):
            for pin in pins:
                if pin not in cell.inputs:
                    raise ValueError(f"{cell.name} pin {output.name}: {kind} names pin {pin}, which is not an "
                                     f"input of the cell")
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            if pin in enable_pins:
                if function.pins() and any(p in enable_pins for p in function.pins()):
                    raise ValueError(f"{cell.name}: pin {pin} is both data and enable of {output.name}")
                # each state of the other inputs in which the pin alone turns the driver on or off
                toggling = [s for s in states(others) if enable.evaluate({**s, pin: False}) != enable.evaluate({**s, pin: True})]
                if not toggling:
                    continue
                # the pin's level that turns the driver off
                off = [enable.evaluate({**s, pin: True}) for s in toggling]
                if len(set(off)) != 1:
                    raise ValueError(f"{cell.name}: pin {pin} enables {output.name} at both levels")
                sense = "negative_unate" if off[0] else "positive_unate"
                found.append(Arc(cell.name, pin, output.name, "enable", sense, tuple(toggling)))
                found.append(Arc(cell.name, pin, output.name, "disable", "positive_unate" if off[0] else "negative_unate",
                                 tuple(toggling)))
                continue
            sensitising = []
            senses = set()
            for state in states(others):
                if enable and enable.evaluate({**state, pin: False}):
                    continue
                low, high = function.evaluate({**state, pin: False}), function.evaluate({**state, pin: True})
                if low != high:
                    sensitising.append(state)
                    senses.add("positive_unate" if high else "negative_unate")
            if not sensitising:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(cell.name, pin, output.name, "combinational", sense, tuple(sensitising)))
    return found


SETTLE_BASE_NS = {"tt": 0.6, "ss": 1.2}

CELLS = {
    "portage_inv_4": CellChar(
        name="portage_inv_4", kind="logic", inputs=("A",), outputs=(Output("Y", "!A"),),
        loads_pf=(0.001, 0.0025, 0.006, 0.015, 0.04, 0.11, 0.3),
        loads_reason="from one small gate input to the 0.3 pF that a block input driven by this cell may meet "
                     "(sel[0] reaches the S pins of 32 mux2_4 and the wire across 16 bits)",
        settle_base_ns=SETTLE_BASE_NS, settle_ns_per_pf={"tt": 16.0, "ss": 32.0},
    ),
    "portage_mux2_4": CellChar(
        name="portage_mux2_4", kind="logic", inputs=("A0", "A1", "S"), outputs=(Output("X", "(A0&!S) | (A1&S)"),),
        loads_pf=(0.001, 0.0025, 0.006, 0.015, 0.035, 0.08, 0.2),
        loads_reason="from one gate input to 0.2 pF; in the block it drives the next mux2 or the A pin of a bus "
                     "driver over a short wire, under 20 fF",
        settle_base_ns=SETTLE_BASE_NS, settle_ns_per_pf={"tt": 20.0, "ss": 40.0},
        hidden=(Hidden("S", "X", ("!A0&!A1", "A0&A1")),),
    ),
    "portage_ebufn_8": CellChar(
        name="portage_ebufn_8", kind="logic", inputs=("A", "TE_B"), outputs=(Output("Z", "A", three_state="TE_B"),),
        loads_pf=(0.002, 0.005, 0.013, 0.033, 0.08, 0.2, 0.5),
        loads_reason="up to twice the long bus: 1 mm of met3 at the sky130hd platform's 0.215 fF/um plus the Z pins of "
                     "three further disabled drivers is about 0.25 pF",
        settle_base_ns=SETTLE_BASE_NS, settle_ns_per_pf={"tt": 14.0, "ss": 28.0},
        hidden=(Hidden("A", "Z", ("TE_B",)), Hidden("TE_B", "Z", ("!A", "A"))),
    ),
    "portage_tiehi_1": CellChar(name="portage_tiehi_1", kind="tie", outputs=(Output("HI", "1"),)),
    "portage_tielo_1": CellChar(name="portage_tielo_1", kind="tie", outputs=(Output("LO", "0"),)),
    "portage_tap_1": CellChar(name="portage_tap_1", kind="tap", reason="a well and substrate tap with no devices"),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation entry for {name}")
    return CELLS[name]
