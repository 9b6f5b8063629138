"""Liberty files through jinja2, and a reader of their tables for the Verilog delays."""

import math
import re
from pathlib import Path

import jinja2

from portage.char import cellspec

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).resolve().parent.parent / "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(ValueError):
    pass


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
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


def _rows(table):
    lines = ['                        "' + ", ".join(number(v) for v in row) + '"' for row in table]
    return ", \\\n".join(lines)


def _area(lef_path, cell):
    text = Path(lef_path).read_text() if Path(lef_path).exists() else None
    if text is None:
        raise LibertyError(f"{cell}: no LEF {lef_path} to take the area from")
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise LibertyError(f"{lef_path}: no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def library_text(name, corner, cells, lef_dir):
    slews = check_index(cellspec.SLEWS_NS, cellspec.SLEW_LIMIT_NS, "input slew index")
    templates, rendered = [], []
    for cell in cells:
        entry = {"name": cell["name"], "kind": cell["kind"], "area": number(_area(Path(lef_dir) / f"{cell['name']}.lef",
                                                                                    cell["name"])),
                 "cell_leakage": number(cell["cell_leakage"]),
                 "leakage": [{"when": item["when"], "value": number(item["value"])} for item in cell["leakage"]],
                 "pins": []}
        if any(pin.get("timings") for pin in cell["pins"]):
            loads = check_index(cell["loads"], cellspec.LOAD_LIMIT_PF, f"{cell['name']} load index")
            entry["template"] = f"delay_{cell['name']}"
            entry["power_template"] = f"power_{cell['name']}"
            templates.append({"name": entry["template"], "power": entry["power_template"],
                              "loads": ", ".join(number(v) for v in loads)})
        for pin in cell["pins"]:
            item = {"name": pin["name"], "direction": pin["direction"], "cap": None, "timings": [], "powers": [],
                    "function": pin.get("function"), "three_state": pin.get("three_state"),
                    "max_cap": number(pin["max_cap"]) if pin.get("max_cap") else None}
            if pin.get("cap") is not None:
                for key in ("cap", "rise_cap", "fall_cap"):
                    if not pin[key] > 0:
                        raise LibertyError(f"{cell['name']} pin {pin['name']}: {key} {pin[key]} is not above 0")
                    item[key] = number(pin[key])
            for timing in pin.get("timings", []):
                shape = (len(slews), len(cell["loads"]))
                present = [t for t in DELAY_TABLES + POWER_TABLES if t in timing["tables"]]
                if "cell_rise" not in present or "cell_fall" not in present:
                    raise LibertyError(f"{cell['name']} {timing['related']}->{pin['name']}: no cell_rise and cell_fall")
                for table in present:
                    values = timing["tables"][table]
                    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
                        raise LibertyError(f"{cell['name']} {timing['related']}->{pin['name']} {table}: "
                                           f"{[len(row) for row in values]} values a row, not {shape[0]} rows "
                                           f"of {shape[1]}")
                item["timings"].append({"related": timing["related"], "type": timing["type"], "sense": timing["sense"],
                                        "delay_tables": [{"name": t, "rows": _rows(timing["tables"][t])}
                                                         for t in DELAY_TABLES if t in present]})
                if all(t in present for t in POWER_TABLES):
                    item["powers"].append({"related": timing["related"],
                                           "tables": [{"name": t, "rows": _rows(timing["tables"][t])}
                                                      for t in POWER_TABLES]})
            entry["pins"].append(item)
        rendered.append(entry)
    return TEMPLATES.get_template("library.lib.j2").render(
        name=name, corner={"name": corner.name, "vdd": number(corner.vdd), "temp": number(corner.temp)},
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


def _table(group):
    rows = []
    for row in group["attrs"].get("values", []):
        try:
            rows.append([float(v) for v in row.split(",")])
        except ValueError:
            raise LibertyError(f"table {group['type']}: can't read the row {row!r}") from None
    if not rows:
        raise LibertyError(f"table {group['type']}: no values")
    return rows


def timing_tables(text):
    """{cell: [{"pin", "related", "type", "sense", tables...}]} from Liberty text."""
    library = parse(text)
    found = {}
    for cell in library["groups"]:
        if cell["type"] != "cell":
            continue
        arcs = []
        for pin in cell["groups"]:
            if pin["type"] != "pin":
                continue
            for timing in pin["groups"]:
                if timing["type"] != "timing":
                    continue
                entry = {"pin": pin["args"][0], "related": timing["attrs"].get("related_pin"),
                         "type": timing["attrs"].get("timing_type", "combinational"),
                         "sense": timing["attrs"].get("timing_sense")}
                for table in timing["groups"]:
                    entry[table["type"]] = _table(table)
                arcs.append(entry)
        found[cell["args"][0]] = arcs
    return found
