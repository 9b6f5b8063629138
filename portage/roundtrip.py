"""Round trip of a cell layout through Magic and comparison of the two GDS files."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

MAGIC_TIMEOUT_S = 120
PIN_DATATYPE = 16
DBU_UM = 0.001

FINISHED_MARKER = "portage-roundtrip: gds written"

# magic prints these on stderr for a clean load; anything else there is an error
MAGIC_NOTICES = (
    re.compile(r'^"[^"]+" has a zero timestamp; it should be written out$'),
    re.compile(r"^to establish a correct timestamp\.$"),
    re.compile(r"^WARNING: RLIMIT_NOFILE is above \d+"),
    # printed for every MASKHINTS property, the kit's own cells included, while the hints still reach the GDS
    re.compile(r"^Mask-hint property number of values is not divisible by four\.  Truncated\.$"),
)

MAGIC_STDOUT_ERRORS = re.compile(r"\berror\b|^Creating new cell$", re.IGNORECASE)

Key = tuple[int, int]
Label = tuple[int, int, str, int, int]
Box = tuple[int, int, int, int]


class RoundTripError(RuntimeError):
    pass


# magic run

def _tcl_word(text: str) -> str:
    return re.sub(r'([\s;"$\[\]{}\\])', r"\\\1", text)


def _magic_problems(cell: str, stdout: str, stderr: str) -> list[str]:
    problems = []

    for line in stderr.splitlines():
        line = line.strip()
        if line and not any(notice.search(line) for notice in MAGIC_NOTICES):
            problems.append(line)

    for line in stdout.splitlines():
        if MAGIC_STDOUT_ERRORS.search(line.strip()):
            problems.append(line.strip())

    if not any(line.startswith(f"Cell {cell} read from path") for line in stdout.splitlines()):
        problems.append(f"no line says that cell {cell} was read")
    if FINISHED_MARKER not in stdout.splitlines():
        problems.append("script stopped before the gds write finished")

    return problems


def magic_write_gds(mag_path: Path, out_dir: Path) -> Path:
    mag_path = Path(mag_path).absolute()
    out_dir = Path(out_dir).absolute()
    cell = mag_path.stem
    gds_path = out_dir / f"{cell}.gds"
    log_path = out_dir / f"{cell}.magic.log"
    script_path = out_dir / f"{cell}.magic.tcl"

    # a run that stops early must not leave an earlier run's gds to be read
    for stale in (gds_path, log_path):
        stale.unlink(missing_ok=True)

    # tools and inputs
    magic = shutil.which("magic")
    if magic is None:
        raise RoundTripError(f"{cell}: magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RoundTripError(f"{cell}: PDK_ROOT is not set")
    magicrc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        raise RoundTripError(f"{cell}: magic startup file {magicrc} is missing")
    if not mag_path.is_file():
        raise RoundTripError(f"{cell}: layout {mag_path} is missing")

    # script
    out_dir.mkdir(parents=True, exist_ok=True)
    script_path.write_text(
        f"addpath {_tcl_word(str(mag_path.parent))}\n"
        f"load {_tcl_word(str(mag_path.with_suffix('')))}\n"
        "cif ostyle gdsii\n"
        f"gds write {_tcl_word(str(gds_path))}\n"
        f'puts stdout "{FINISHED_MARKER}"\n'
        "quit -noprompt\n"
    )

    # run
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), script_path.name]
    process = subprocess.Popen(
        command,
        cwd=out_dir,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE,
        start_new_session=True,
    )
    timed_out = False
    try:
        stdout_bytes, stderr_bytes = process.communicate(timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        # kill the process group so nothing started by the launcher script outlives the time-out
        timed_out = True
        os.killpg(process.pid, signal.SIGKILL)
        stdout_bytes, stderr_bytes = process.communicate()
    stdout = stdout_bytes.decode(errors="replace")
    stderr = stderr_bytes.decode(errors="replace")
    log_path.write_text(f"{stdout}\n--- stderr ---\n{stderr}")

    # verdict
    if timed_out:
        raise RoundTripError(f"{cell}: magic did not finish within {MAGIC_TIMEOUT_S} s; log {log_path}")
    if process.returncode != 0:
        raise RoundTripError(f"{cell}: magic exited with status {process.returncode}; log {log_path}")
    problems = _magic_problems(cell, stdout, stderr)
    if problems:
        shown = " | ".join(problem[:120] for problem in problems[:5])
        raise RoundTripError(f"{cell}: magic reported: {shown}; log {log_path}")
    if not gds_path.is_file():
        raise RoundTripError(f"{cell}: magic wrote no gds {gds_path}; log {log_path}")
    layout = read_gds(gds_path)
    top_name = layout.top_cell().name
    if top_name != cell:
        raise RoundTripError(f"{cell}: magic gds {gds_path} has top cell {top_name}")

    return gds_path


# gds reading

def read_gds(path: Path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise RoundTripError(f"{path}: file is missing")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RoundTripError(f"{path}: cannot read: {error}") from error

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RoundTripError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout


def _layer_indexes(layout: db.Layout) -> dict[Key, list[int]]:
    indexes: dict[Key, list[int]] = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        indexes.setdefault((info.layer, info.datatype), []).append(index)
    return indexes


def _regions(layout: db.Layout) -> dict[Key, db.Region]:
    top = layout.top_cell()
    regions = {}
    for key, indexes in _layer_indexes(layout).items():
        region = db.Region()
        for index in indexes:
            region.insert(db.Region(top.begin_shapes_rec(index)))
        if not region.is_empty():
            regions[key] = region
    return regions


def _check_dbu(path: Path, layout: db.Layout) -> None:
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise RoundTripError(f"{path}: database unit is {layout.dbu} um, expected {DBU_UM} um")


# comparisons

def xor_layers(gds_a: Path, gds_b: Path) -> dict[Key, int]:
    layout_a = read_gds(gds_a)
    layout_b = read_gds(gds_b)
    _check_dbu(gds_a, layout_a)
    _check_dbu(gds_b, layout_b)

    regions_a = _regions(layout_a)
    regions_b = _regions(layout_b)
    areas = {}
    for key in sorted(set(regions_a) | set(regions_b)):
        region_a = regions_a.get(key, db.Region())
        region_b = regions_b.get(key, db.Region())
        area = (region_a ^ region_b).merged().area()
        if area:
            areas[key] = area
    return areas


def labels(gds: Path) -> set[Label]:
    layout = read_gds(gds)
    top = layout.top_cell()
    found = set()
    for (layer, datatype), indexes in _layer_indexes(layout).items():
        for index in indexes:
            shapes = top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            for item in shapes.each():
                text = item.shape().text.transformed(item.trans())
                found.add((layer, datatype, text.string, text.x, text.y))
    return found


def pin_boxes(gds: Path) -> dict[Key, list[Box]]:
    layout = read_gds(gds)
    boxes = {}
    for key, region in _regions(layout).items():
        if key[1] != PIN_DATATYPE:
            continue
        found = []
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                if not piece.is_box():
                    raise RoundTripError(f"{gds}: pin shape {piece} on {key[0]}/{key[1]} is not a box")
                box = piece.bbox()
                found.append((box.left, box.bottom, box.right, box.top))
        boxes[key] = sorted(found)
    return boxes


@dataclass
class Comparison:
    xor: dict[Key, int]
    only_first_labels: set[Label]
    only_second_labels: set[Label]
    pin_differences: dict[Key, tuple[list[Box], list[Box]]]
    first_name: str = field(default="first")
    second_name: str = field(default="second")

    @property
    def ok(self) -> bool:
        return not (self.xor or self.only_first_labels or self.only_second_labels or self.pin_differences)

    def report(self) -> str:
        lines = []
        for (layer, datatype), area in sorted(self.xor.items()):
            lines.append(f"xor {layer}/{datatype}: {area} nm^2 differ")
        for name, found in ((self.first_name, self.only_first_labels), (self.second_name, self.only_second_labels)):
            for layer, datatype, text, x, y in sorted(found):
                lines.append(f"label {text!r} on {layer}/{datatype} at ({x}, {y}) only in {name}")
        for (layer, datatype), (only_first, only_second) in sorted(self.pin_differences.items()):
            for name, boxes in ((self.first_name, only_first), (self.second_name, only_second)):
                for box in boxes:
                    lines.append(f"pin box {layer}/{datatype} {box} only in {name}")
        return "\n".join(lines)


def top_name(gds: Path) -> str:
    layout = read_gds(gds)
    return layout.top_cell().name


def compare(ours: Path, magic: Path, cell: str | None = None) -> Comparison:
    """Both files' top cells must be the same cell, and `cell` where it is given."""
    names = {gds: top_name(gds) for gds in (ours, magic)}
    for gds, name in names.items():
        if cell is not None and name != cell:
            raise RoundTripError(f"{gds}: top cell is {name}, not {cell}")
    if names[ours] != names[magic]:
        raise RoundTripError(f"{ours}: top cell is {names[ours]}, while {magic} has {names[magic]}")
    areas = xor_layers(ours, magic)

    labels_ours = labels(ours)
    labels_magic = labels(magic)

    pins_ours = pin_boxes(ours)
    pins_magic = pin_boxes(magic)
    pin_differences = {}
    for key in sorted(set(pins_ours) | set(pins_magic)):
        boxes_ours = pins_ours.get(key, [])
        boxes_magic = pins_magic.get(key, [])
        if boxes_ours != boxes_magic:
            pin_differences[key] = (
                sorted(set(boxes_ours) - set(boxes_magic)),
                sorted(set(boxes_magic) - set(boxes_ours)),
            )

    return Comparison(
        xor=areas,
        only_first_labels=labels_ours - labels_magic,
        only_second_labels=labels_magic - labels_ours,
        pin_differences=pin_differences,
        first_name=str(ours),
        second_name=str(magic),
    )


# command line

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m portage.roundtrip",
        description="Write a cell's GDS with Magic and compare it with the project's GDS.",
    )
    parser.add_argument("--mag", type=Path, required=True, help="Magic layout of the cell")
    parser.add_argument("--gds", type=Path, required=True, help="project GDS of the cell")
    parser.add_argument("--work", type=Path, required=True, help="folder for Magic's script, log and GDS")
    arguments = parser.parse_args(argv)

    try:
        magic_gds = magic_write_gds(arguments.mag, arguments.work)
        comparison = compare(arguments.gds, magic_gds, arguments.mag.stem)
    except RoundTripError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if comparison.ok:
        print(f"{arguments.mag.stem}: round trip equal")
        return 0
    print(comparison.report())
    return 1


if __name__ == "__main__":
    sys.exit(main())
