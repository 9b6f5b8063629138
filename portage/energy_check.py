"""The energy check: for inv_4, mux2_4 and ebufn_8, the charge that their supplies deliver over one full output cycle
against the switched charge of every net that toggles, from the extracted netlist and the kit's model cards.

signoff runs it once per corner with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP set, and reads the lines 'NAME = NUMBER' that it prints as the figures energy_check.NAME.
"""

import argparse
import math
import os
import re
import string
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from portage import cells as cells_module, modelcard
from portage.energy import EnergyError, check_end, scan_log

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "energy_check.sp"
ENERGY_DECK = ROOT / "benches" / "energy.sp"
CELLS_DIR = ROOT / "cells"

FIRST_S = 1e-9
HALF_S = 4e-9
RAMP_S = 50e-12
# levels and static currents are read this long before the next edge, as in the energy bench's half cycles
QUIET_S = 0.1e-9
STEP = "5p"
LOAD_FACTOR = 4
# a net toggles when its two settled levels differ by more than this share of VDD
TOGGLE_SHARE = 0.1
# an output must settle within this share of VDD of its rail before the next edge
SETTLE_SHARE = 0.02
# BSIM4's own constant, so that the oxide capacitance is the simulator's
EPSILON_0 = 8.85418e-12
GUARD_SECONDS = 600
GROUND = "0"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", re.IGNORECASE)
DEVICE_PARAMS = ("w", "l", "ad", "as", "pd", "ps")
KIT_DEVICE = "sky130_fd_pr__"

# model card values for the capacitances: oxide, overlap and fringe, the CV length and width offsets, junctions
# on both sides with their grading and built-in potential, and their temperature coefficients
CARD_NAMES = (
    "toxe", "epsrox", "cgso", "cgdo", "cgbo", "cf", "xl", "xw", "dlc", "dwc", "dwj",
    "llc", "lwc", "lwlc", "lln", "lwn", "wlc", "wwc", "wwlc", "wln", "wwn", "permod",
    "cjs", "cjd", "cjsws", "cjswd", "cjswgs", "cjswgd", "mjs", "mjd", "mjsws", "mjswd", "mjswgs", "mjswgd",
    "pbs", "pbd", "pbsws", "pbswd", "pbswgs", "pbswgd", "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg", "tnom",
)


class EnergyCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    key: str            # energy_check.KEY_ratio
    subckt: str
    output: str         # the deck's net of its output
    pin: str            # the ammeter between the kit inverter and the switching pin
    pin_half: int       # the half cycle, 1 or 2, in which the pin rises
    load: str           # the deck's field for its load capacitor, or "" for the long bus
    supply: str         # the cell's supply source
    driver: str         # the supply source of the kit inverter on its switching pin


CELLS = (
    Cell("inv_4", "portage_inv_4", "inv_y", "vpin_inv", 2, "load_inv", "vinv", "vdinv"),
    Cell("mux2_4", "portage_mux2_4", "mux_x", "vpin_mux", 1, "load_mux", "vmux", "vdmux"),
    Cell("ebufn_8", "portage_ebufn_8", "bus", "vpin_buf", 1, "", "vbuf", "vdbuf"),
)


# netlists


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)    # (name, net, net, value in F or a {param})
    resistors: list = field(default_factory=list)     # (name, net, net)
    instances: list = field(default_factory=list)     # (name, [nets], subckt)
    sources: list = field(default_factory=list)       # (name, net, net, value words)
    params: dict = field(default_factory=dict)


def number(word, where):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise EnergyCheckError(f"{where}: {word!r} is not a number")
    value = float(match[1]) * SCALE[match[2].lower()]
    if not math.isfinite(value):
        raise EnergyCheckError(f"{where}: {word!r} is not finite")
    return value


def statements(text, where):
    """(line number, words) of each statement, '+' lines joined, comments and .control blocks dropped."""
    found = []
    control = False
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if control:
            control = stripped.lower() != ".endc"
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower() == ".control":
            control = True
            continue
        if stripped.startswith("+"):
            if not found:
                raise EnergyCheckError(f"{where}:{line_number}: a continuation line with nothing to continue")
            found[-1][1].extend(stripped[1:].split())
            continue
        found.append((line_number, stripped.split()))
    return found


def read_circuit(text, where, known=(), top=False):
    """({name: Subckt}, the top level as a Subckt) of a netlist or deck. Names are lower case, as in ngspice.

    An X line is an instance where it names a subckt of this text or of `known`, and a device where it names a kit
    model. At the top of a deck, dot lines other than .subckt and .param are the simulator's and are passed over."""
    subckts = {}
    body = Subckt("", [])
    current = body
    names = set(known)
    for line_number, words in statements(text, where):
        if words[0].lower() == ".subckt":
            names.add(words[1].lower())
    for line_number, words in statements(text, where):
        at = f"{where}:{line_number}"
        words = [word.lower() for word in words]
        head = words[0]
        if head == ".subckt":
            if current is not body:
                raise EnergyCheckError(f"{at}: .subckt inside .subckt {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports)
            if current.name in subckts:
                raise EnergyCheckError(f"{at}: second .subckt {current.name}")
            subckts[current.name] = current
        elif head == ".ends":
            if current is body:
                raise EnergyCheckError(f"{at}: .ends without .subckt")
            current = body
        elif head == ".param":
            for assignment in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[1:])):
                current.params[assignment[0]] = assignment[1]
        elif head.startswith("."):
            if not top or current is not body:
                raise EnergyCheckError(f"{at}: {words[0]} is not read here")
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise EnergyCheckError(f"{at}: an instance without nodes: {' '.join(words)}")
            model, nodes = nodes[-1], nodes[:-1]
            if model in names:
                current.instances.append((head, nodes, model))
            elif model.startswith(KIT_DEVICE) and len(nodes) == 4:
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        params[key] = number(value, f"{at}: {head} {key}")
                if params.get("m", 1) != 1 or params.get("mult", 1) != 1 or params.get("nf", 1) != 1:
                    raise EnergyCheckError(f"{at}: {head} has m, mult or nf other than 1, which is not read")
                if missing := [key for key in DEVICE_PARAMS if key not in params]:
                    raise EnergyCheckError(f"{at}: {head} has no {', '.join(missing)}")
                current.devices.append(Device(head, model, *nodes, params))
            else:
                raise EnergyCheckError(f"{at}: {head} names {model}, neither a subckt nor a kit device")
        elif head[0] in "cr":
            if len(words) != 4:
                raise EnergyCheckError(f"{at}: not a two-node element with a value: {' '.join(words)}")
            if head[0] == "c":
                value = words[3] if words[3].startswith("{") else number(words[3], f"{at}: {head}")
                current.capacitors.append((head, words[1], words[2], value))
            else:
                current.resistors.append((head, words[1], words[2]))
        elif head[0] == "v":
            if len(words) < 4:
                raise EnergyCheckError(f"{at}: a source without a value: {' '.join(words)}")
            current.sources.append((head, words[1], words[2], " ".join(words[3:])))
        else:
            raise EnergyCheckError(f"{at}: an element that this check does not read: {' '.join(words)}")
    if current is not body:
        raise EnergyCheckError(f"{where}: .subckt {current.name} has no .ends")
    return subckts, body


# the flat circuit


@dataclass
class Circuit:
    devices: list       # Device, nets flat
    capacitors: list    # (name, net, net, value in F)
    resistors: list     # (name, net, net)
    sources: dict       # {source name: the net that it drives}
    nets: set


class Nets:
    """Union of the nets that a 0 V source joins, named by the source's negative node: an ammeter's pin side."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if GROUND in (first, second):
            raise EnergyCheckError(f"a 0 V source joins {first if second == GROUND else second} to ground")
        if first != second:
            self.parent[first] = second


def capacitance(value, params, where):
    if isinstance(value, float):
        return value
    name = value.strip("{}")
    if name not in params:
        raise EnergyCheckError(f"{where}: the capacitor's value {value} names no .param")
    return number(params[name], f"{where}: .param {name}")


def flatten(top, subckts):
    """The deck's circuit with every instance expanded; nets inside an instance are named as ngspice names them
    (xbus.n1), and the ends of an ammeter are one net."""
    devices, capacitors, resistors, sources = [], [], [], {}
    nets = Nets()
    params = dict(top.params)

    def walk(subckt, prefix, mapping, path):
        def net(name):
            if name == GROUND:
                return GROUND
            return mapping.get(name) or f"{prefix}{name}"

        for name, first, second, value in subckt.sources:
            if prefix:
                raise EnergyCheckError(f"{subckt.name}: a source {name} inside a subckt")
            if value.strip() in ("0", "dc 0") and second != GROUND:
                nets.join(net(first), net(second))
            elif second != GROUND:
                raise EnergyCheckError(f"source {name} drives {first} against {second}, not against ground")
            else:
                sources[name] = net(first)
        for device in subckt.devices:
            devices.append(Device(f"{prefix}{device.name}", device.model, net(device.drain), net(device.gate),
                                  net(device.source), net(device.bulk), device.params))
        for name, first, second, value in subckt.capacitors:
            value = capacitance(value, params, f"{prefix}{name}")
            capacitors.append((f"{prefix}{name}", net(first), net(second), value))
        for name, first, second in subckt.resistors:
            resistors.append((f"{prefix}{name}", net(first), net(second)))
        for name, nodes, model in subckt.instances:
            inner = subckts[model]
            if model in path:
                raise EnergyCheckError(f"{model} contains itself")
            if len(nodes) != len(inner.ports):
                raise EnergyCheckError(f"{prefix}{name}: {len(nodes)} nodes for the {len(inner.ports)} ports of "
                                       f"{model}")
            walk(inner, f"{prefix}{name}.", {port: net(node) for port, node in zip(inner.ports, nodes)},
                 path + (model,))

    walk(top, "", {}, ())
    find = nets.find
    devices = [Device(d.name, d.model, find(d.drain), find(d.gate), find(d.source), find(d.bulk), d.params)
               for d in devices]
    capacitors = [(name, find(first), find(second), value) for name, first, second, value in capacitors]
    resistors = [(name, find(first), find(second)) for name, first, second in resistors]
    sources = {name: find(driven) for name, driven in sources.items()}
    every = {GROUND} | set(sources.values())
    for device in devices:
        every |= {device.drain, device.gate, device.source, device.bulk}
    for _, first, second, _ in capacitors:
        every |= {first, second}
    for _, first, second in resistors:
        every |= {first, second}
    return Circuit(devices, capacitors, resistors, sources, every)


def booking(circuit, integrated):
    """{net: the integrated source that charges it}. A net is charged through channels and resistors from the
    source nets that it reaches without crossing one: a transmission-gate node is charged from its data pin's
    driver. A net that reaches no integrated source is not booked, and one that reaches two is an error."""
    links = defaultdict(set)
    for device in circuit.devices:
        links[device.drain].add(device.source)
        links[device.source].add(device.drain)
    for _, first, second in circuit.resistors:
        links[first].add(second)
        links[second].add(first)
    driven = {net: name for name, net in circuit.sources.items()}
    booked = {}
    for start in sorted(circuit.nets):
        if start == GROUND or start in driven:
            continue
        seen, stack, reached = {start}, [start], set()
        while stack:
            for other in links[stack.pop()]:
                if other in seen:
                    continue
                seen.add(other)
                if other in driven:
                    if driven[other] in integrated:
                        reached.add(driven[other])
                elif other != GROUND:
                    stack.append(other)
        if len(reached) > 1:
            raise EnergyCheckError(f"net {start} is charged through channels from {' and '.join(sorted(reached))}, "
                                   f"so its charge can't be booked to one supply")
        if reached:
            booked[start] = reached.pop()
    return booked


def components(circuit):
    """{net: the set of nets joined to it by any element}, without ground, so that each cell is one circuit."""
    links = defaultdict(set)
    groups = [(d.drain, d.gate, d.source, d.bulk) for d in circuit.devices]
    groups += [(first, second) for _, first, second, _ in circuit.capacitors]
    groups += [(first, second) for _, first, second in circuit.resistors]
    for group in groups:
        members = [net for net in group if net != GROUND]
        for net in members:
            links[net].update(members)
    found = {}
    for start in circuit.nets - {GROUND}:
        if start in found:
            continue
        seen, stack = {start}, [start]
        while stack:
            for other in links[stack.pop()]:
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        for net in seen:
            found[net] = seen
    return found


# capacitances


@dataclass(frozen=True)
class Term:
    """A capacitance between two nets: linear, or a junction whose reverse bias is sign * (v(first) - v(second)),
    given as (zero-bias capacitance, built-in potential, grading) for its area, sidewall and gate edge."""
    where: str
    first: str
    second: str
    value: float = 0.0
    junction: tuple = ()
    sign: float = 1.0

    def charge(self, first, second):
        volts = first - second
        if not self.junction:
            return self.value * volts
        bias = self.sign * volts
        return self.sign * sum(junction_charge(c0, pb, mj, bias) for c0, pb, mj in self.junction)


def junction_charge(c0, pb, mj, bias):
    """Depletion charge of a junction at a reverse bias, from zero bias; linear with C0 in forward bias."""
    if bias <= 0:
        return c0 * bias
    if math.isclose(mj, 1.0):
        return c0 * pb * math.log1p(bias / pb)
    return c0 * pb / (1 - mj) * ((1 + bias / pb) ** (1 - mj) - 1)


def device_terms(device, card, temp_c, where):
    """Gate, overlap and junction capacitances of one device, from its drawn size and the model card."""
    model = device.model
    if "nfet" in model:
        polarity = 1.0
    elif "pfet" in model:
        polarity = -1.0
    else:
        raise EnergyCheckError(f"{where}: {device.name} is a {model}, neither an nfet nor a pfet")
    length = device.params["l"] * 1e-6 + card["xl"]
    width = device.params["w"] * 1e-6 + card["xw"]
    # BSIM4's size-dependent offsets of the CV length and width
    lengths, widths = length ** card["lln"], width ** card["lwn"]
    dlc = card["dlc"] + card["llc"] / lengths + card["lwc"] / widths + card["lwlc"] / (lengths * widths)
    lengths, widths = length ** card["wln"], width ** card["wwn"]
    width_offset = card["wlc"] / lengths + card["wwc"] / widths + card["wwlc"] / (lengths * widths)
    leff = length - 2 * dlc
    weff = width - 2 * (card["dwc"] + width_offset)
    wjunction = width - 2 * (card["dwj"] + width_offset)
    oxide = card["epsrox"] * EPSILON_0 / card["toxe"]
    name = f"{where} {device.name}"
    terms = [
        # the channel is counted on the gate, against the body, with the gate's own swing
        Term(f"{name} channel", device.gate, device.bulk, oxide * weff * leff),
        Term(f"{name} gate-source overlap", device.gate, device.source, (card["cgso"] + card["cf"]) * weff),
        Term(f"{name} gate-drain overlap", device.gate, device.drain, (card["cgdo"] + card["cf"]) * weff),
        Term(f"{name} gate-body overlap", device.gate, device.bulk, card["cgbo"] * leff),
    ]
    kelvin = temp_c + 273.15
    if not 200 < card["tnom"] < 500:
        raise EnergyCheckError(f"{name}: tnom {card['tnom']} is not a temperature in kelvin")
    rise = kelvin - card["tnom"]
    for side, net, area, perimeter in (("d", device.drain, "ad", "pd"), ("s", device.source, "as", "ps")):
        area = device.params[area] * 1e-12
        perimeter = device.params[perimeter] * 1e-6
        # with permod 1 the drawn perimeter holds the gate edge, which has its own sidewall capacitance
        if card["permod"] == 1:
            perimeter = max(perimeter - wjunction, 0.0)
        parts = []
        for extent, unit, grading, potential, coefficient, slope in (
                (area, f"cj{side}", f"mj{side}", f"pb{side}", "tcj", "tpb"),
                (perimeter, f"cjsw{side}", f"mjsw{side}", f"pbsw{side}", "tcjsw", "tpbsw"),
                (wjunction, f"cjswg{side}", f"mjswg{side}", f"pbswg{side}", "tcjswg", "tpbswg")):
            zero_bias = extent * card[unit] * max(1 + card[coefficient] * rise, 0.0)
            parts.append((zero_bias, max(card[potential] - card[slope] * rise, 0.01), card[grading]))
        terms.append(Term(f"{name} {'drain' if side == 'd' else 'source'} junction", net, device.bulk,
                          junction=tuple(parts), sign=polarity))
    return terms


def circuit_terms(circuit, cards, temp_c, where):
    terms = []
    for device in circuit.devices:
        card = cards[(device.model, device.params["w"], device.params["l"])]
        terms += device_terms(device, card, temp_c, where)
    terms += [Term(f"{where} {name}", first, second, value) for name, first, second, value in circuit.capacitors]
    for term in terms:
        values = [term.value] + [part[0] for part in term.junction]
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise EnergyCheckError(f"{term.where}: the capacitance between {term.first} and {term.second} is "
                                   f"{', '.join(f'{value:.4g}' for value in values)} F")
        for _, potential, grading in term.junction:
            if not (math.isfinite(potential) and potential > 0 and math.isfinite(grading) and grading >= 0):
                raise EnergyCheckError(f"{term.where}: junction potential {potential} V or grading {grading}")
    return terms


# the estimate


def estimate(terms, levels, booked, vdd, where="", share=TOGGLE_SHARE):
    """({source: energy in J}, {net: (swing in V, its source)}) of the switched charge over one full cycle.

    levels holds each net's settled level after each edge. The charge that a capacitance moves between the two
    settled states is drawn once for each of its two nets that toggles and is charged from an integrated source,
    so a capacitance between nets that switch apart counts twice with twice the swing, and one to a fixed net once.
    """
    levels = dict(levels)
    levels.setdefault(GROUND, (0.0, 0.0))
    toggles = {}
    for net, (first, second) in levels.items():
        if not (math.isfinite(first) and math.isfinite(second)):
            raise EnergyCheckError(f"{where}: net {net} settles at {first} and {second} V")
        if abs(first - second) > share * vdd:
            toggles[net] = (abs(first - second), booked.get(net))
    energy = defaultdict(float)
    for term in terms:
        for net in (term.first, term.second):
            if net not in levels:
                raise EnergyCheckError(f"{where}: net {net} of {term.where} has no level")
        counted = [toggles[net][1] for net in (term.first, term.second) if net in toggles and toggles[net][1]]
        if not counted:
            continue
        after = term.charge(levels[term.first][0], levels[term.second][0])
        before = term.charge(levels[term.first][1], levels[term.second][1])
        for source in counted:
            energy[source] += abs(after - before) * vdd
    return dict(energy), toggles


def extremes(ratios):
    """((cell, least ratio), (cell, greatest ratio)); a ratio that is not finite or above zero is an error."""
    if not ratios:
        raise EnergyCheckError("no ratio to judge")
    for cell, ratio in ratios.items():
        if not (math.isfinite(ratio) and ratio > 0):
            raise EnergyCheckError(f"{cell}: the ratio is {ratio}")
    low = min(ratios, key=lambda cell: ratios[cell])
    high = max(ratios, key=lambda cell: ratios[cell])
    return (low, ratios[low]), (high, ratios[high])


# the bench


def schematic_nets(subckt, corner):
    """Every net of the cell's schematic must be a net of its extracted netlist, and no other may be."""
    path = CELLS_DIR / f"{subckt.name}.cdl"
    if not path.exists():
        return
    try:
        drawn = {net.lower() for net in cells_module.schematic(subckt.name).subckt.nets()}
    except (OSError, ValueError, KeyError) as error:
        raise EnergyCheckError(f"{subckt.name} at {corner}: {error}") from None
    extracted = set(subckt.ports)
    for device in subckt.devices:
        extracted |= {device.drain, device.gate, device.source, device.bulk}
    for _, first, second, _ in subckt.capacitors:
        extracted |= {first, second}
    extracted.discard(GROUND)
    if missing := sorted(drawn - extracted):
        raise EnergyCheckError(f"{subckt.name} at {corner}: net {', '.join(missing)} of the schematic is missing "
                               f"from the netlist")
    if extra := sorted(extracted - drawn):
        raise EnergyCheckError(f"{subckt.name} at {corner}: net {', '.join(extra)} of the netlist is not in the "
                               f"schematic, so its capacitance has no name")


def bus_model(path=ENERGY_DECK):
    """The long bus of the energy bench: its rsection and csection lines and its subckt, as written there."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyCheckError(f"{path}: {error}") from None
    lines = []
    for name in ("rsection", "csection"):
        found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*\S+\s*$", text)
        if len(found) != 1:
            raise EnergyCheckError(f"{path}: {len(found)} lines .param {name}, not one")
        lines.append(found[0])
    found = re.findall(r"(?ims)^\.subckt\s+longbus\s.*?^\.ends[^\n]*$", text)
    if len(found) != 1:
        raise EnergyCheckError(f"{path}: {len(found)} .subckt longbus, not one")
    return "\n".join(lines + [found[0]])


def seconds(value):
    return f"{value * 1e9:.6g}n"


def times():
    second = FIRST_S + HALF_S
    stop = second + HALF_S
    return {"first": FIRST_S, "first_end": FIRST_S + RAMP_S, "second": second, "second_end": second + RAMP_S,
            "stop": stop}


def fill(template, header, netlist, longbus, loads, measures):
    fields = {name: seconds(value) for name, value in times().items()}
    fields |= {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "longbus": longbus,
               "step": STEP, "measures": "\n".join(measures)}
    fields |= {cell.load: f"{loads[cell.key]:.6g}" for cell in CELLS if cell.load}
    try:
        return string.Template(template).substitute(fields)
    except (KeyError, ValueError) as error:
        raise EnergyCheckError(f"{DECK}: the deck has a field that is not filled: {error}") from None


def pin_measures():
    edges = times()
    halves = {1: (edges["first"], edges["second"]), 2: (edges["second"], edges["stop"])}
    return [f".meas tran qin_{cell.key} integ i({cell.pin}) from={seconds(halves[cell.pin_half][0])} "
            f"to={seconds(halves[cell.pin_half][1])}" for cell in CELLS]


def cycle_measures(circuit):
    """(measures, {level measure: net}): each supply's charge over the cycle and static current before each edge,
    and every net's level before each edge."""
    edges = times()
    quiet = (edges["second"] - QUIET_S, edges["stop"] - QUIET_S)
    lines = pin_measures()
    for cell in CELLS:
        for source in (cell.supply, cell.driver):
            lines.append(f".meas tran q_{source} integ i({source}) from={seconds(edges['first'])} "
                         f"to={seconds(edges['stop'])}")
            lines += [f".meas tran i{k}_{source} find i({source}) at={seconds(quiet[k])}" for k in (0, 1)]
    names = {}
    for index, net in enumerate(sorted(circuit.nets - {GROUND})):
        for k in (0, 1):
            names[f"v{k}_{index}"] = net
            lines.append(f".meas tran v{k}_{index} find v({net}) at={seconds(quiet[k])}")
    return lines, names


def ngspice(folder, name, deck, corner):
    """Run one deck in the folder with one thread; the text of its log."""
    try:
        (folder / f"{name}.sp").write_text(deck)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    except OSError as error:
        raise EnergyCheckError(f"{corner}: {folder}: {error.strerror or error}") from None
    log = folder / f"{name}.log"
    try:
        with open(log, "w+", errors="replace") as stream:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                    timeout=GUARD_SECONDS).returncode
            stream.seek(0)
            text = stream.read()
    except FileNotFoundError:
        raise EnergyCheckError(f"{corner}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise EnergyCheckError(f"{corner}: {name}.sp ran past {GUARD_SECONDS} s; see {log}") from None
    except OSError as error:
        raise EnergyCheckError(f"{corner}: {log}: {error.strerror or error}") from None
    if status != 0:
        raise EnergyCheckError(f"{corner}: ngspice exited {status} on {name}.sp; see {log}")
    return text


class Measures:
    """The measures of one log, each of which must be there, readable and finite where it is read."""

    def __init__(self, text, corner, source, owners=None):
        self.corner = corner
        self.source = source
        self.owners = owners or {}
        self.log = scan_log(text)
        try:
            check_end(self.log, corner)
        except EnergyError as error:
            raise EnergyCheckError(f"{source}: {error}") from None
        if self.log.faults:
            name, fault = next(iter(self.log.faults.items()))
            raise EnergyCheckError(f"{self.owner(name)}at {corner}: {fault} ({source})")

    def owner(self, name):
        return f"{self.owners[name]} " if name in self.owners else ""

    def __call__(self, name):
        where = f"{self.owner(name)}at {self.corner}"
        if name in self.log.unreadable:
            raise EnergyCheckError(f"{where}: {self.log.unreadable[name]} ({self.source})")
        if name not in self.log.values:
            raise EnergyCheckError(f"{where}: the measure {name} is missing from {self.source}")
        value = self.log.values[name]
        if not math.isfinite(value):
            raise EnergyCheckError(f"{where}: the measure {name} is {value} ({self.source})")
        return value


def measure_owners(level_names, owners):
    """{measure: what it belongs to}, for messages: the cell and its source, or the cell and the net."""
    found = {}
    for cell in CELLS:
        found[f"qin_{cell.key}"] = f"{cell.subckt} pin charge"
        for source in (cell.supply, cell.driver):
            found |= {f"{kind}_{source}": f"{cell.subckt} source {source}" for kind in ("q", "i0", "i1")}
    for name, net in level_names.items():
        found[name] = f"{owners[net].subckt} net {net}" if net in owners else f"net {net}"
    return found


def cell_of(circuit):
    """{net: cell} by the cell whose two supplies lie in the net's circuit."""
    groups = components(circuit)
    owners = {}
    for cell in CELLS:
        nets = [circuit.sources.get(source) for source in (cell.supply, cell.driver)]
        if None in nets:
            raise EnergyCheckError(f"{cell.subckt}: the deck has no source {cell.supply} or {cell.driver}")
        group = groups.get(nets[0], {nets[0]})
        if nets[1] not in group:
            raise EnergyCheckError(f"{cell.subckt}: its supply and its driver's are not in one circuit")
        for net in group:
            if net in owners:
                raise EnergyCheckError(f"net {net} is in the circuits of {owners[net].subckt} and {cell.subckt}")
            owners[net] = cell
    return owners


def input_capacitances(measures, vdd):
    found = {}
    for cell in CELLS:
        value = measures(f"qin_{cell.key}") / vdd
        if not (value > 0):
            raise EnergyCheckError(f"{cell.subckt} at {measures.corner}: the pin draws {value:.4g} F over its rise")
        found[cell.key] = value
    return found


def simulated(measures, cell, vdd):
    """{source: energy in J} of the cell's two supplies over the cycle, less each static current over its half."""
    edges = times()
    halves = (edges["second"] - edges["first"], edges["stop"] - edges["second"])
    found = {}
    for source in (cell.supply, cell.driver):
        charge = measures(f"q_{source}")
        static = sum(measures(f"i{k}_{source}") * halves[k] for k in (0, 1))
        # ngspice gives a source's current into its positive node from the circuit: a supply that feeds it is negative
        energy = -vdd * (charge - static)
        if not energy > 0:
            raise EnergyCheckError(f"{cell.subckt} at {measures.corner}: source {source} delivers {energy:.4g} J")
        found[source] = energy
    return found


def check_settled(levels, cell, vdd, corner):
    high, low = levels[cell.output]
    for level, rail, state in ((high, vdd, "after the rising edge"), (low, 0.0, "after the falling edge")):
        if abs(level - rail) > SETTLE_SHARE * vdd:
            raise EnergyCheckError(f"{cell.subckt} at {corner}: the output {cell.output} is at {level:.4g} V "
                                   f"{state}, not within {SETTLE_SHARE:.0%} of {rail:g} V; the half cycle is short")


def write_table(path, cell, toggles, energies, corner):
    lines = [f"# generated by portage.energy_check: nets of {cell.subckt} that toggle at {corner}",
             "# net  swing_v  source"]
    lines += [f"{net} {swing:.4f} {source or '-'}" for net, (swing, source) in sorted(toggles.items())]
    lines += [f"# {source} estimate {energy * 1e15:.3f} fJ" for source, energy in sorted(energies.items())]
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise EnergyCheckError(f"{corner}: {path}: {error.strerror or error}") from None


def run(folder, header, netlist, corner, vdd, temp_c, template_path=DECK):
    """{figure: value} of the energy check at one corner."""
    folder = Path(folder)
    try:
        template = Path(template_path).read_text()
        netlist_text = Path(netlist).read_text()
        folder.mkdir(parents=True, exist_ok=True)
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyCheckError(f"{corner}: {error}") from None
    subckts, _ = read_circuit(netlist_text, str(netlist))
    for cell in CELLS:
        if cell.subckt not in subckts:
            raise EnergyCheckError(f"{cell.subckt} at {corner}: no .subckt in {netlist}")
        schematic_nets(subckts[cell.subckt], corner)
    longbus = bus_model()

    # first run: each switching pin's charge over its rise, with no load
    deck = fill(template, header, netlist, longbus, {cell.key: 0.0 for cell in CELLS}, pin_measures())
    first = Measures(ngspice(folder, "input", deck, corner), corner, "input.log", measure_owners({}, {}))
    if not math.isclose(first("supply"), vdd, rel_tol=1e-6):
        raise EnergyCheckError(f"{corner}: the deck runs at vdd {first('supply')} V, not SIGNOFF_VDD {vdd} V")
    inputs = input_capacitances(first, vdd)
    loads = {key: LOAD_FACTOR * value for key, value in inputs.items()}

    # second run: the cycle, with every net's level
    plain = fill(template, header, netlist, longbus, loads, [])
    local, top = read_circuit(plain, str(template_path), known=subckts, top=True)
    circuit = flatten(top, subckts | local)
    owners = cell_of(circuit)
    lines, level_names = cycle_measures(circuit)
    second = Measures(ngspice(folder, "cycle", fill(template, header, netlist, longbus, loads, lines), corner),
                      corner, "cycle.log", measure_owners(level_names, owners))
    levels = defaultdict(lambda: [0.0, 0.0])
    for name, net in level_names.items():
        levels[net][int(name[1])] = second(name)
    levels = {net: tuple(pair) for net, pair in levels.items()}

    wanted = {(device.model, device.params["w"], device.params["l"]) for device in circuit.devices}
    try:
        cards = modelcard.cards(header, sorted(wanted), CARD_NAMES, folder / "cards", corner)
    except modelcard.ModelCardError as error:
        raise EnergyCheckError(str(error)) from None
    integrated = {source for cell in CELLS for source in (cell.supply, cell.driver)}
    booked = booking(circuit, integrated)

    figures, ratios = {}, {}
    for cell in CELLS:
        check_settled(levels, cell, vdd, corner)
        mine = {net for net, owner in owners.items() if owner is cell}
        part = Circuit([d for d in circuit.devices if {d.drain, d.gate, d.source, d.bulk} & mine],
                       [c for c in circuit.capacitors if {c[1], c[2]} & mine], [], {}, mine)
        terms = circuit_terms(part, cards, temp_c, f"{cell.subckt} at {corner}:")
        energies, toggles = estimate(terms, levels, booked, vdd, f"{cell.subckt} at {corner}")
        write_table(folder / f"{cell.key}.nets", cell, {net: toggles[net] for net in toggles.keys() & mine},
                    energies, corner)
        sim = simulated(second, cell, vdd)
        total_sim, total_estimate = sum(sim.values()), sum(energies.values())
        if not total_estimate > 0:
            raise EnergyCheckError(f"{cell.subckt} at {corner}: the estimate is {total_estimate:.4g} J")
        ratios[cell.key] = total_sim / total_estimate
        figures |= {f"{cell.key}_ratio": ratios[cell.key],
                    f"{cell.key}_sim_fj": total_sim * 1e15,
                    f"{cell.key}_est_fj": total_estimate * 1e15,
                    f"{cell.key}_driver_sim_fj": sim[cell.driver] * 1e15,
                    f"{cell.key}_driver_est_fj": energies.get(cell.driver, 0.0) * 1e15,
                    f"{cell.key}_cin_ff": inputs[cell.key] * 1e15}
    (_, low), (_, high) = extremes(ratios)
    return {"ratio_min": low, "ratio_max": high} | figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.energy_check")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args(argv)
    try:
        unset = [name for name in ("dir", "header", "netlist", "corner", "vdd", "temp") if not getattr(args, name)]
        if unset:
            raise EnergyCheckError(f"no {', '.join(unset)}: set SIGNOFF_{unset[0].upper()} or give --{unset[0]}")
        vdd = number(args.vdd, "SIGNOFF_VDD")
        temp_c = number(args.temp, "SIGNOFF_TEMP")
        figures = run(args.dir, args.header, args.netlist, args.corner, vdd, temp_c)
    except EnergyCheckError as error:
        print(f"energy_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
