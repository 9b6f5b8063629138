"""Readers of the block's timing report (OpenSTA report_checks) and of the figures in its SDC."""

import math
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

# an expr token: the power operator, + - * / or a parenthesis, a decimal number that no word character follows,
# or a run of anything else. The number is an atomic group, so that a long run of digits costs no backtracking.
TOKEN = re.compile(r"\s*(\*\*|[-+*/()]|(?>(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.$])|[^\s()*/+-]+)")
DECIMAL = re.compile(r"(\d+(?:\.\d*)?|\.\d+)([eE][-+]?\d+)?")
WIDE = 2 ** 63
NESTING = 32
FIGURE = r"(\[expr\b.*?\]|\S+)"


def arithmetic(text, where):
    """The value of a Tcl expr body of decimal numbers, + - * / and parentheses, worked as Tcl 8.6 works it: two
    integers give an integer, so 7 / 2 is 3 and -7 / 2 is -4. Every other form is refused."""
    def refuse(reason):
        return TimingCheckError(f"{where}: {text!r} {reason}")

    def unread(reason):
        return refuse(f"is not plain arithmetic: {reason}")

    def number(token):
        if re.match(r"0\d", token):
            raise unread(f"{token} has a leading zero, which Tcl 8.6 reads as octal")
        if re.search(r"[.eE]", token):
            return checked(float(token))
        if len(token) > 19:
            raise refuse("leaves the 64-bit integer range")
        return checked(int(token))

    def checked(value):
        # Tcl goes on in bignums past 64 bits, which this reader does not follow
        if isinstance(value, int) and not -WIDE <= value < WIDE:
            raise refuse("leaves the 64-bit integer range")
        if isinstance(value, float) and not math.isfinite(value):
            raise refuse("is not a finite number")
        return value

    tokens = TOKEN.findall(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unexpected(token):
        if token is None:
            return unread("it ends where a number is due")
        if token == "**":
            return unread("** (power) is not read here")
        if token in ("+", "-", "*", "/", "(", ")") or DECIMAL.fullmatch(token):
            return unread(f"{token!r} is out of place")
        if re.match(r"[\d.]", token):
            return unread(f"{token} is not a decimal number")
        return unread(f"{token!r} is not a number, + - * / or a parenthesis")

    def operand(depth):
        signs = []
        while peek() in ("+", "-"):
            signs.append(take())
        token = peek()
        if token == "(":
            if depth == NESTING:
                raise unread(f"more than {NESTING} parentheses deep")
            take()
            value = expression(depth + 1)
            if peek() != ")":
                raise unread("a parenthesis is not closed")
            take()
        elif token is not None and DECIMAL.fullmatch(token):
            value = number(take())
        else:
            raise unexpected(token)
        for sign in reversed(signs):
            if sign == "-":
                value = checked(-value)
        return value

    def term(depth):
        value = operand(depth)
        while peek() in ("*", "/"):
            operation = take()
            right = operand(depth)
            if operation == "*":
                value = checked(value * right)
            elif right == 0:
                raise refuse("divides by zero")
            elif isinstance(value, int) and isinstance(right, int):
                value = checked(value // right)
            else:
                value = checked(value / right)
        return value

    def expression(depth):
        value = term(depth)
        while peek() in ("+", "-"):
            operation = take()
            right = term(depth)
            value = checked(value + right if operation == "+" else value - right)
        return value

    value = expression(0)
    if peek() is not None:
        raise unexpected(peek())
    return float(value)


def _value(text, where):
    text = text.strip()
    expr = re.fullmatch(r"\[expr \{(.*)\}\]", text)
    if expr:
        return arithmetic(expr.group(1), where)
    if NUMBER.fullmatch(text):
        return arithmetic(text, where)
    raise TimingCheckError(f"{where}: {text!r} is neither a number nor an [expr {{...}}]")


SDC_COMMANDS = {
    "period": ("create_clock", re.compile(rf"create_clock\s.*-period\s+{FIGURE}")),
    "input_delay": ("set_input_delay", re.compile(rf"set_input_delay\s+{FIGURE}")),
    "output_delay": ("set_output_delay", re.compile(rf"set_output_delay\s+{FIGURE}")),
    "load": ("set_load", re.compile(rf"set_load\s+{FIGURE}\s+\[get_ports\s+(\{{[^{{}}]*\}}|[^\s\]]+)\]")),
}


def read_sdc(path):
    """{"period", "input_delay", "output_delay": value, "load": {port pattern: value}} of the SDC at path; each
    command must be there exactly once."""
    source = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise TimingCheckError(f"{source}: the SDC is not UTF-8 (byte {error.start})") from None
    except OSError as error:
        raise TimingCheckError(f"{source}: cannot read the SDC: {error.strerror or error}") from None
    figures, seen = {"load": {}}, {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        command = line.strip()

        # lines that Tcl reads otherwise than line by line
        if command.endswith("\\"):
            raise TimingCheckError(f"{where}: the line ends in a backslash, so Tcl reads the next line into it")
        if not command or command.startswith("#"):
            continue
        if ";" in command:
            raise TimingCheckError(f"{where}: two commands on one line: {command!r}")

        first = command.split()[0]
        for name, (word, pattern) in SDC_COMMANDS.items():
            if first != word:
                continue
            match = pattern.match(command)
            if not match:
                raise TimingCheckError(f"{where}: {word} is not in the form read here: {command!r}")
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
