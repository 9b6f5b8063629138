"""Second methods and open items of the energy bench, read from the spec folder of a finished library stage."""

import argparse
import csv
import functools
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from portage.char.liberty import POWER_TABLES, LibertyError, _points, _table, parse, timing_tables
from portage.energy import PAIRS, PRINTED_WINDOW, EnergyError, read_log, scan_log

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "portage.limits.toml"
PENDING = ROOT / "signoff" / "pending"
RUN = ROOT / "build" / "signoff" / "portage" / "spec"
OWN_LIBERTY = ROOT / "build" / "lib" / "portage_central_{corner}.lib"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"
STRETCH_KEY = "stretch:"

LEAKAGE_TOLERANCE = 0.01     # a static circuit: the transient's average is its operating point
# A real edge against Liberty's ramp of the same 20-80 % time. The kit's tables come from its own netlists and
# characterisation, not from the extraction that the bench simulates, so they get a wider band.
DELAY_TOLERANCE = {"own": 0.15, "kit": 0.25}
# short-circuit charge lifts the bench, zero-bias junctions and full gate capacitance lift the hand calculation
HAND_BAND = (0.8, 1.25)
# Each edge of a select or enable toggle against the Liberty energy, as a share of it plus an amount in J. The bench
# drives the pin from a kit inverter rather than a ramp, and its ebufn_8 drives the long bus where the characteriser
# holds its centre load, which moves 1.1 fJ (19 %) from the falling TE_B edge to the rising one with the bus at 1.
# The amount covers the leakage tails left in a 4 ns half cycle. Half or twice the smallest edge, S rising at
# -0.5 fJ, still fails.
HIDDEN_TOLERANCE = (0.25, 0.1e-15)

# the toggles with the output held: cell, pin, the deck's names for them, and the Liberty's condition at data 0 and 1
HIDDEN = (("portage_mux2_4", "S", "sel", "mux", ("!A0&!A1", "A0&A1")),
          ("portage_ebufn_8", "TE_B", "en", "buf", ("!A", "A")))

# the switching pin and output of each pair, and whether the output falls on the rising pin
ARCS = {"inv_4": ("A", "Y", True), "mux2_4": ("A0", "X", False), "ebufn_8": ("A", "Z", False)}

# sky130_fd_pr model cards at tt (sky130_fd_pr__nfet_01v8__tt.pm3.spice, sky130_fd_pr__pfet_01v8__tt.pm3.spice):
# oxide thickness toxe, overlap cgdo per metre of width, and zero-bias junction cj, cjsw and cjswg
EPSILON_OX = 3.9 * 8.854e-12
MODEL_CARDS = {
    "sky130_fd_pr__nfet_01v8": {"toxe": 4.148e-9, "cgdo": 2.449068e-10, "cj": 1.339749237e-3, "cjsw": 3.67354204e-11,
                                "cjswg": 2.38232788e-10},
    "sky130_fd_pr__pfet_01v8": {"toxe": 4.23e-9, "cgdo": 5.248925e-11, "cj": 7.380194454e-4, "cjsw": 9.888892e-11,
                                "cjswg": 2.39155046e-10},
}


class ReportError(RuntimeError):
    pass


class Measures(dict):
    """The figures of one log, where a missing one is an error that names it and the log."""

    def __init__(self, values, source, lines=None, unreadable=None):
        super().__init__(values)
        self.source = source
        self.lines = lines or {}
        self.unreadable = unreadable or {}

    def __missing__(self, name):
        raise ReportError(f"{name} is missing from {self.source}")

    def finite(self, name):
        if name in self.unreadable:
            raise ReportError(f"{self.source}: {self.unreadable[name]}")
        value = self[name]
        if not math.isfinite(value):
            raise ReportError(f"{name} is {value} in {self.source}")
        return value

    def window(self, name):
        """(from, to) in s of an integral, as its line in the log prints them."""
        printed = PRINTED_WINDOW.search(self.lines.get(name, ""))
        try:
            start, stop = float(printed[1]), float(printed[2])
        except (TypeError, ValueError):
            raise ReportError(f"{name} prints no window of two times in {self.source}") from None
        if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
            raise ReportError(f"{name} has the window {printed[0]} in {self.source}")
        return start, stop


def limits(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        if not isinstance(entry.get("name"), str):
            raise ReportError(f"{path}: the [[corner]] with process {entry.get('process')} has no name")
        corners[entry["name"]] = entry.get("process")
    rows = {row["name"]: row for row in data.get("spec", [])}
    if not corners or not rows:
        raise ReportError(f"{path}: no [[corner]] or no [[spec]]")
    return corners, rows


def typical_corner(corners, path=LIMITS):
    """The one corner whose process is tt."""
    typical = [name for name, process in corners.items() if process == "tt"]
    if not typical:
        raise ReportError(f"{path}: no [[corner]] has process tt")
    if len(typical) > 1:
        raise ReportError(f"{path}: {len(typical)} [[corner]]s have process tt: {', '.join(typical)}")
    return typical[0]


def bench_rows(rows):
    """The rows of the energy bench that are about a cell that the deck measures."""
    cells = [pair.cell for pair in PAIRS]
    found = {}
    for name, row in rows.items():
        figure = row.get("figure", "")
        if figure.startswith("energy.") and any(figure.startswith(f"energy.{cell}_") for cell in cells):
            found[name] = row
    return found


def read_values(path):
    """{row: {corner: value}} from signoff's spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path}: {error}") from None
    found = {}
    for number, line in enumerate(table, 2):
        try:
            value = float(line["value"])
            row, where = line["row"], line["where"]
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path}:{number}: not a row, corner and number: {line}") from None
        if row in found and where in found[row]:
            raise ReportError(f"{path}:{number}: {row} at {where} twice")
        found.setdefault(row, {})[where] = value
    return found


def check_measured(values, rows, corners):
    """Every bench row of a measured cell has a finite value at every corner."""
    for name in bench_rows(rows):
        for corner in corners:
            value = values.get(name, {}).get(corner)
            if value is None or not math.isfinite(value):
                raise ReportError(f"{name} at {corner}: not measured ({value})")


def missed(row, numbers):
    """Whether any value lies outside the row's bounds."""
    return any(("max" in row and value > row["max"]) or ("min" in row and value < row["min"]) for value in numbers)


def stretch_misses(values, rows):
    return sorted(name for name, row in bench_rows(rows).items()
                  if row.get("stretch") and missed(row, values.get(name, {}).values()))


def pending_stretch(path=PENDING):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return sorted(key.removeprefix(STRETCH_KEY) for key in keys if key.startswith(STRETCH_KEY))


def check_pending(values, rows, listed):
    """signoff/pending lists exactly the stretch rows that miss."""
    misses = stretch_misses(values, rows)
    if unlisted := [name for name in misses if name not in listed]:
        raise ReportError(f"stretch rows missed but not in signoff/pending as {STRETCH_KEY}ROW: {', '.join(unlisted)}")
    if stale := [name for name in listed if name not in misses]:
        raise ReportError(f"signoff/pending lists {', '.join(STRETCH_KEY + name for name in stale)}, which no run missed")
    return misses


def check_leakage(raw, corner):
    """The transient's average against the operating point at t = 0, for each side and bus level."""
    for side in ("own", "kit"):
        for level in (0, 1):
            name = f"ileak{level}_buf_{side}"
            if name not in raw or f"{name}_op" not in raw:
                raise ReportError(f"ebufn_8 off leakage at {corner}: {name} or {name}_op is missing")
            average, point = raw[name], raw[f"{name}_op"]
            if not (math.isfinite(average) and math.isfinite(point)) or point == 0:
                raise ReportError(f"ebufn_8 off leakage at {corner}: {name} {average} against {point}")
            # Round off the division's last bits, so that exactly 1 % in the log's digits is within the limit.
            if round(abs(average / point - 1), 12) > LEAKAGE_TOLERANCE:
                raise ReportError(f"ebufn_8 off leakage ({side}, bus at {level}) at {corner}: transient average "
                                  f"{average:.4g} A against operating point {point:.4g} A")


def check_leakage_figure(figures, raw, corner):
    """The printed off-state leakage, the worse bus level in pA, against the operating points' worse magnitude."""
    for side, name in (("own", "ebufn_8_off_leakage_pa"), ("kit", "ebufn_8_kit_off_leakage_pa")):
        point = max(abs(raw[f"ileak{level}_buf_{side}_op"]) for level in (0, 1)) * 1e12
        printed = figures[name]
        if not (math.isfinite(printed) and point > 0) or round(abs(printed / point - 1), 12) > LEAKAGE_TOLERANCE:
            raise ReportError(f"{name} at {corner}: printed {printed:.4g} pA, operating point {point:.4g} pA")


def _cell_text(text, cell, source):
    """One cell's group with the library's header, since the kit's whole file holds far more than is read."""
    match = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    head = re.search(r'(?m)^\s*cell\s*\(', text)
    if not match or not head:
        raise ReportError(f"{source}: no cell {cell}")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:head.start()] + text[match.start():index + 1] + "\n}\n"
    raise ReportError(f"{source}: cell {cell} has no closing brace")


@functools.lru_cache(maxsize=8)
def _stamped_text(path, stamp):
    return Path(path).read_text()


def liberty_text(path):
    """A Liberty file's text in ns and pF; the kit's files are read once for every cell and pin."""
    status = os.stat(path)
    text = _stamped_text(str(path), (status.st_mtime_ns, status.st_size))
    units = (re.search(r'(?m)^\s*time_unit\s*:\s*"1ns"\s*;', text),
             re.search(r'(?m)^\s*capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text, re.IGNORECASE))
    if not all(units):
        raise ReportError(f"{path}: time_unit is not 1ns or capacitive_load_unit is not 1 pF")
    return text


def _bracket(points, value, axis, unit):
    """(k, share) of a value between index points k and k + 1; a value outside the index is refused."""
    if len(points) < 2:
        raise ReportError("a table with fewer than two points on an axis")
    if any(second <= first for first, second in zip(points, points[1:])):
        raise ReportError(f"index {', '.join(f'{point:g}' for point in points)} of {axis} is not increasing")
    # a point at an end may differ from the index in its last bits after the change of unit
    inside = [points[0] <= value or math.isclose(value, points[0], rel_tol=1e-9),
              value <= points[-1] or math.isclose(value, points[-1], rel_tol=1e-9)]
    if not all(inside):
        raise ReportError(f"{axis} {value:g} {unit} lies outside the table's {points[0]:g} to {points[-1]:g} {unit}")
    k = max(0, min(len(points) - 2, sum(point <= value for point in points) - 1))
    return k, (value - points[k]) / (points[k + 1] - points[k])


def _interpolate(indices, table, slew, load):
    """Bilinear in (input slew, load) inside the table. A point outside it is refused, not extrapolated."""
    i, u = _bracket(indices[0], slew, "slew", "ns")
    j, v = _bracket(indices[1], load, "load", "pF")
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j] + (1 - u) * v * table[i][j + 1]
            + u * v * table[i + 1][j + 1])


def liberty_delays(path, cell, pin, output, slews, load):
    """(rising output, falling output) delays in s from the cell's one arc pin -> output."""
    try:
        text = _cell_text(liberty_text(path), cell, path)
        arcs = [arc for arc in timing_tables(text, str(path))[cell]
                if arc["related"] == pin and arc["pin"] == output and arc["type"] == "combinational"]
    except (OSError, LibertyError) as error:
        raise ReportError(f"{cell}: {error}") from None
    if len(arcs) != 1:
        raise ReportError(f"{path}: {cell} has {len(arcs)} combinational arcs {pin} -> {output}, not one")
    delays = []
    for edge in ("rise", "fall"):
        table = f"cell_{edge}"
        try:
            delays.append(_interpolate(arcs[0]["indices"][table], arcs[0][table], slews[edge] * 1e9, load * 1e12) * 1e-9)
        except ReportError as error:
            raise ReportError(f"{cell}: {table} {pin} -> {output}: {error}") from None
    return tuple(delays)


def pin_capacitance(path, cell, pin):
    try:
        library = parse(_cell_text(liberty_text(path), cell, path))
    except (OSError, LibertyError) as error:
        raise ReportError(f"{cell}: {error}") from None
    for group in library["groups"]:
        for member in group["groups"]:
            if member["type"] == "pin" and member["args"] and member["args"][0].strip('"') == pin \
                    and "capacitance" in member["attrs"]:
                return float(member["attrs"]["capacitance"]) * 1e-12
    raise ReportError(f"{path}: {cell} has no pin {pin} with a capacitance")


def check_delays(raw, corner, own_liberty, kit_liberty, figures=None):
    """Each edge of each cell against its Liberty table at the bench's input slew and load, and each printed
    delay, the mean of the two edges in ps, against the mean of the two tables."""
    found = []
    for pair in PAIRS:
        pin, output, inverting = ARCS[pair.cell]
        for side, liberty, name in (("own", own_liberty, f"portage_{pair.cell}"), ("kit", kit_liberty, KIT_PREFIX + pair.cell)):
            slews = {"rise": raw[f"slewr_{pair.key}_{side}"], "fall": raw[f"slewf_{pair.key}_{side}"]}
            load = raw[pair.load]
            if pair.cell == "ebufn_8":
                load += 3 * pin_capacitance(liberty, name, output)
            # an inverting arc's rising output follows the falling pin
            pin_slews = {"rise": slews["fall"], "fall": slews["rise"]} if inverting else slews
            rise, fall = liberty_delays(liberty, name, pin, output, pin_slews, load)
            if not (math.isfinite(rise) and math.isfinite(fall) and rise > 0 and fall > 0):
                raise ReportError(f"{name} delay at {corner}: Liberty gives {rise * 1e12:.1f} ps rising and "
                                  f"{fall * 1e12:.1f} ps falling, at {load * 1e15:.1f} fF")
            if figures is not None:
                printed = figures[f"{pair.cell}_{'kit_' * (side == 'kit')}delay_ps"]
                mean = (rise + fall) / 2 * 1e12
                if not math.isfinite(printed) or abs(printed / mean - 1) > DELAY_TOLERANCE[side]:
                    raise ReportError(f"{name} printed delay at {corner}: {printed:.1f} ps, Liberty's mean {mean:.1f} ps")
            for edge, table in (("rise", rise), ("fall", fall)):
                bench = raw[f"t{edge}_{pair.key}_{side}"]
                if not (math.isfinite(bench) and bench > 0):
                    raise ReportError(f"{name} {edge} delay at {corner}: bench {bench}, Liberty {table}")
                found.append((name, edge, bench, table))
                if abs(bench / table - 1) > DELAY_TOLERANCE[side]:
                    raise ReportError(f"{name} {edge} delay at {corner}: bench {bench * 1e12:.1f} ps, Liberty "
                                      f"{table * 1e12:.1f} ps at {pin_slews[edge] * 1e12:.1f} ps and {load * 1e15:.1f} fF")
    return found


def input_power(path, cell, pin):
    """{when: {table: (slews in ns, energies in pJ)}} of the internal power on an input pin, one table a condition."""
    try:
        library = parse(_cell_text(liberty_text(path), cell, path))
    except (OSError, LibertyError) as error:
        raise ReportError(f"{cell}: {error}") from None
    templates = {}
    for group in library["groups"]:
        if group["type"] in ("lu_table_template", "power_lut_template") and group["args"]:
            templates[group["args"][0]] = group["attrs"]
    pins = [member for group in library["groups"] if group["type"] == "cell" for member in group["groups"]
            if member["type"] == "pin" and member["args"] == [pin]]
    if len(pins) != 1:
        raise ReportError(f"{path}: {cell} has {len(pins)} pins {pin}, not one")
    found = {}
    for power in pins[0]["groups"]:
        if power["type"] != "internal_power":
            continue
        when = power["attrs"].get("when")
        if not isinstance(when, str) or not when.strip():
            raise ReportError(f"{path}: {cell} pin {pin} has an internal_power without its when")
        when = "".join(when.split())
        if when in found:
            raise ReportError(f"{path}: {cell} pin {pin} has two internal_power groups when {when}")
        tables = {}
        for table in power["groups"]:
            if table["type"] not in POWER_TABLES:
                continue
            what = f"{path}: {cell} pin {pin} {table['type']} when {when}"
            template = templates.get(table["args"][0] if table["args"] else None, {})
            index = table["attrs"].get("index_1", template.get("index_1"))
            if index is None:
                raise ReportError(f"{what}: no index_1 in the table or its template")
            try:
                index = _points(index, f"{what} index_1")
                rows = _table(table, what)
            except LibertyError as error:
                raise ReportError(str(error)) from None
            if len(rows) != 1 or len(rows[0]) != len(index):
                raise ReportError(f"{what}: {len(rows)} rows of {len(rows[0])} values against {len(index)} slews")
            tables[table["type"]] = (index, rows[0])
        found[when] = tables
    return found


def input_energy(path, cell, pin, when, edge, slew):
    """The Liberty energy in J of one edge of an input pin, at a slew in s."""
    table = input_power(path, cell, pin).get(when, {}).get(f"{edge}_power")
    if table is None:
        raise ReportError(f"{path}: {cell} pin {pin} has no {edge}_power when {when}")
    k, share = _bracket(table[0], slew * 1e9, "slew", "ns")
    return ((1 - share) * table[1][k] + share * table[1][k + 1]) * 1e-12


def half_cycle_energy(raw, name):
    """The cell supply's energy in J over one half cycle, less its static current over the same time."""
    vdd = raw.finite("supply")
    if vdd <= 0:
        raise ReportError(f"supply is {vdd:g} V in {raw.source}")
    charge, static = raw.finite(f"q{name}"), raw.finite(f"i{name}")
    start, stop = raw.window(f"q{name}")
    # ngspice gives a source's current into its positive node from the circuit: a supply that feeds it is negative
    return -vdd * (charge - static * (stop - start))


def check_hidden(raw, corner, liberty):
    """Each edge of a toggle with the output held against the typical Liberty's internal power on the toggling pin,
    at the bench's slew of that edge. Neither side holds the pin's own charge, which comes from the driver's supply
    in the bench and from the pin's source in the characteriser."""
    found = []
    for cell, pin, toggle, key, whens in HIDDEN:
        for data, when in enumerate(whens):
            for edge in ("rise", "fall"):
                where = f"{cell} {pin} {edge} when {when} at {corner}"
                name = f"{toggle}{edge[0]}{data}_{key}_own"
                try:
                    bench = half_cycle_energy(raw, name)
                    slew = raw.finite(f"slew{name}")
                    energy = input_energy(liberty, cell, pin, when, edge, slew)
                except ReportError as error:
                    raise ReportError(f"{where}: {error}") from None
                found.append((where, bench, energy, slew))
                share, amount = HIDDEN_TOLERANCE
                if abs(bench - energy) > share * abs(energy) + amount:
                    raise ReportError(f"{where}: bench {bench * 1e15:.3f} fJ, Liberty {energy * 1e15:.3f} fJ at "
                                      f"{slew * 1e12:.1f} ps, more than {share * 100:g} % and {amount * 1e15:g} fJ "
                                      f"apart")
    return found


DEVICE_PARAMS = ("w", "l", "ad", "pd", "as", "ps")


def read_subckt(text, cell):
    """(devices, capacitors) of one .subckt: devices as (drain, gate, source, model, {param: value})."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if not match:
        raise ReportError(f"no .subckt {cell} in the bench's netlist")
    devices, capacitors = [], []
    for line in match[0].splitlines()[1:-1]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) >= 6:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                values = {key: float(value) for key, value in params.items()}
            except ValueError:
                raise ReportError(f"{cell}: unreadable device line: {line}") from None
            if any(key not in values for key in DEVICE_PARAMS):
                raise ReportError(f"{cell}: unreadable device line: {line}")
            devices.append((words[1], words[2], words[3], words[5], values))
        elif words[0][0] in "Cc" and len(words) == 4:
            try:
                capacitors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise ReportError(f"{cell}: unreadable capacitor line: {line}") from None
        else:
            raise ReportError(f"{cell}: a line that is neither a device nor a capacitor: {line}")
    return devices, capacitors


def hand_capacitances(devices, capacitors, pin, output):
    """(C of the pin, C of the output) in F, each with the coupling between them counted twice. SPICE names are
    compared without case."""
    pin, output = pin.lower(), output.lower()
    pin_c = output_c = 0.0
    for first, second, value in capacitors:
        nodes = {first.lower(), second.lower()}
        if nodes == {pin, output}:
            pin_c += 2 * value
            output_c += 2 * value
        elif pin in nodes:
            pin_c += value
        elif output in nodes:
            output_c += value
    for drain, gate, source, model, params in devices:
        drain, gate, source = drain.lower(), gate.lower(), source.lower()
        card = MODEL_CARDS.get(model.lower())
        if card is None:
            raise ReportError(f"no model card values for {model}")
        width, length = params["w"] * 1e-6, params["l"] * 1e-6
        cox = EPSILON_OX / card["toxe"]
        if gate == pin:
            pin_c += cox * width * length
            for end in (drain, source):
                pin_c += card["cgdo"] * width * (2 if end == output else 1)
        for end, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if end != output:
                continue
            output_c += (params[area] * 1e-12 * card["cj"] + (params[perimeter] - params["w"]) * 1e-6 * card["cjsw"]
                         + width * card["cjswg"])
            if gate == pin:
                output_c += 2 * card["cgdo"] * width
    return pin_c, output_c


def hand_own_energy(devices, capacitors, vdd, pin="A", output="Y"):
    """Energy per transition beyond the load's C V^2/2, without short-circuit charge."""
    pin_c, output_c = hand_capacitances(devices, capacitors, pin, output)
    return (pin_c + output_c) * vdd * vdd / 2


def check_hand(netlist_text, bench_fj, vdd, corner):
    devices, capacitors = read_subckt(netlist_text, "portage_inv_4")
    if not any(gate.lower() == "a" for _, gate, _, _, _ in devices):
        raise ReportError("portage_inv_4: no device has its gate on A")
    if not any("y" in (drain.lower(), source.lower()) for drain, _, source, _, _ in devices):
        raise ReportError("portage_inv_4: no device has its drain or source on Y")
    hand = hand_own_energy(devices, capacitors, vdd) * 1e15
    ratio = bench_fj / hand
    if not HAND_BAND[0] <= ratio <= HAND_BAND[1]:
        raise ReportError(f"portage_inv_4 own energy at {corner}: bench {bench_fj:.2f} fJ, hand calculation "
                          f"{hand:.2f} fJ, ratio {ratio:.3f} outside {HAND_BAND[0]} to {HAND_BAND[1]}")
    return hand, ratio


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text()
        values = read_log(text, path.parent.name)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    except EnergyError as error:
        raise ReportError(str(error)) from None
    log = scan_log(text)
    return Measures(values, f"{path.parent.name}/{path.name}", log.lines, log.unreadable)


def verify(run=RUN, limits_path=LIMITS, pending_path=PENDING, pdk_root=None, own_liberty=None, log=print):
    corners, rows = limits(limits_path)
    typical = typical_corner(corners, limits_path)
    values = read_values(Path(run) / "values.csv")
    check_measured(values, rows, corners)
    for corner in corners:
        raw = read_figures(Path(run) / "energy" / corner / "run.log")
        check_leakage(raw, corner)
        check_leakage_figure(read_figures(Path(run) / "energy" / corner / "post.log"), raw, corner)
        log(f"leakage at {corner}: transient average, operating point and printed figure agree within "
            f"{LEAKAGE_TOLERANCE:.0%}")

    # second methods at the typical corner
    folder = Path(run) / "energy" / typical
    raw = read_figures(folder / "run.log")
    figures = read_figures(folder / "post.log")
    kit = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY.format(corner=typical)
    own = Path(own_liberty or str(OWN_LIBERTY).format(corner=typical))
    for name, edge, bench, table in check_delays(raw, typical, own, kit, figures):
        log(f"{name} {edge} delay at {typical}: bench {bench * 1e12:.1f} ps, Liberty {table * 1e12:.1f} ps")
    for where, bench, table, slew in check_hidden(raw, typical, own):
        log(f"{where}: bench {bench * 1e15:.3f} fJ, Liberty {table * 1e15:.3f} fJ at {slew * 1e12:.1f} ps")
    try:
        netlist = (folder / "cells.spice").read_text()
    except OSError as error:
        raise ReportError(f"{folder / 'cells.spice'}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise ReportError(f"{folder / 'cells.spice'}: {error}") from None
    hand, ratio = check_hand(netlist, figures["inv_4_energy_fj"], raw["supply"], typical)
    log(f"portage_inv_4 own energy at {typical}: bench {figures['inv_4_energy_fj']:.2f} fJ, hand {hand:.2f} fJ, "
        f"ratio {ratio:.3f}")

    misses = check_pending(values, rows, pending_stretch(pending_path))
    log(f"stretch rows missed, each listed in signoff/pending: {', '.join(misses) or 'none'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.energy_report")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("verify", help="second methods and open items after the library stage")
    check.add_argument("--run", default=str(RUN), help="the stage's spec folder")
    args = parser.parse_args(argv)
    try:
        verify(args.run)
    except (ReportError, KeyError) as error:
        print(f"energy_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
