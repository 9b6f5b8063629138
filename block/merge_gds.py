"""Merge the routed DEF with the cells' GDS into the block's GDS, with KLayout's LEF/DEF reader."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS numbers of the routing layers: drawing, pin and label
METALS = {
    "li1": (67, 20, 16, 5),
    "met1": (68, 20, 16, 5),
    "met2": (69, 20, 16, 5),
    "met3": (70, 20, 16, 5),
    "met4": (71, 20, 16, 5),
    "met5": (72, 20, 16, 5),
}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
BOUNDARY = (235, 4)


def layer_map_text():
    lines = [f"DIEAREA ALL {BOUNDARY[0]} {BOUNDARY[1]}"]
    for name, (layer, drawing, pin, label) in METALS.items():
        lines.append(f"{name} NET,SPNET,VIA,FILL {layer} {drawing}")
        lines.append(f"{name} PIN {layer} {pin}")
        lines.append(f"NAME {name}/PIN {layer} {label}")
    for name, (layer, datatype) in CUTS.items():
        lines.append(f"{name} NET,SPNET,VIA,FILL {layer} {datatype}")
    return "\n".join(lines) + "\n"


class MergeError(RuntimeError):
    pass


def def_tokens(path):
    tokens = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        tokens += [(token, number) for token in line.split("#", 1)[0].split()]
    return tokens


def def_sections(path):
    """{section: [statements]} for the DEF's counted sections, each statement a list of (token, line)."""
    tokens = def_tokens(path)
    sections = {}
    index = 0
    while index < len(tokens):
        word, number = tokens[index]
        if word not in ("VIAS", "COMPONENTS", "PINS", "SPECIALNETS", "NETS") or index + 2 >= len(tokens) \
                or tokens[index + 2][0] != ";":
            index += 1
            continue
        if word in sections:
            raise MergeError(f"{path}:{number}: a second {word} section")
        try:
            count = int(tokens[index + 1][0])
        except ValueError:
            raise MergeError(f"{path}:{number}: {word} has no count") from None
        statements = []
        index += 3
        while index < len(tokens) and tokens[index][0] != "END":
            end = next((at for at in range(index, len(tokens)) if tokens[at][0] == ";"), None)
            if tokens[index][0] != "-" or end is None:
                raise MergeError(f"{path}:{tokens[index][1]}: unparsed {word} statement at {tokens[index][0]}")
            statements.append(tokens[index:end])
            index = end + 1
        if index + 1 >= len(tokens) or tokens[index + 1][0] != word:
            raise MergeError(f"{path}:{number}: {word} section without its END {word}")
        if len(statements) != count:
            raise MergeError(f"{path}:{number}: {word} {count} lists {len(statements)}")
        sections[word] = statements
        index += 2
    return sections


def def_masters(path, sections):
    if "COMPONENTS" not in sections:
        raise MergeError(f"{path}: no COMPONENTS section")
    masters = {}
    for statement in sections["COMPONENTS"]:
        if len(statement) < 3:
            raise MergeError(f"{path}:{statement[0][1]}: component without a master")
        masters.setdefault(statement[2][0], []).append(statement[1][0])
    return masters


def def_vias(sections):
    """({via defined in the DEF}, {via used by a net or pin: first line})."""
    defined = {statement[1][0] for statement in sections.get("VIAS", []) if len(statement) > 1}
    used = {}
    for word in ("PINS", "SPECIALNETS", "NETS"):
        for statement in sections.get(word, []):
            words = [token for token, _ in statement]
            opening = 0
            for at, token in enumerate(words):
                if token == "(":
                    opening = at
                    continue
                if token == "VIA" and words[at - 1] == "+":
                    after = at + 1
                elif token == ")" and words[opening - 1] not in ("PLACED", "FIXED", "COVER"):
                    # a path's point may be followed by a via, a placed pin's point by its orientation
                    after = at + 1
                else:
                    continue
                if after < len(words) and words[after] == "MASK":
                    after += 2
                if after < len(words) and words[after] not in ("(", "NEW", "+", "RECT", "VIRTUAL"):
                    used.setdefault(words[after], statement[after][1])
    return defined, used


def lef_names(path, pattern):
    text = "\n".join(line.split("#", 1)[0] for line in Path(path).read_text(errors="replace").splitlines())
    return re.findall(pattern, text, re.MULTILINE)


def gds_cells(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MergeError(f"{path}: not readable as GDS ({error})") from None
    return [cell.name for cell in layout.each_cell()]


def check_paths(def_path, lefs, gds_files, out, work):
    out, work = Path(out), Path(work)
    if out.is_dir():
        raise MergeError(f"{out}: is a folder, not a GDS file")
    if not out.parent.is_dir():
        raise MergeError(f"{out}: no folder {out.parent}")
    if work.exists() and not work.is_dir():
        raise MergeError(f"{work}: is a file, not a work folder")
    seen = set()
    for path in [def_path, *lefs, *gds_files]:
        path = Path(path)
        if out.exists() and path.exists() and os.path.samefile(out, path):
            raise MergeError(f"{out}: is the input {path}")
        if path.resolve() in seen:
            raise MergeError(f"{path}: given twice")
        seen.add(path.resolve())


def check_inputs(def_path, lefs, gds_files):
    """The DEF's masters each with exactly one LEF macro and one GDS, and its vias all defined."""
    for path in [def_path, *lefs, *gds_files]:
        if not Path(path).is_file():
            raise MergeError(f"{path}: no such file")

    layers = set()
    for path in lefs:
        layers |= set(lef_names(path, r"^\s*LAYER\s+(\S+)\s*$"))
    missing = [name for name in [*METALS, *CUTS] if name not in layers]
    if missing:
        raise MergeError(f"no technology LEF among the LEFs: no layer {', '.join(missing)}")

    sections = def_sections(def_path)
    masters = def_masters(def_path, sections)
    macros = {}
    for path in lefs:
        for name in lef_names(path, r"^\s*MACRO\s+(\S+)"):
            macros.setdefault(name, []).append(str(path))
    sources = {}
    for path in gds_files:
        for name in gds_cells(path):
            sources.setdefault(name, []).append(str(path))
    for name, paths in sorted(sources.items()):
        if len(paths) > 1:
            raise MergeError(f"cell {name} is in {' and '.join(paths)}")
    for name, instances in sorted(masters.items()):
        if name not in macros:
            raise MergeError(f"{def_path}: no LEF macro for {name}, the master of {instances[0]}")
        if len(macros[name]) > 1:
            raise MergeError(f"{def_path}: {name} has a LEF macro in {' and '.join(macros[name])}")
        if name not in sources:
            raise MergeError(f"{def_path}: no GDS for {name}, the master of {instances[0]}")

    defined, used = def_vias(sections)
    for path in lefs:
        defined |= set(lef_names(path, r"^\s*VIA\s+(\S+)(?:\s+DEFAULT)?\s*$"))
    undefined = sorted(name for name in used if name not in defined)
    if undefined:
        raise MergeError(f"{def_path}: vias defined in no LEF and not in the DEF: "
                         + ", ".join(f"{name} (line {used[name]})" for name in undefined))
    return sorted(masters)


def merge(def_path, lefs, gds_files, top, out, work):
    # an output that names an input is refused before any stale output is removed
    check_paths(def_path, lefs, gds_files, out, work)
    out = Path(out)
    out.unlink(missing_ok=True)
    used = check_inputs(def_path, lefs, gds_files)

    # every cell of the block comes from its own GDS; no LEF geometry stands in for one
    cells = db.Layout()
    for path in gds_files:
        cells.read(str(path))

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    layer_map = work / "layers.map"
    layer_map.write_text(layer_map_text())
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.map_file = str(layer_map.resolve())
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1 or tops[0].name != top:
        raise MergeError(f"{def_path}: top cells {[cell.name for cell in tops]}, not {top} alone")
    for name in used:
        cell = layout.cell(name)
        if cell is None or cell.is_empty() or cell.bbox().empty():
            raise MergeError(f"{def_path}: cell {name} came out empty")

    partial = out.with_name(f".partial.{out.name}")
    layout.write(str(partial))
    os.replace(partial, out)
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/merge_gds.py")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the site and cells")
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", required=True)
    args = parser.parse_args(argv)
    try:
        used = merge(args.def_path, args.lef, args.gds, args.top, args.out, args.work)
    except OSError as error:
        print(f"merge_gds: {error.filename or args.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    except (MergeError, RuntimeError) as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 1
    print(f"merge_gds: {args.out} with {len(used)} cells: {', '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
