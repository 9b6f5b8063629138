"""Reader for the hand-written CDL schematics of the cells."""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

GRID_NM = 5
DEVICE_PARAMETERS = ("w", "l", "m", "nf")

# the model bins of the kit start here, so these floors hold whatever the template says
KIT_FLOORS_NM = {
    "sky130_fd_pr__nfet_01v8": 420,
    "sky130_fd_pr__pfet_01v8": 420,
}

NARROW_REASONS = {
    "sky130_fd_pr__nfet_01v8": (
        "Magic extracts a transistor narrower than {floor} um inside the standard-cell "
        "marker as sky130_fd_pr__special_nfet_01v8, and the ngspice nfet_01v8 model bins "
        "start at {floor} um, so it can neither pass LVS nor be simulated"
    ),
    "sky130_fd_pr__pfet_01v8": (
        "the ngspice pfet_01v8 model bins start at {floor} um, so it cannot be simulated"
    ),
}

SIZE_PATTERN = re.compile(
    r"(?P<number>[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]{1,2})?)(?P<unit>um|u)?",
    re.IGNORECASE,
)
COUNT_PATTERN = re.compile(r"[0-9]+")


class CdlError(ValueError):
    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        where = f"{self.path}:{line}" if line is not None else self.path
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class DeviceRule:
    model: str
    min_width_nm: int
    min_length_nm: int
    max_width_nm: int


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_nm: int
    length_nm: int
    multiplier: int
    fingers: int
    line: int


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    path: str
    line: int

    def nets(self) -> tuple[str, ...]:
        names = dict.fromkeys(self.ports)
        for device in self.devices:
            names.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        return tuple(names)


@dataclass
class _OpenSubckt:
    name: str
    ports: tuple[str, ...]
    line: int
    devices: dict[str, Device] = field(default_factory=dict)


@dataclass
class _Statement:
    words: list[str]
    lines: list[int]

    @property
    def line(self) -> int:
        return self.lines[0]


def read_cdl(path, rules: dict[str, DeviceRule]) -> dict[str, Subckt]:
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise CdlError(path, None, f"cannot read the file: {error.strerror or error}") from None

    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[: error.start].count(b"\n") + 1
        raise CdlError(path, line, f"byte 0x{data[error.start]:02x} is not UTF-8 text") from None

    return read_cdl_text(text, rules, path)


def read_cdl_text(text, rules, path="<text>") -> dict[str, Subckt]:
    path = str(path)
    _check_rules(rules)
    statements = _statements(text, path)
    if not statements:
        last = max(1, len(text.splitlines()))
        raise CdlError(path, last, "the file holds no .subckt")

    known_subckts = {
        statement.words[1]
        for statement in statements
        if statement.words[0].lower() == ".subckt" and len(statement.words) > 1
    }

    subckts: dict[str, Subckt] = {}
    current = None
    for statement in statements:
        keyword = statement.words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise CdlError(
                    path, statement.line,
                    f".subckt inside subckt {current.name} opened at line {current.line}; "
                    f"close it with .ends first",
                )
            current = _open_subckt(statement, path, subckts)

        elif keyword == ".ends":
            if current is None:
                raise CdlError(path, statement.line, ".ends without an open .subckt")
            _check_ends(statement, path, current)
            _check_net_case(path, current)
            subckts[current.name] = Subckt(
                name=current.name,
                ports=current.ports,
                devices=tuple(current.devices.values()),
                path=path,
                line=current.line,
            )
            current = None

        elif keyword == ".global":
            if len(statement.words) < 2:
                raise CdlError(path, statement.line, ".global names no net")

        elif keyword in (".param", ".include"):
            raise CdlError(
                path, statement.line,
                f"{statement.words[0]} is refused: a cell schematic is one self-contained "
                f"flat file",
            )

        elif keyword.startswith("."):
            raise CdlError(path, statement.line, f"unknown keyword {statement.words[0]}")

        elif keyword[0] in "mx":
            if current is None:
                raise CdlError(
                    path, statement.line, f"device {statement.words[0]} is outside any .subckt"
                )
            device = _device(statement, path, rules, known_subckts)
            earlier = current.devices.get(device.name)
            if earlier is not None:
                raise CdlError(
                    path, statement.line,
                    f"device {device.name} is already defined at line {earlier.line} "
                    f"in subckt {current.name}",
                )
            for other in current.devices.values():
                if other.name.lower() == device.name.lower():
                    raise CdlError(
                        path, statement.line,
                        f"subckt {current.name}: "
                        + _case_pair(f"device {device.name}", f"device {other.name}", path, other.line),
                    )
            current.devices[device.name] = device

        else:
            raise CdlError(
                path, statement.line,
                f"not a device, comment or known keyword: {' '.join(statement.words)[:60]!r}",
            )

    if current is not None:
        raise CdlError(path, current.line, f"subckt {current.name} is never closed with .ends")
    return subckts


def _check_rules(rules):
    for key, rule in rules.items():
        if key != rule.model:
            raise ValueError(f"device rule filed under {key!r} is for model {rule.model!r}")


def _statements(text, path):
    statements: list[_Statement] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = raw.strip()
        if not body or body.startswith("*"):
            continue

        # drop a $ comment only where it starts a word, since $ is legal inside a net name
        body = re.sub(r"(^|\s)\$.*", "", body)
        body = re.sub(r"\s*=\s*", "=", body)

        if body.startswith("+"):
            if not statements:
                raise CdlError(path, number, "continuation line with no line before it")
            words = body[1:].split()
            statements[-1].words.extend(words)
            statements[-1].lines.extend([number] * len(words))
            continue

        words = body.split()
        if words:
            statements.append(_Statement(words, [number] * len(words)))
    return statements


def _open_subckt(statement, path, subckts):
    words = statement.words
    if len(words) < 2:
        raise CdlError(path, statement.line, ".subckt has no name")
    name = words[1]
    ports = words[2:]

    if name in subckts:
        raise CdlError(
            path, statement.line,
            f"subckt {name} is already defined at line {subckts[name].line}",
        )
    for other in subckts.values():
        if other.name.lower() == name.lower():
            raise CdlError(
                path, statement.line,
                _case_pair(f"subckt {name}", f"subckt {other.name}", path, other.line),
            )
    if not ports:
        raise CdlError(path, statement.line, f"subckt {name} has no ports")
    for port in ports:
        if "=" in port:
            raise CdlError(path, statement.line, f"subckt {name} parameter {port} is refused")

    seen = {}
    for port, line in zip(ports, statement.lines[2:]):
        if port in seen:
            raise CdlError(path, statement.line, f"subckt {name} lists port {port} twice")
        for other, other_line in seen.items():
            if other.lower() == port.lower():
                raise CdlError(
                    path, line,
                    f"subckt {name}: " + _case_pair(f"port {port}", f"port {other}", path, other_line),
                )
        seen[port] = line

    return _OpenSubckt(name, tuple(ports), statement.line)


def _check_net_case(path, current):
    first = {port.lower(): (port, current.line) for port in current.ports}
    for device in current.devices.values():
        for net in (device.drain, device.gate, device.source, device.bulk):
            seen, line = first.setdefault(net.lower(), (net, device.line))
            if seen != net:
                raise CdlError(
                    path, device.line,
                    f"subckt {current.name}: device {device.name}: "
                    + _case_pair(f"net {net}", f"net {seen}", path, line),
                )


def _case_pair(later, earlier, path, earlier_line):
    return (
        f"{later} differs only in case from {earlier} at {path}:{earlier_line}, "
        f"and SPICE reads the two as one name"
    )


def _check_ends(statement, path, current):
    words = statement.words
    if len(words) > 2:
        raise CdlError(path, statement.line, f"unexpected words after .ends: {' '.join(words[2:])}")
    if len(words) == 2 and words[1] != current.name:
        raise CdlError(
            path, statement.line,
            f".ends {words[1]} closes subckt {current.name} opened at line {current.line}",
        )


def _device(statement, path, rules, known_subckts):
    words = statement.words
    lines = statement.lines
    name = words[0]

    # positional words
    first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
    positional = words[:first_parameter]
    if len(positional) < 2:
        raise CdlError(path, statement.line, f"device {name} has no model")
    model = positional[-1]
    nodes = positional[1:-1]

    # model
    if model not in rules:
        allowed = ", ".join(sorted(rules)) or "none"
        if name[0] in "xX":
            if model in known_subckts:
                raise CdlError(
                    path, statement.line,
                    f"{name} is an instance of subckt {model}; "
                    f"instances are refused because the cells are flat in this release",
                )
            raise CdlError(
                path, statement.line,
                f"{name} calls {model}, which is not a device model in the template rules "
                f"(allowed: {allowed}); subckt instances are refused because the cells are flat "
                f"in this release",
            )
        raise CdlError(
            path, statement.line,
            f"model {model} of device {name} is not in the template rules (allowed: {allowed})",
        )
    if len(nodes) != 4:
        raise CdlError(
            path, statement.line,
            f"device {name} has {len(nodes)} nodes; a transistor takes 4 (drain gate source bulk)",
        )

    # parameters
    parameters: dict[str, tuple[str, str, int]] = {}
    for word, line in zip(words[first_parameter:], lines[first_parameter:]):
        key, separator, value = word.partition("=")
        if not separator:
            raise CdlError(
                path, line, f"device {name}: {word!r} after the parameters is not name=value"
            )
        if not key or not value or "=" in value:
            raise CdlError(path, line, f"device {name}: parameter {word!r} is garbled")
        key = key.lower()
        if key not in DEVICE_PARAMETERS:
            raise CdlError(
                path, line,
                f"device {name}: parameter {word} is not read; a device gives only w, l, m and nf",
            )
        if key in parameters:
            raise CdlError(
                path, line,
                f"device {name}: parameter {key} is given twice "
                f"(line {parameters[key][2]} and {line})",
            )
        parameters[key] = (word, value, line)

    for key, label in (("w", "width"), ("l", "length")):
        if key not in parameters:
            raise CdlError(path, statement.line, f"device {name} has no {label} ({key}=)")

    width_nm = _size(parameters["w"], "width", name, path)
    length_nm = _size(parameters["l"], "length", name, path)
    multiplier = _count(parameters.get("m"), "multiplier", name, path)
    fingers = _count(parameters.get("nf"), "finger count", name, path)

    # floors
    rule = rules[model]
    word, _, line = parameters["w"]
    # w is the total over all fingers, and each finger is drawn and extracted as its own transistor
    if width_nm % fingers or (width_nm // fingers) % GRID_NM:
        raise CdlError(
            path, line,
            f"device {name}: width {word} split over nf={fingers} fingers is off the "
            f"{GRID_NM} nm grid",
        )
    finger_nm = width_nm // fingers
    floor_nm = max(rule.min_width_nm, KIT_FLOORS_NM.get(model, 0))
    if finger_nm < floor_nm:
        floor = _micrometres(floor_nm)
        each = " per finger" if fingers > 1 else ""
        message = (
            f"device {name}: width{each} {_micrometres(finger_nm)} um ({word}) is below the "
            f"{floor} um floor for {model}"
        )
        reason = NARROW_REASONS.get(model)
        if reason:
            message += "; " + reason.format(floor=floor)
        raise CdlError(path, line, message)
    if finger_nm > rule.max_width_nm:
        if fingers > 1:
            width = f"width per finger {_micrometres(finger_nm)} um ({word} nf={fingers})"
        else:
            width = f"width {word}"
        raise CdlError(
            path, line,
            f"device {name}: {width} is above {_micrometres(rule.max_width_nm)} um, "
            f"the height of the diffusion band of the row for {model}, so it cannot be drawn",
        )

    word, _, line = parameters["l"]
    if length_nm < rule.min_length_nm:
        raise CdlError(
            path, line,
            f"device {name}: length {_micrometres(length_nm)} um ({word}) is below the "
            f"{_micrometres(rule.min_length_nm)} um floor for {model}",
        )

    return Device(
        name=name,
        model=model,
        drain=nodes[0],
        gate=nodes[1],
        source=nodes[2],
        bulk=nodes[3],
        width_nm=width_nm,
        length_nm=length_nm,
        multiplier=multiplier,
        fingers=fingers,
        line=statement.line,
    )


def _size(parameter, label, name, path):
    word, value, line = parameter
    match = SIZE_PATTERN.fullmatch(value)
    if match is None:
        raise CdlError(path, line, f"device {name}: {label} {word} is not a number of micrometres")
    number = Fraction(match["number"])
    if number <= 0:
        raise CdlError(path, line, f"device {name}: {label} {word} must be positive")

    # a bare u on 1000 or more is the extracted form, where 650000u means 0.65 um; no real
    # size in either form lands on the other side of 1000
    unit = (match["unit"] or "").lower()
    if unit == "u" and number >= 1000:
        nanometres = number / 1000
    else:
        nanometres = number * 1000

    if nanometres.denominator != 1:
        raise CdlError(
            path, line, f"device {name}: {label} {word} is not a whole number of nanometres"
        )
    nanometres = int(nanometres)
    if nanometres % GRID_NM:
        raise CdlError(path, line, f"device {name}: {label} {word} is off the {GRID_NM} nm grid")
    return nanometres


def _count(parameter, label, name, path):
    if parameter is None:
        return 1
    word, value, line = parameter
    if not COUNT_PATTERN.fullmatch(value) or int(value) < 1:
        raise CdlError(
            path, line, f"device {name}: {label} {word} must be a whole number of 1 or more"
        )
    return int(value)


def _micrometres(nanometres):
    return format(Decimal(nanometres).scaleb(-3).normalize(), "f")
