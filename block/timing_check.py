"""Readers of the block's timing report (OpenSTA report_checks) and of the figures in its SDC."""

import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("Cap", "Slew", "Delay", "Time")
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
PIN = re.compile(r"(\S+) \(([^()\s]+)\)")
SLACK = re.compile(r"\s*(-?\d+(?:\.\d*)?)\s+slack \((?:MET|VIOLATED)\)\s*")


class TimingCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    pin: str
    cell: str
    edge: str
    cap: float | None
    slew: float
    delay: float
    time: float
    line: int

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]


@dataclass(frozen=True)
class TimedPath:
    source: str
    line: int
    corner: str | None
    startpoint: str
    endpoint: str
    external: float | None
    stages: tuple
    arrival: float
    slack: float

    def driver(self):
        """The last cell that the path passes, as its (input pin stage, output pin stage)."""
        cells = [n for n, stage in enumerate(self.stages) if stage.cell not in ("in", "out")]
        if not cells:
            raise TimingCheckError(f"{self.source}:{self.line}: the path passes no cell")
        last = cells[-1]
        output = self.stages[last]
        if last == 0 or self.stages[last - 1].instance != output.instance or not output.instance:
            raise TimingCheckError(f"{self.source}:{output.line}: no input pin line of {output.instance} before "
                                   f"{output.pin}, so the report was not written with -fields input_pins")
        return self.stages[last - 1], output


def _columns(line, source, number):
    words = [(m.group(), m.end()) for m in re.finditer(r"\S+", line)]
    if not words or words[-1][0] != "Description":
        raise TimingCheckError(f"{source}:{number}: the column header does not end in Description")
    columns = {name: end for name, end in words[:-1]}
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise TimingCheckError(f"{source}:{number}: no {', '.join(missing)} column; report_checks needs "
                               f"-fields {{slew cap}}")
    return columns


def _row(line, columns, source, number):
    """{column: value}, the edge and the description of one line of the path."""
    ends = {end: name for name, end in columns.items()}
    values = {}
    position = 0
    for match in re.finditer(r"\S+", line):
        if not NUMBER.fullmatch(match.group()):
            break
        name = ends.get(match.end())
        if name is None or name in values:
            raise TimingCheckError(f"{source}:{number}: {match.group()} is not under a column of its own: "
                                   f"{line.strip()!r}")
        values[name] = float(match.group())
        position = match.end()
    rest = line[position:].strip()
    edge = None
    if rest[:2] in ("^ ", "v "):
        edge, rest = rest[0], rest[2:].strip()
    return values, edge, rest


def read_report(path):
    """The one path of a report_checks report, read from the file at path."""
    source = str(path)
    lines = Path(path).read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.startswith("Startpoint:")]
    if not starts:
        raise TimingCheckError(f"{source}:1: no path in the report")
    if len(starts) > 1:
        raise TimingCheckError(f"{source}:{starts[1] + 1}: a second path; the check reads one")
    first = starts[0]

    header = next((n for n in range(first, len(lines)) if "Description" in lines[n]), None)
    if header is None:
        raise TimingCheckError(f"{source}:{first + 1}: the path has no column header")
    fields = {}
    for line in lines[first:header]:
        name, colon, value = line.partition(":")
        if colon and value.split():
            fields[name.strip()] = value.split()[0]
    startpoint, endpoint, corner = fields.get("Startpoint"), fields.get("Endpoint"), fields.get("Corner")
    columns = _columns(lines[header], source, header + 1)

    # launch side, down to the arrival
    stages, external, arrival = [], None, None
    n = header + 1
    if n < len(lines) and set(lines[n].strip()) == {"-"}:
        n += 1
    while n < len(lines):
        line, number = lines[n], n + 1
        n += 1
        if not line.strip():
            break
        values, edge, description = _row(line, columns, source, number)
        if description == "data arrival time" and edge is None and set(values) == {"Time"}:
            arrival = values["Time"]
            break
        if description.startswith("clock ") and edge is None:
            continue
        if description == "input external delay" and edge and {"Delay", "Time"} <= set(values):
            external = values["Delay"]
            continue
        pin = PIN.fullmatch(description)
        if not (pin and edge and {"Slew", "Delay", "Time"} <= set(values) <= set(COLUMNS)):
            raise TimingCheckError(f"{source}:{number}: not a line of the path: {line.strip()!r}")
        stages.append(Stage(pin.group(1), pin.group(2), edge, values.get("Cap"), values["Slew"], values["Delay"],
                            values["Time"], number))
    if arrival is None:
        raise TimingCheckError(f"{source}:{n}: the launch path ends with no data arrival time line")
    if not stages:
        raise TimingCheckError(f"{source}:{first + 1}: the path has no pin lines")

    # slack at the end of the path
    slack = None
    for m in range(n, len(lines)):
        if lines[m].startswith("Startpoint:"):
            break
        match = SLACK.fullmatch(lines[m])
        if match:
            slack = float(match.group(1))
            break
    if slack is None:
        raise TimingCheckError(f"{source}:{first + 1}: the path has no slack line")
    return TimedPath(source, first + 1, corner, startpoint, endpoint, external, tuple(stages), arrival, slack)


# sdc figures

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def arithmetic(text, where):
    """The value of a Tcl expr body that holds numbers and + - * / ** alone."""
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise TimingCheckError(f"{where}: {text!r} is not plain arithmetic")

    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise TimingCheckError(f"{where}: {text!r} is not plain arithmetic") from None
    return float(value(tree.body))


def _value(text, where):
    text = text.strip()
    expr = re.fullmatch(r"\[expr \{(.*)\}\]", text)
    if expr:
        return arithmetic(expr.group(1), where)
    if NUMBER.fullmatch(text):
        return float(text)
    raise TimingCheckError(f"{where}: {text!r} is neither a number nor an [expr {{...}}]")


SDC_COMMANDS = {
    "period": re.compile(r"create_clock\b.*-period\s+(\S+)"),
    "input_delay": re.compile(r"set_input_delay\s+(\S+)"),
    "output_delay": re.compile(r"set_output_delay\s+(\S+)"),
    "load": re.compile(r"set_load\s+(\[expr \{.*?\}\]|\S+)\s+\[get_ports\s+(\{[^{}]*\}|[^\s\]]+)\]"),
}


def read_sdc(path):
    """{"period", "input_delay", "output_delay": value, "load": {port pattern: value}} of the SDC at path; each
    command must be there exactly once."""
    source = str(path)
    figures, seen = {"load": {}}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        where = f"{source}:{number}"
        for name, pattern in SDC_COMMANDS.items():
            match = pattern.match(line.strip())
            if not match:
                continue
            if name in seen:
                raise TimingCheckError(f"{where}: a second {name.replace('_', ' ')}, after line {seen[name]}")
            seen[name] = number
            if name == "load":
                figures["load"][match.group(2).strip("{}")] = _value(match.group(1), where)
            else:
                figures[name] = _value(match.group(1), where)
    missing = [name for name in SDC_COMMANDS if name not in seen]
    if missing:
        raise TimingCheckError(f"{source}: no {', '.join(missing)}")
    return figures
