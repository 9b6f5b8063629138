"""Liberty files through jinja2, and a reader of their tables for the Verilog delays."""

import math
import re
from pathlib import Path

import jinja2

from portage.char import cellspec
from portage.char.logic import Function, FunctionError

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).resolve().parent.parent / "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# the tables that the writer requires and writes on each kind of arc; a disable arc's slews are written as scalar 0
ARC_TABLES = {
    "combinational": DELAY_TABLES + POWER_TABLES,
    "three_state_enable": DELAY_TABLES + POWER_TABLES,
    "three_state_disable": ("cell_rise", "cell_fall"),
}
CAP_ATTRIBUTES = {"cap": "capacitance", "rise_cap": "rise_capacitance", "fall_cap": "fall_capacitance"}


class LibertyError(ValueError):
    pass


def number(value, what=None):
    """A value as written, to 6 significant digits; what names the value in the error if it is not finite."""
    try:
        finite = math.isfinite(value)
    except TypeError:
        raise LibertyError(f"{what or 'value'}: {value!r} is not a number") from None
    if not finite:
        raise LibertyError(f"{what}: {value} is not finite" if what else f"value {value} is not finite")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def check_index(values, limit, what):
    """An index has the library's point count, starts above zero, increases strictly and stays within its limit."""
    values = list(values)
    if len(values) != cellspec.INDEX_POINTS:
        raise LibertyError(f"{what}: {len(values)} points, not {cellspec.INDEX_POINTS}")
    for value in values:
        if not math.isfinite(value):
            raise LibertyError(f"{what}: {value} is not finite")
    if values[0] <= 0:
        raise LibertyError(f"{what}: the first point {values[0]} is not above 0")
    for a, b in zip(values, values[1:]):
        if b <= a:
            raise LibertyError(f"{what}: {b} does not follow {a} upwards")
    if values[-1] > limit:
        raise LibertyError(f"{what}: the last point {values[-1]} is above the limit {limit}")
    written = [number(v) for v in values]
    if len(set(written)) != len(written):
        raise LibertyError(f"{what}: two points are equal as written ({', '.join(written)})")
    return values


def _rows(table, what):
    lines = ['                        "' + ", ".join(number(v, f"{what} at row {i}, column {j}")
                                                   for j, v in enumerate(row)) + '"' for i, row in enumerate(table)]
    return ", \\\n".join(lines)


def _area(lef_path, cell):
    text = Path(lef_path).read_text() if Path(lef_path).exists() else None
    if text is None:
        raise LibertyError(f"{cell}: no LEF {lef_path} to take the area from")
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise LibertyError(f"{lef_path}: no SIZE for {cell}")
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise LibertyError(f"{lef_path}: can't read the SIZE {match.group(0).split('SIZE')[-1].strip()} of {cell}") \
            from None
    if not (width > 0 and height > 0):
        raise LibertyError(f"{lef_path}: {cell} has SIZE {width} BY {height}")
    return width * height


def _arc_tables(cell, pin, timing, shape):
    """One timing arc's entry and power entry for the template; each table the arc needs must be there, and
    have the shape of the indices and finite values."""
    arc = f"{cell} {timing['related']}->{pin} {timing['type']}"
    needed = ARC_TABLES.get(timing["type"])
    if needed is None:
        raise LibertyError(f"{arc}: the timing type is not one of {', '.join(ARC_TABLES)}")
    tables = timing["tables"]
    for table in needed:
        if table not in tables:
            raise LibertyError(f"{arc}: no {table} table")
    extra = [table for table in tables if table not in needed]
    if extra:
        raise LibertyError(f"{arc}: {', '.join(extra)} would not be written; a {timing['type']} arc has "
                           f"{', '.join(needed)}")
    rows = {}
    for table in needed:
        values = tables[table]
        if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
            raise LibertyError(f"{arc} {table}: {[len(row) for row in values]} values a row, not {shape[0]} rows "
                               f"of {shape[1]}")
        rows[table] = _rows(values, f"{arc} {table}")
    item = {"related": timing["related"], "type": timing["type"], "sense": timing["sense"],
            "delay_tables": [{"name": t, "rows": rows[t]} for t in DELAY_TABLES if t in needed]}
    power = None
    if all(t in needed for t in POWER_TABLES):
        power = {"related": timing["related"], "when": None,
                 "tables": [{"name": t, "rows": rows[t]} for t in POWER_TABLES]}
    return item, power


def _input_power(cell, pin, power, inputs, points):
    """An input pin's internal power in one state of the other inputs, against input slew alone."""
    text = power.get("when")
    where = f"{cell} pin {pin} internal_power when {text!r}"
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"{where}: no condition")
    try:
        named = Function(text).pins()
    except FunctionError as error:
        raise LibertyError(f"{where}: {error}") from None
    for name in named:
        if name not in inputs or name == pin:
            raise LibertyError(f"{where}: pin {name} is not another input of the cell")
    extra = [key for key in power if key not in ("when",) + POWER_TABLES]
    if extra:
        raise LibertyError(f"{where}: {', '.join(extra)} would not be written")
    tables = []
    for table in POWER_TABLES:
        if table not in power:
            raise LibertyError(f"{where}: no {table} table")
        values = list(power[table])
        if len(values) != points:
            raise LibertyError(f"{where} {table}: {len(values)} values, not the {points} of the slew index")
        row = ", ".join(number(v, f"{where} {table} at slew point {j}") for j, v in enumerate(values))
        tables.append({"name": table, "rows": f'                        "{row}"'})
    return {"related": None, "when": text, "tables": tables}


def library_text(name, corner, cells, lef_dir):
    slews = check_index(cellspec.SLEWS_NS, cellspec.SLEW_LIMIT_NS, "input slew index")
    templates, rendered = [], []
    for cell in cells:
        cell_name = cell["name"]
        entry = {"name": cell_name, "kind": cell["kind"],
                 "area": number(_area(Path(lef_dir) / f"{cell_name}.lef", cell_name), f"{cell_name} area"),
                 "cell_leakage": number(cell["cell_leakage"], f"{cell_name} cell_leakage_power"),
                 "leakage": [{"when": item["when"],
                              "value": number(item["value"], f"{cell_name} leakage_power when {item['when']!r}")}
                             for item in cell["leakage"]],
                 "pins": []}
        template = {"name": None, "power": None, "loads": None, "inputs": None}
        if any(pin.get("timings") for pin in cell["pins"]):
            loads = check_index(cell["loads"], cellspec.LOAD_LIMIT_PF, f"{cell_name} load index")
            entry["template"] = template["name"] = f"delay_{cell_name}"
            entry["power_template"] = template["power"] = f"power_{cell_name}"
            template["loads"] = ", ".join(number(v) for v in loads)
        if any(pin.get("hidden_power") for pin in cell["pins"]):
            template["inputs"] = f"power_inputs_{cell_name}"
        if template["name"] or template["inputs"]:
            templates.append(template)
        inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
        for pin in cell["pins"]:
            where = f"{cell_name} pin {pin['name']}"
            item = {"name": pin["name"], "direction": pin["direction"], "cap": None, "timings": [], "powers": [],
                    "function": pin.get("function"), "three_state": pin.get("three_state"),
                    "max_cap": number(pin["max_cap"], f"{where} max_capacitance") if pin.get("max_cap") else None}
            if pin.get("cap") is not None:
                for key in ("cap", "rise_cap", "fall_cap"):
                    written = number(pin[key], f"{where} {CAP_ATTRIBUTES[key]}")
                    if not pin[key] > 0:
                        raise LibertyError(f"{where}: {key} {pin[key]} is not above 0")
                    item[key] = written
            for timing in pin.get("timings", []):
                timing_item, power = _arc_tables(cell_name, pin["name"], timing, (len(slews), len(cell["loads"])))
                item["timings"].append(timing_item)
                if power:
                    item["powers"].append({**power, "template": entry["power_template"]})
            for power in pin.get("hidden_power", []):
                item["powers"].append({**_input_power(cell_name, pin["name"], power, inputs, len(slews)),
                                       "template": template["inputs"]})
            entry["pins"].append(item)
        rendered.append(entry)
    where = f"corner {corner.name}"
    return TEMPLATES.get_template("library.lib.j2").render(
        name=name, corner={"name": corner.name, "vdd": number(corner.vdd, f"{where} voltage"),
                           "temp": number(corner.temp, f"{where} temperature")},
        max_transition=number(cellspec.SLEW_LIMIT_NS), slews=", ".join(number(v) for v in slews),
        templates=templates, cells=rendered)


# reading

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|\\\n|[^\s{}();:,"]+')


def parse(text):
    """Liberty text as nested groups: {"type", "args", "attrs", "groups"}; raises LibertyError on bad syntax."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    tokens = [t for t in TOKEN.findall(text) if t != "\\\n"]
    pos = 0

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def group_body(top=False):
        nonlocal pos
        attrs, groups = {}, []
        while pos < len(tokens):
            token = tokens[pos]
            if token == "}":
                if top:
                    raise LibertyError("Liberty: '}' closes no group")
                pos += 1
                return attrs, groups
            name = token
            pos += 1
            if pos >= len(tokens):
                raise LibertyError(f"Liberty ends after {name!r}")
            if tokens[pos] == ":":
                pos += 1
                if pos >= len(tokens):
                    raise LibertyError(f"Liberty ends after '{name} :'")
                attrs[name] = value(tokens[pos])
                pos += 1
                if pos < len(tokens) and tokens[pos] == ";":
                    pos += 1
            elif tokens[pos] == "(":
                pos += 1
                args = []
                while pos < len(tokens) and tokens[pos] != ")":
                    if tokens[pos] != ",":
                        args.append(value(tokens[pos]))
                    pos += 1
                if pos >= len(tokens):
                    raise LibertyError(f"Liberty: unclosed '(' after {name!r}")
                pos += 1
                if pos < len(tokens) and tokens[pos] == "{":
                    pos += 1
                    sub_attrs, sub_groups = group_body()
                    groups.append({"type": name, "args": args, "attrs": sub_attrs, "groups": sub_groups})
                else:
                    attrs.setdefault(name, args)
                    if pos < len(tokens) and tokens[pos] == ";":
                        pos += 1
            else:
                raise LibertyError(f"Liberty: unexpected {tokens[pos]!r} after {name!r}")
        if top:
            return attrs, groups
        raise LibertyError("Liberty: a group is not closed")

    attrs, groups = group_body(top=True)
    if len(groups) != 1 or groups[0]["type"] != "library":
        raise LibertyError("Liberty: not one library group")
    return groups[0]


INDEX_NAMES = ("index_1", "index_2", "index_3")
# the keys of an arc that timing_tables gives besides its tables
ARC_KEYS = ("pin", "related", "type", "sense", "indices")


def _name(group, what):
    """The one name of a cell or pin group."""
    args = group["args"]
    if len(args) != 1 or not args[0].strip():
        raise LibertyError(f"{what} with {'no name' if not any(a.strip() for a in args) else f'the names {args}'}")
    return args[0]


def _points(args, what):
    """An index's points, from its one quoted list."""
    if isinstance(args, str) or len(args) != 1:
        raise LibertyError(f"{what}: not one quoted list of points")
    try:
        points = [float(v) for v in args[0].split(",")]
    except ValueError:
        raise LibertyError(f"{what}: can't read the points {args[0]!r}") from None
    for point in points:
        if not math.isfinite(point):
            raise LibertyError(f"{what}: the point {point} is not finite")
    return points


def _templates(library, source):
    """{name: (variable count, {index name: points})} of the library's lu_table_templates."""
    templates = {}
    for group in library["groups"]:
        if group["type"] != "lu_table_template":
            continue
        name = _name(group, f"{source}: an lu_table_template")
        if name in templates:
            raise LibertyError(f"{source}: two lu_table_templates named {name}")
        what = f"{source}: lu_table_template {name}"
        attrs = group["attrs"]
        indices = {key: _points(attrs[key], f"{what} {key}") for key in INDEX_NAMES if key in attrs}
        count = max([n for n, key in enumerate(INDEX_NAMES, 1) if key in attrs or f"variable_{n}" in attrs],
                    default=0)
        templates[name] = (count, indices)
    return templates


def _indices(group, templates, what):
    """The index points of a table, from the template that it names and its own index_1, index_2 and index_3."""
    if len(group["args"]) != 1 or not group["args"][0].strip():
        raise LibertyError(f"{what}: the table names no one template")
    name = group["args"][0]
    if name == "scalar":
        count, indices = 0, {}
    elif name in templates:
        count, indices = templates[name][0], dict(templates[name][1])
    else:
        raise LibertyError(f"{what}: the table's template {name} is not an lu_table_template of the library")
    for key in INDEX_NAMES:
        if key in group["attrs"]:
            indices[key] = _points(group["attrs"][key], f"{what} {key}")
    count = max([count] + [n for n, key in enumerate(INDEX_NAMES, 1) if key in indices])
    for key in INDEX_NAMES[:count]:
        if key not in indices:
            raise LibertyError(f"{what}: no {key} in the table or its template {name}")
    return [indices[key] for key in INDEX_NAMES[:count]]


def _table(group, what="table"):
    rows = []
    values = group["attrs"].get("values", [])
    if isinstance(values, str):
        raise LibertyError(f"{what}: values is not a list of quoted rows")
    for i, row in enumerate(values):
        try:
            rows.append([float(v) for v in row.split(",")])
        except ValueError:
            raise LibertyError(f"{what}: can't read the row {row!r}") from None
        for j, value in enumerate(rows[-1]):
            if not math.isfinite(value):
                raise LibertyError(f"{what}: the value at row {i}, column {j} is {value}, not finite")
    if not rows:
        raise LibertyError(f"{what}: no values")
    return rows


def _check_shape(rows, indices, what):
    """A table's rows and values a row are what its indices ask: one value without an index, else one row of the
    last index's points for each point of the others."""
    want_rows = math.prod(len(index) for index in indices[:-1])
    want_cols = len(indices[-1]) if indices else 1
    sizes = " by ".join(str(len(index)) for index in indices) or "no index"
    if len(rows) != want_rows:
        raise LibertyError(f"{what}: {len(rows)} rows, not the {want_rows} of its indices ({sizes})")
    for i, row in enumerate(rows):
        if len(row) != want_cols:
            raise LibertyError(f"{what}: row {i} has {len(row)} values, not the {want_cols} of its indices ({sizes})")


def timing_tables(text, source="Liberty text"):
    """{cell: [{"pin", "related", "type", "sense", tables..., "indices"}]} from Liberty text.

    Each table is its rows of values; "indices" holds each table's index points, [index_1, index_2] for a table of
    two variables. source, a file name or a label, begins every error. A group without its name, a timing without
    its related_pin, a table whose template is not in the library, whose shape is not its indices' or with a value
    that is not finite is refused.
    """
    try:
        library = parse(text)
    except LibertyError as error:
        raise LibertyError(f"{source}: {error}") from None
    templates = _templates(library, source)
    found = {}
    for cell in library["groups"]:
        if cell["type"] != "cell":
            continue
        name = _name(cell, f"{source}: a cell")
        if name in found:
            raise LibertyError(f"{source}: two cells named {name}")
        arcs = []
        for pin in cell["groups"]:
            if pin["type"] != "pin":
                continue
            pin_name = _name(pin, f"{source}: cell {name}: a pin")
            for timing in pin["groups"]:
                if timing["type"] != "timing":
                    continue
                attrs = timing["attrs"]
                related = attrs.get("related_pin")
                if not isinstance(related, str) or not related.strip():
                    raise LibertyError(f"{source}: cell {name} pin {pin_name}: a timing with no related_pin")
                kind = attrs.get("timing_type", "combinational")
                arc = f"{source}: cell {name} {related}->{pin_name} {kind}"
                entry = {"pin": pin_name, "related": related, "type": kind, "sense": attrs.get("timing_sense"),
                         "indices": {}}
                for table in timing["groups"]:
                    what = f"{arc} {table['type']}"
                    if table["type"] in ARC_KEYS:
                        raise LibertyError(f"{what}: a group of this name is not read as a table")
                    if table["type"] in entry:
                        raise LibertyError(f"{arc}: two {table['type']} tables")
                    rows = _table(table, what)
                    indices = _indices(table, templates, what)
                    _check_shape(rows, indices, what)
                    entry[table["type"]] = rows
                    entry["indices"][table["type"]] = indices
                arcs.append(entry)
        found[name] = arcs
    return found
