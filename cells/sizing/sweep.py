"""Sizing sweep of the central cells on the energy bench's stimulus and loads, each point beside its kit cell in the
same ngspice run, and the choice of the least own energy inside the delay and area bounds.

    python -m cells.sizing.sweep run WORK [--grids inv_4 mux2_4 ...] [--workers N]
    python -m cells.sizing.sweep choose WORK/inv_4.csv
    python -m cells.sizing.sweep bench WORK --cell inv_4 --netlist build/extracted/portage_inv_4.spice
"""

import argparse
import csv
import itertools
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cells.sizing import circuits, drive
from portage import spice, workfolder
from portage.energy import (PAIRS, EnergyError, Figures, check_end, check_windows, deck_windows, pair_figures,
                            raise_first_fault, scan_log, seconds)

ROOT = circuits.ROOT
BENCH = ROOT / "benches" / "energy.sp"
# the kit cells as the energy bench's own run extracted them (signoff sim signoff/portage.toml energy)
KIT_NETLISTS = ROOT / "build" / "signoff" / "portage.sim.energy" / "netlists"
KIT_LIBERTY = drive.KIT_LIBRARY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"
EDGE_CELL = "sky130_fd_sc_hd__inv_2"

AREA_BOUND = 1.25
DELAY_BOUND = 1.0
DRIVE_BOUND = drive.DRIVE_BOUND
GUARD_SECONDS = 1800
# the lines of signoff's own .spiceinit, so that a point at the current sizes prints the bench's figures
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

PAIR = {pair.cell: pair for pair in PAIRS}
# every statement of a pair in the bench names the pair by one of these
PAIR_WORDS = {"inv_4": ("inv",), "mux2_4": ("mux",), "ebufn_8": ("buf", "bus", "leak")}

FIGURES = ("own_ratio", "delay_ratio", "rise_ratio", "fall_ratio", "drive_ratio", "toggle_ratio", "leakage_ratio",
           "energy_fj", "kit_energy_fj", "delay_ps", "kit_delay_ps", "leakage_pa")
COLUMNS = ("point", "corner", "status", *FIGURES, "sites", "area_um2", "kit_area_um2", "fit", "sizes", "reason")
REQUIRED = ("own_ratio", "delay_ratio")


class SweepError(RuntimeError):
    pass


# grids: the points of each sweep, fixed here

def product(base, **axes):
    """Every combination of the axes, each given as a list of values or of tuples of values for several keys."""
    names, values = zip(*axes.items())
    points = []
    for combination in itertools.product(*values):
        sizes = dict(base)
        for name, value in zip(names, combination):
            keys = name.split("__")
            sizes.update(zip(keys, value if len(keys) > 1 else (value,)))
        points.append(sizes)
    return points


CURRENT = {
    "inv_4": {"n": 1.3, "p": 2.0, "fingers": 2},
    "mux2_4": {"sel_n": 0.42, "sel_p": 0.42, "tg_n": 0.42, "tg_p": 0.42, "res_n": 0.55, "res_p": 0.42,
               "out_n": 1.15, "out_p": 1.5, "fingers": 2},
    "ebufn_8": {"en_n": 0.42, "en_p": 0.42, "nand_n": 0.55, "nand_p": 0.42, "nor_n": 0.42, "nor_p": 0.84,
                "out_n": 1.5, "out_p": 1.45, "fingers": 2, "length": 0.15, "p_length": 0.15, "stacked": False},
}

# NAND (series nfets, parallel pfets) and NOR (parallel nfets, series pfets) of ebufn_8, from weak to strong
LOGIC = [(0.42, 0.42, 0.42, 0.65), (0.42, 0.42, 0.42, 0.84), (0.55, 0.42, 0.42, 0.84), (0.7, 0.55, 0.55, 1.0)]

GRIDS = {
    "inv_4": [
        *product({"fingers": 2}, n=[0.7, 0.85, 1.0, 1.15, 1.3], p=[1.0, 1.25, 1.5, 1.75, 2.0]),
        *product({"fingers": 1}, n=[1.3, 1.7], p=[2.0, 2.5]),
        # finer, where the drive at the kit's largest load reaches its bound
        *product({"fingers": 2}, n=[1.05, 1.1], p=[1.25, 1.35, 1.5]),
    ],
    # inside the ranges of the 7-site floorplan: MNT and MNB share 0.985 um of the n band, MPT and MPB 1.25 um of
    # the p band, and the generator draws two output fingers a side; one finger is the 9-site rule's
    "mux2_4": [
        *product(CURRENT["mux2_4"], tg_n__tg_p=[(0.42, 0.42), (0.42, 0.55), (0.42, 0.7)],
                 res_n__res_p=[(0.42, 0.42), (0.55, 0.42), (0.565, 0.42), (0.55, 0.55)],
                 out_n__out_p=[(0.5, 0.65), (0.65, 0.85), (0.8, 1.05), (0.95, 1.25), (1.0, 1.3), (1.05, 1.35),
                               (1.15, 1.5)]),
        *product(CURRENT["mux2_4"], sel_n__sel_p=[(0.55, 0.55), (0.42, 0.55)]),
        *product(CURRENT["mux2_4"], out_n__out_p__fingers=[(1.6, 2.1, 1)]),
    ],
    "ebufn_8": [
        *product(CURRENT["ebufn_8"], nand_n__nand_p__nor_n__nor_p=LOGIC,
                 out_n__out_p=[(1.05, 1.0), (1.2, 1.15), (1.35, 1.3), (1.5, 1.45)]),
        *product(CURRENT["ebufn_8"], en_n__en_p=[(0.55, 0.55)]),
    ],
    # output length and a stacked output stage, with the widths and fingers that each needs for the drive
    "ebufn_8_length": [
        CURRENT["ebufn_8"],
        *product(CURRENT["ebufn_8"], length__p_length=[(0.18, 0.18)],
                 out_n__out_p__fingers=[(1.5, 1.45, 2), (1.6, 1.7, 2), (1.2, 1.2, 3)]),
        *product(CURRENT["ebufn_8"], length__p_length=[(0.25, 0.25)], nand_n__nand_p__nor_n__nor_p=LOGIC[2:],
                 out_n__out_p__fingers=[(1.35, 1.3, 3), (1.5, 1.45, 3), (1.5, 1.45, 4)]),
        *product(CURRENT["ebufn_8"], stacked=[True], nand_n__nand_p__nor_n__nor_p=LOGIC[2:],
                 out_n__out_p__fingers=[(1.5, 1.45, 3), (1.5, 1.45, 4), (1.6, 1.7, 4)]),
        # the pfets leak most with the bus at 0, so only they are lengthened
        *product(CURRENT["ebufn_8"], p_length=[0.18], nand_n__nand_p__nor_n__nor_p=LOGIC[2:],
                 out_n__out_p__fingers=[(1.5, 1.7, 2), (1.0, 1.35, 3)]),
        *product(CURRENT["ebufn_8"], p_length=[0.18], nand_n__nand_p__nor_n__nor_p=LOGIC[1:3],
                 out_n__out_p__fingers=[(1.2, 1.35, 2), (1.35, 1.5, 2), (1.5, 1.35, 2), (1.5, 1.5, 2)]),
        *product(CURRENT["ebufn_8"], p_length=[0.25], nand_n__nand_p__nor_n__nor_p=LOGIC[2:],
                 out_n__out_p__fingers=[(1.0, 1.45, 3), (1.0, 1.6, 3), (0.75, 1.35, 4)]),
    ],
}
# the sizes that set the variants of a study, each chosen on its own
VARIANTS = {"ebufn_8_length": ("length", "p_length", "stacked")}
GRID_CELL = {"inv_4": "inv_4", "mux2_4": "mux2_4", "ebufn_8": "ebufn_8", "ebufn_8_length": "ebufn_8"}


@dataclass(frozen=True)
class Point:
    name: str
    cell: str
    sizes: dict = field(hash=False)

    def circuit(self):
        return circuits.CIRCUITS[self.cell](self.sizes)


def points(grid):
    cell = GRID_CELL[grid]
    width = len(str(len(GRIDS[grid])))
    return [Point(f"{grid}.{index:0{width}d}", cell, sizes) for index, sizes in enumerate(GRIDS[grid], 1)]


def sizes_text(sizes):
    return " ".join(f"{key}={value}" for key, value in sizes.items())


def sizes_of(text, where):
    """The sizes of a point from their text in a table."""
    sizes = {}
    for word in text.split():
        key, _, value = word.partition("=")
        if not key or not value:
            raise SweepError(f"{where}: can't read the size {word!r}")
        if value in ("True", "False"):
            sizes[key] = value == "True"
            continue
        try:
            sizes[key] = int(value) if value.isdigit() else float(value)
        except ValueError:
            raise SweepError(f"{where}: size {key} reads {value!r}") from None
    return sizes


# the bench's statements for one pair

def pair_deck(bench_text, cell, source=BENCH):
    """The bench's subcircuits and every statement outside them that names this pair or none, in order."""
    statements = []
    for number, line in enumerate(bench_text.splitlines(), 1):
        stripped = line.strip()
        # the first line is the deck's title
        if number == 1 or not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise SweepError(f"{source}:{number}: a continuation line with nothing to continue")
            statements[-1] = (statements[-1][0], f"{statements[-1][1]} {stripped[1:].strip()}")
            continue
        statements.append((number, stripped))

    kept, block = [], None
    for number, statement in statements:
        word = statement.split()[0].lower()
        if word == ".subckt":
            if block is not None:
                raise SweepError(f"{source}:{number}: .subckt inside another")
            block = []
        if block is not None:
            block.append(statement)
            if word == ".ends":
                kept += block
                block = None
            continue
        if word == ".end":
            continue
        # the supply comes from the corner
        if word == ".param" and statement.lower().replace(" ", "").startswith(".paramvdd="):
            continue
        lowered = statement.lower()
        owners = [name for name, words in PAIR_WORDS.items() if any(part in lowered for part in words)]
        if len(owners) > 1:
            raise SweepError(f"{source}:{number}: the statement names the pairs {' and '.join(owners)}: {statement}")
        if not owners or owners == [cell]:
            kept.append(statement)
    if block is not None:
        raise SweepError(f"{source}: a .subckt is not closed")
    for name in (f"portage_{cell}", f"{KIT_PREFIX}{cell}"):
        if not any(name in statement.split() for statement in kept):
            raise SweepError(f"{source}: no instance of {name} in the statements of the {cell} pair")
    return shorten(kept, cell, source)


def shorten(statements, cell, source):
    """The transient stopped where the pair's last window ends. The step stays the bench's, and nothing before
    the stop depends on what comes after it, so the figures are those of the whole run."""
    try:
        windows = deck_windows("\n".join(statements), cell)
    except EnergyError as error:
        raise SweepError(f"{source}: {error}") from None
    transients = [index for index, statement in enumerate(statements) if statement.lower().startswith(".tran")]
    if len(transients) != 1:
        raise SweepError(f"{source}: {len(transients)} .tran lines in the statements of the {cell} pair, not one")
    words = statements[transients[0]].split()
    stop = seconds(words[2]) if len(words) == 3 else None
    last = max((end for _, end in windows.values()), default=None)
    if stop is None or last is None or last > stop:
        raise SweepError(f"{source}: can't read the run's stop or the {cell} pair's windows from "
                         f"'{statements[transients[0]]}'")
    statements = list(statements)
    statements[transients[0]] = f".tran {words[1]} {last * 1e9:g}n"
    return statements


def deck(cell, corner, own, kit, bench_text, title):
    lines = [
        title,
        f".lib {spice.MODELS} {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {Path(kit) / f'{EDGE_CELL}.spice'}",
        f".include {Path(kit) / f'{KIT_PREFIX}{cell}.spice'}",
        f".include {own}",
        *pair_deck(bench_text, cell),
        ".end",
        "",
    ]
    return "\n".join(lines)


# one run and its figures

def figures(text, deck_text, cell, corner):
    """The bench's figures of one pair from a run's log, with each delay edge's ratio; any fault raises."""
    log = scan_log(text)
    if None in log.faults:
        raise EnergyError(f"{corner}: {log.faults[None]}")
    check_end(log, corner)
    check_windows(log, deck_windows(deck_text, corner), corner)
    table = Figures(log, corner)
    pair = PAIR[cell]
    values = pair_figures(table, pair)
    edges = {}
    for edge in ("rise", "fall"):
        own, kit = (table.positive(table.raw(f"t{edge}_{pair.key}_{side}", cell, f"{edge} delay"), cell,
                                   f"{edge} delay ({side})") for side in ("own", "kit"))
        edges[f"{edge}_ratio"] = own / kit
    raise_first_fault(log, corner)
    out = {
        "own_ratio": values[f"{cell}_own_ratio"],
        "delay_ratio": values[f"{cell}_delay_ratio"],
        **edges,
        "energy_fj": values[f"{cell}_energy_fj"],
        "kit_energy_fj": values[f"{cell}_kit_energy_fj"],
        "delay_ps": values[f"{cell}_delay_ps"],
        "kit_delay_ps": values[f"{cell}_kit_delay_ps"],
    }
    if pair.toggle:
        out["toggle_ratio"] = values[f"{cell}_{pair.toggle}_ratio"]
    if pair.leakage:
        out["leakage_ratio"] = values[f"{cell}_off_leakage_ratio"]
        out["leakage_pa"] = values[f"{cell}_off_leakage_pa"]
    return out


@dataclass
class Job:
    point: Point
    corner: spice.Corner
    folder: Path
    netlist: str            # the own cell's netlist text
    drive: list = None      # [(arc, KitPoint)]: the drive at the kit's largest load is run as well
    status: str = "failed"
    values: dict = field(default_factory=dict)
    reason: str = ""
    seconds: float = 0.0


def execute(job, kit, bench_text):
    """Run one point at one corner in its own folder; a failure is recorded on the job, never raised."""
    try:
        with workfolder.owned(job.folder, SweepError) as folder:
            for stale in ("run.sp", "run.log", "own.spice"):
                (folder / stale).unlink(missing_ok=True)
            (folder / "own.spice").write_text(job.netlist)
            (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
            title = f"sizing sweep of portage_{job.point.cell}, point {job.point.name}, at {job.corner.name}"
            deck_text = deck(job.point.cell, job.corner, "own.spice", kit, bench_text, title)
            (folder / "run.sp").write_text(deck_text)
            started = time.monotonic()
            with open(folder / "run.log", "w+", errors="replace") as log:
                try:
                    status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                            timeout=GUARD_SECONDS).returncode
                except subprocess.TimeoutExpired:
                    raise SweepError(f"ngspice ran past {GUARD_SECONDS} s") from None
                except FileNotFoundError:
                    raise SweepError("ngspice is not on PATH") from None
                log.seek(0)
                text = log.read()
            if status != 0:
                raise SweepError(f"ngspice exited {status}")
            values = figures(text, deck_text, job.point.cell, job.corner.name)
            if job.drive:
                values["drive_ratio"] = drive.own_ratio(job.point.cell, job.corner, job.drive, folder / "own.spice",
                                                        folder / "drive")
            job.seconds = time.monotonic() - started
            job.values = values
            job.status = "ok"
    except (SweepError, EnergyError, drive.DriveError, OSError) as error:
        job.status = "failed"
        job.reason = f"{error} (see {job.folder / 'run.log'})"
    return job


def workers(requested=None):
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, requested or cores))


def run_jobs(jobs, kit, bench_text, count):
    folders = [job.folder.resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise SweepError("two runs share a folder")
    with ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(lambda job: execute(job, kit, bench_text), jobs))


def kit_area(cell, liberty=KIT_LIBERTY):
    """The kit cell's area in um2, from its Liberty."""
    from portage.energy_report import ReportError, _cell_text, liberty_text
    from portage.char.liberty import LibertyError, parse
    name = f"{KIT_PREFIX}{cell}"
    try:
        library = parse(_cell_text(liberty_text(liberty), name, liberty))
        group = next(group for group in library["groups"] if group["type"] == "cell")
        area = float(group["attrs"]["area"])
    except (OSError, ReportError, LibertyError, KeyError, StopIteration, ValueError) as error:
        raise SweepError(f"{liberty}: no area for {name}: {error}") from None
    if not (math.isfinite(area) and area > 0):
        raise SweepError(f"{liberty}: {name} has the area {area}")
    return area


def check_kit(kit, cell):
    for name in (EDGE_CELL, f"{KIT_PREFIX}{cell}"):
        path = Path(kit) / f"{name}.spice"
        if not path.is_file():
            raise SweepError(f"{path}: no extracted netlist of {name}; run "
                             f"'signoff sim signoff/portage.toml energy' first, or give --kit")


# the table

def row_of(job, kit_area_um2, circuit):
    row = {name: "" for name in COLUMNS}
    row.update(point=job.point.name, corner=job.corner.name, status=job.status, sites=circuit.sites,
               area_um2=f"{area_um2(circuit.sites):.4f}", kit_area_um2=f"{kit_area_um2:.4f}", fit=circuit.fits,
               sizes=sizes_text(job.point.sizes), reason=job.reason)
    for name, value in job.values.items():
        row[name] = f"{value:.6g}"
    return row


def area_um2(sites):
    return sites * circuits.SITE_NM * circuits.ROW_NM / 1e6


def provenance():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"on commit {head}" + (" with local changes" if changed else "")


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by cells/sizing/sweep.py {provenance()}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


@dataclass
class Entry:
    """One point of a table: its area and its figures at each corner, or why a run failed."""
    point: str
    sites: int
    area: float
    kit_area: float
    fit: str
    sizes: str
    figures: dict = field(default_factory=dict)     # {corner: {figure: value}}
    failures: dict = field(default_factory=dict)    # {corner: reason}


def number(text, where, name, positive=True):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {name} reads {text!r}, not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise SweepError(f"{where}: {name} is {text}")
    return value


def read_table(path):
    """{point: Entry} of a sweep table; a garbled line, a repeated run or a point that changes its area is refused."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    reader = csv.DictReader(lines)
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or ())]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)}")
    entries = {}
    for number_, row in enumerate(reader, 2):
        where = f"{path}:{number_}"
        if None in row or any(value is None for value in row.values()):
            raise SweepError(f"{where}: the line does not have the {len(COLUMNS)} columns of the header")
        point, corner = row["point"].strip(), row["corner"].strip()
        if not point or not corner:
            raise SweepError(f"{where}: no point or corner")
        try:
            sites = int(row["sites"])
        except ValueError:
            raise SweepError(f"{where}: sites reads {row['sites']!r}") from None
        entry = Entry(point, sites, number(row["area_um2"], where, "area_um2"),
                      number(row["kit_area_um2"], where, "kit_area_um2"), row["fit"].strip(), row["sizes"].strip())
        known = entries.setdefault(point, entry)
        if (known.sites, known.area, known.kit_area, known.fit) != (entry.sites, entry.area, entry.kit_area, entry.fit):
            raise SweepError(f"{where}: point {point} has another area or fit than on its first line")
        if corner in known.figures or corner in known.failures:
            raise SweepError(f"{where}: point {point} at {corner} twice")
        status = row["status"].strip()
        if status == "failed":
            if not row["reason"].strip():
                raise SweepError(f"{where}: point {point} failed at {corner} with no reason")
            known.failures[corner] = row["reason"].strip()
        elif status == "ok":
            values = {}
            for name in FIGURES:
                if row[name].strip():
                    values[name] = number(row[name], where, name, positive=False)
            for name in REQUIRED:
                if name not in values:
                    raise SweepError(f"{where}: point {point} is ok at {corner} but has no {name}")
                if values[name] <= 0:
                    raise SweepError(f"{where}: point {point} has {name} {values[name]} at {corner}")
            known.figures[corner] = values
        else:
            raise SweepError(f"{where}: status {status!r} is neither ok nor failed")
    if not entries:
        raise SweepError(f"{path}: no point")
    return entries


# the choice

@dataclass
class Choice:
    chosen: Entry = None
    meeting: list = field(default_factory=list)     # points inside both bounds, least energy first
    outside: dict = field(default_factory=dict)     # {point: [reasons]}
    failed: dict = field(default_factory=dict)      # {point: [reasons]}


def choose(entries, corners, area_bound=AREA_BOUND, delay_bound=DELAY_BOUND, edges=False, drive_bound=None):
    """The least own energy at the first corner among the points whose every run finished, whose mean delay is no
    more than the kit cell's at every corner and whose area is no more than the bound times the kit cell's.

    With edges, the rising and the falling delay are held each; with a drive bound, the slowest edge at the kit's
    largest load as well, against the kit's Liberty.
    """
    choice = Choice()
    for entry in entries.values():
        failed = [f"{corner}: {reason}" for corner, reason in entry.failures.items()]
        failed += [f"{corner}: not run" for corner in corners
                   if corner not in entry.figures and corner not in entry.failures]
        if failed:
            choice.failed[entry.point] = failed
            continue
        reasons = []
        if entry.fit:
            reasons.append(f"the devices do not fit: {entry.fit}")
        ratio = entry.area / entry.kit_area
        if ratio > area_bound:
            reasons.append(f"area {ratio:.4g} times the kit cell's, over {area_bound:g}")
        for corner in corners:
            values = entry.figures[corner]
            held = [("delay", "delay_ratio", delay_bound)]
            if edges:
                held += [("rising delay", "rise_ratio", delay_bound), ("falling delay", "fall_ratio", delay_bound)]
            if drive_bound is not None:
                held.append(("drive", "drive_ratio", drive_bound))
            for what, name, bound in held:
                if name not in values:
                    raise SweepError(f"point {entry.point} has no {name} at {corner}, so its {what} can't be held")
                if values[name] > bound:
                    reasons.append(f"{what} {values[name]:.4g} times the kit cell's at {corner}")
        if reasons:
            choice.outside[entry.point] = reasons
        else:
            choice.meeting.append(entry)
    choice.meeting.sort(key=lambda entry: (*(entry.figures[corner]["own_ratio"] for corner in corners), entry.point))
    choice.chosen = choice.meeting[0] if choice.meeting else None
    return choice


STRICTER = (("holding the rising and the falling delay each", {"edges": True}),
            ("holding each edge and the drive name", {"edges": True, "drive_bound": DRIVE_BOUND}))


def report(entries, choice, corners, cell, stricter=None):
    """The table as text: every point with its figures and its verdict, then the choice."""
    lines = []
    head = ["point", "sizes", "sites", "area"]
    for corner in corners:
        head += [f"energy {corner}", f"delay {corner}", f"rise/fall {corner}", f"drive {corner}"]
    head.append("verdict")
    lines.append("| " + " | ".join(head) + " |")
    lines.append("|" + "---|" * len(head))
    for entry in entries.values():
        cells = [entry.point, entry.sizes, str(entry.sites), f"{entry.area / entry.kit_area:.3f}"]
        for corner in corners:
            values = entry.figures.get(corner)
            if values is None:
                cells += ["failed", "", "", ""]
                continue
            cells += [f"{values['own_ratio']:.3f}", f"{values['delay_ratio']:.3f}",
                      f"{values.get('rise_ratio', math.nan):.3f} / {values.get('fall_ratio', math.nan):.3f}",
                      f"{values.get('drive_ratio', math.nan):.3f}"]
        if entry.point in choice.failed:
            verdict = "FAILED: " + "; ".join(choice.failed[entry.point])
        elif entry.point in choice.outside:
            verdict = "outside: " + "; ".join(choice.outside[entry.point])
        else:
            verdict = "chosen" if entry is choice.chosen else "meets the bounds"
        lines.append("| " + " | ".join(cells + [verdict]) + " |")
    lines.append("")
    if choice.chosen:
        lines.append(f"{cell}: chosen {choice.chosen.point} ({choice.chosen.sizes}), the least own energy of "
                     f"{len(choice.meeting)} points inside the delay and area bounds")
    else:
        lines.append(f"{cell}: no point is inside both the delay and the area bound, so the current sizing is kept")
    for what, options in stricter or ():
        other = choose(entries, corners, **options)
        if other.chosen:
            lines.append(f"{cell}, {what}: {other.chosen.point} ({other.chosen.sizes}), the least own energy of "
                         f"{len(other.meeting)} points")
        else:
            lines.append(f"{cell}, {what}: no point, so the current sizing is kept")
    if choice.failed:
        lines.append(f"{cell}: {len(choice.failed)} points failed: {', '.join(choice.failed)}")
    return "\n".join(lines)


def variants(entries, keys):
    """{(value of each key): {point: Entry}} of a table, by the sizes that name a variant."""
    groups = {}
    for entry in entries.values():
        sizes = dict(word.split("=", 1) for word in entry.sizes.split() if "=" in word)
        missing = [key for key in keys if key not in sizes]
        if missing:
            raise SweepError(f"point {entry.point} has no size {', '.join(missing)}")
        groups.setdefault(tuple(sizes[key] for key in keys), {})[entry.point] = entry
    return groups


def variant_report(entries, corners, keys):
    lines = []
    for variant, group in variants(entries, keys).items():
        name = " ".join(f"{key}={value}" for key, value in zip(keys, variant))
        for what, options in (("delay and area", {}), *STRICTER):
            choice = choose(group, corners, **options)
            best = (f"{choice.chosen.point} ({choice.chosen.sizes})" if choice.chosen
                    else "no point inside the bounds")
            lines.append(f"{name}, {what}: {best}")
    return "\n".join(lines)


# commands

def sweep(grids, work, corners, kit, extracted, count, log=print):
    bench_text = BENCH.read_text()
    jobs, rows_of, failed = [], {}, 0
    for grid in grids:
        cell = GRID_CELL[grid]
        check_kit(kit, cell)
        pair_deck(bench_text, cell)
        area = kit_area(cell)
        kit_points = {corner.name: drive.kit_points(cell, corner) for corner in corners}
        for point in points(grid):
            try:
                circuit = point.circuit()
                capacitors = circuits.wiring(Path(extracted) / f"portage_{cell}.spice", circuit.cell, circuit.nets())
            except circuits.CircuitError as error:
                raise SweepError(f"{point.name}: {error}") from None
            text = circuits.netlist(circuit, capacitors, f"{point.name}: {sizes_text(point.sizes)}")
            for corner in corners:
                job = Job(point, corner, Path(work) / grid / point.name / corner.name, text, kit_points[corner.name])
                jobs.append(job)
                rows_of[id(job)] = (grid, area, circuit)
    started = time.monotonic()
    done = run_jobs(jobs, kit, bench_text, count)
    elapsed = time.monotonic() - started
    names = [corner.name for corner in corners]
    for grid in grids:
        rows = [row_of(job, rows_of[id(job)][1], rows_of[id(job)][2]) for job in done if rows_of[id(job)][0] == grid]
        path = Path(work) / f"{grid}.csv"
        write_table(path, rows)
        entries = read_table(path)
        choice = choose(entries, names)
        failed += len(choice.failed)
        log(f"\n{grid}: {path}\n")
        log(report(entries, choice, names, GRID_CELL[grid], STRICTER))
        if grid in VARIANTS:
            log("\n" + variant_report(entries, names, VARIANTS[grid]))
    busy = sum(job.seconds for job in done)
    log(f"\n{len(done)} runs in {elapsed:.0f} s on {count} workers ({busy:.0f} s of ngspice)")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cells.sizing.sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="sweep the grids, one folder a run under WORK, and choose")
    run.add_argument("work")
    run.add_argument("--grids", nargs="+", default=["inv_4", "mux2_4", "ebufn_8"], choices=sorted(GRIDS))
    run.add_argument("--workers", type=int)
    run.add_argument("--corners", nargs="+")
    run.add_argument("--kit", default=str(KIT_NETLISTS))
    run.add_argument("--extracted", default=str(circuits.EXTRACTED))
    pick = commands.add_parser("choose", help="the choice of a sweep table")
    pick.add_argument("table")
    pick.add_argument("--corners", nargs="+")
    lines = commands.add_parser("cdl", help="the devices of a point of a sweep table as CDL lines")
    lines.add_argument("table")
    lines.add_argument("point")
    bench = commands.add_parser("bench", help="the bench's pair on a given netlist, at each corner")
    bench.add_argument("work")
    bench.add_argument("--cell", required=True, choices=sorted(PAIR_WORDS))
    bench.add_argument("--netlist", required=True)
    bench.add_argument("--corners", nargs="+")
    bench.add_argument("--kit", default=str(KIT_NETLISTS))
    args = parser.parse_args(argv)
    try:
        corners = spice.corners()
        if getattr(args, "corners", None):
            known = {corner.name: corner for corner in corners}
            unknown = [name for name in args.corners if name not in known]
            if unknown:
                raise SweepError(f"no corner {', '.join(unknown)} in {spice.LIMITS}")
            corners = [known[name] for name in args.corners]
        names = [corner.name for corner in corners]
        if args.command == "run":
            failed = sweep(args.grids, Path(args.work).resolve(), corners, Path(args.kit).resolve(),
                           args.extracted, workers(args.workers))
            return 1 if failed else 0
        if args.command == "choose":
            entries = read_table(args.table)
            choice = choose(entries, names)
            print(report(entries, choice, names, Path(args.table).stem, STRICTER))
            return 1 if choice.failed else 0
        if args.command == "cdl":
            entries = read_table(args.table)
            if args.point not in entries:
                raise SweepError(f"{args.table}: no point {args.point}")
            cell = args.point.split(".")[0].removesuffix("_length")
            if cell not in circuits.CIRCUITS:
                raise SweepError(f"{args.table}: point {args.point} names no cell")
            circuit = circuits.CIRCUITS[cell](sizes_of(entries[args.point].sizes, f"{args.table}: {args.point}"))
            print("\n".join(circuits.cdl(circuit)))
            return 0
        check_kit(args.kit, args.cell)
        text = Path(args.netlist).read_text()
        point = Point(f"{args.cell}.netlist", args.cell, {"netlist": args.netlist})
        jobs = [Job(point, corner, Path(args.work).resolve() / f"{args.cell}.netlist" / corner.name, text,
                    drive.kit_points(args.cell, corner)) for corner in corners]
        status = 0
        for job in run_jobs(jobs, Path(args.kit).resolve(), BENCH.read_text(), workers()):
            if job.status != "ok":
                print(f"{args.cell} at {job.corner.name}: FAILED: {job.reason}")
                status = 1
                continue
            print(f"{args.cell} at {job.corner.name}: " + ", ".join(f"{name} {value:.6g}"
                                                                      for name, value in job.values.items()))
        return status
    except (SweepError, circuits.CircuitError, drive.DriveError, spice.SpiceError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
