"""Corners of a limits file and subcircuit ports of a netlist, shared by the off-state sweep, the characteriser and
the benches."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from portage import template as template_module, workfolder

ROOT = template_module.ROOT
LIMITS = ROOT / "signoff" / "central.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

CORNER_HEADER = re.compile(r"^\s*\[\[\s*corner\s*\]\]\s*(#.*)?$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def _corner(entry, where):
    if not isinstance(entry, dict):
        raise SpiceError(f"{where}: a corner is a table, not {entry!r}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise SpiceError(f"{where}: corner has no {key}")
    name, process = entry["name"], entry["process"]
    for key, value in (("name", name), ("process", process)):
        if not isinstance(value, str) or not value.strip() or value != value.strip():
            raise SpiceError(f"{where}: corner {key} {value!r} is not a plain word")
    # the name becomes a folder of every run at the corner
    if not workfolder.plain(name):
        raise SpiceError(f"{where}: corner name {name!r} is not a plain name (letters, digits and _ . + -, "
                         f"not only dots)")
    numbers = {}
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiceError(f"{where}: corner {name} {key} {value!r} is not a finite number")
        numbers[key] = float(value)
    if numbers["vdd"] <= 0:
        raise SpiceError(f"{where}: corner {name} vdd {numbers['vdd']} is not above 0")
    return Corner(name, process, numbers["vdd"], numbers["temp"])


def corners(path=LIMITS):
    """The [[corner]] entries of a limits file, in order; a repeated name or a bad entry names the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise SpiceError(f"{path}: corner is not an array of tables")
    headers = [number for number, line in enumerate(text.splitlines(), 1) if CORNER_HEADER.match(line)]

    def where(k):
        return f"{path}:{headers[k]}" if len(headers) == len(entries) else f"{path}: corner {k + 1}"

    found, first = [], {}
    for k, entry in enumerate(entries):
        corner = _corner(entry, where(k))
        if corner.name in first:
            raise SpiceError(f"{where(k)}: corner {corner.name} repeated (first at {where(first[corner.name])})")
        first[corner.name] = k
        found.append(corner)
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


def _statements(lines, where):
    """(line number, words) of each statement, with '+' continuation lines joined and comments dropped."""
    statements = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise SpiceError(f"{where}:{number}: a continuation line with nothing to continue")
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    return statements


def subckt_ports(netlist, cell):
    """The ports of `.subckt cell` in order; a second definition, a port named twice or no definition is an error."""
    netlist = Path(netlist)
    try:
        lines = netlist.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{netlist}: {error}") from None
    statements = _statements(lines, netlist)
    found = None
    for number, words in statements:
        if words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise SpiceError(f"{netlist}:{number}: .subckt without a name")
        if words[1] != cell:
            continue
        if found is not None:
            raise SpiceError(f"{netlist}:{number}: second .subckt {cell} (first at line {found[0]})")
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        if not ports:
            raise SpiceError(f"{netlist}:{number}: .subckt {cell} has no ports")
        seen = set()
        for port in ports:
            if port in seen:
                raise SpiceError(f"{netlist}:{number}: .subckt {cell} names port {port} twice")
            seen.add(port)
        found = (number, ports)
    if found is None:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    return found[1]
