"""Drive of the central cells past the project's tables: each cell's delay on a netlist at the kit's largest load
index and middle slew, against the kit cell's Liberty at that exact point, at each corner.

    python -m cells.sizing.drive WORK [--netlist build/extracted] [--cells inv_4 mux2_4 ebufn_8]
"""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from portage import spice, workfolder
from portage.char.liberty import LibertyError, timing_tables
from portage.energy import EnergyError, check_end, scan_log
from portage.energy_report import ReportError, _cell_text, liberty_text

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
KIT_NETLISTS = ROOT / "build" / "signoff" / "portage.sim.energy" / "netlists"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_PREFIX = "sky130_fd_sc_hd__"

# a cell more than this much slower than the kit cell of its name does not hold its drive name
DRIVE_BOUND = 1.1
SLEW_SHARE = 0.6            # the 20 % to 80 % share of a straight ramp, as the characteriser drives
SETTLE_SHARE = 0.01
LEAD_NS = 1.0
# each half cycle, long enough for the output to settle within 1 % at the kit's largest load
HALF_NS = {"tt": 12.0, "ss": 30.0}
STEP = "5p"
GUARD_SECONDS = 900


class DriveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    states: tuple           # ({pin: level} of the other inputs, output rises with the pin), one a side state


@dataclass(frozen=True)
class Cell:
    name: str               # inv_4
    ports: tuple
    arcs: tuple


CELLS = {
    "inv_4": Cell("inv_4", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), (Arc("A", "Y", (({}, False),)),)),
    "mux2_4": Cell("mux2_4", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"), (
        Arc("A0", "X", (({"S": 0, "A1": 0}, True), ({"S": 0, "A1": 1}, True))),
        Arc("S", "X", (({"A0": 0, "A1": 1}, True), ({"A0": 1, "A1": 0}, False))),
    )),
    "ebufn_8": Cell("ebufn_8", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"),
                    (Arc("A", "Z", (({"TE_B": 0}, True),)),)),
}
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class KitPoint:
    slew_ns: float
    load_pf: float
    rise_ns: float
    fall_ns: float


def kit_point(text, cell, pin, output, source):
    """The kit's delays at its middle slew and largest load; with several arcs pin -> output, the slower of each
    edge. The point is a point of the table, never interpolated or extrapolated."""
    try:
        arcs = [arc for arc in timing_tables(text, source).get(cell, [])
                if arc["related"] == pin and arc["pin"] == output and arc["type"] == "combinational"]
    except LibertyError as error:
        raise DriveError(str(error)) from None
    if not arcs:
        raise DriveError(f"{source}: {cell} has no combinational arc {pin} -> {output}")
    points, delays = set(), {"cell_rise": [], "cell_fall": []}
    for arc in arcs:
        for table, found in delays.items():
            if table not in arc:
                raise DriveError(f"{source}: {cell} {pin} -> {output} has no {table}")
            indices = arc["indices"][table]
            if len(indices) != 2 or len(indices[0]) < 3 or len(indices[1]) < 2:
                raise DriveError(f"{source}: {cell} {pin} -> {output} {table} is not a table of slew by load")
            slews, loads = indices
            middle = (len(slews) - 1) // 2
            points.add((slews[middle], loads[-1]))
            found.append(arc[table][middle][-1])
    if len(points) != 1:
        listed = ", ".join(f"{slew:g} ns and {load:g} pF" for slew, load in sorted(points))
        raise DriveError(f"{source}: the tables of {cell} {pin} -> {output} put their middle slew and largest load "
                         f"at different points ({listed})")
    slew, load = points.pop()
    return KitPoint(slew, load, max(delays["cell_rise"]), max(delays["cell_fall"]))


def kit_liberty(corner, library=KIT_LIBRARY):
    path = Path(library) / f"{KIT_PREFIX}{corner}.lib"
    try:
        return liberty_text(path), str(path)
    except (OSError, ReportError) as error:
        raise DriveError(f"{path}: {error}") from None


def cell_text(text, cell, source):
    try:
        return _cell_text(text, cell, source)
    except ReportError as error:
        raise DriveError(str(error)) from None


# the run

SIDES = ("own", "kit")


def instance(side, arc_index, state_index):
    return f"{side}_{arc_index}_{state_index}"


def deck(cell, arcs, corner, netlists, title, sides=SIDES):
    """Every arc of a cell in one run, each from its own ramp; for each side state an instance of each side, the
    project's cell and the kit's, each on its own load. arcs: [(Arc, KitPoint)]."""
    vdd = corner.vdd
    half = HALF_NS[corner.process]
    t1, t2 = LEAD_NS, LEAD_NS + half
    stop = t2 + half
    lines = [title, f".lib {spice.MODELS} {corner.process}", f".temp {corner.temp:g}", f".param vdd={vdd:g}"]
    lines += [f".include {path}" for path in netlists]
    lines.append("vvdd vdd 0 {vdd}")
    measures = []
    for a, (arc, point) in enumerate(arcs):
        ramp = point.slew_ns / SLEW_SHARE
        lines.append(f"vin_{a} in_{a} 0 pwl(0 0 {t1}n 0 {t1 + ramp:.6g}n {{vdd}} {t2}n {{vdd}} {t2 + ramp:.6g}n 0)")
        for k, (state, rises) in enumerate(arc.states):
            for side in sides:
                subckt = f"portage_{cell.name}" if side == "own" else f"{KIT_PREFIX}{cell.name}"
                name = instance(side, a, k)
                nets = {**SUPPLIES, arc.pin: f"in_{a}", arc.output: f"out_{name}"}
                for pin, level in state.items():
                    nets[pin] = "vdd" if level else "0"
                missing = [port for port in cell.ports if port not in nets]
                if missing:
                    raise DriveError(f"{cell.name}: no bias for {', '.join(missing)}")
                lines.append(f"x{name} {' '.join(nets[port] for port in cell.ports)} {subckt}")
                lines.append(f"c{name} out_{name} 0 {point.load_pf:.6g}p")
                first, second = ("rise", "fall") if rises else ("fall", "rise")
                measures += [
                    f".meas tran d_{name}_{first} trig v(in_{a}) val={{vdd/2}} rise=1 targ v(out_{name}) val={{vdd/2}} "
                    f"{first}=1",
                    f".meas tran d_{name}_{second} trig v(in_{a}) val={{vdd/2}} fall=1 targ v(out_{name}) "
                    f"val={{vdd/2}} {second}=1",
                    f".meas tran v_{name}_1 find v(out_{name}) at={t2 - 0.1:.6g}n",
                    f".meas tran v_{name}_2 find v(out_{name}) at={stop - 0.1:.6g}n",
                ]
    lines += [f".tran {STEP} {stop:g}n", *measures, ".meas tran run_end max time", ".end", ""]
    return "\n".join(lines)


def delays(text, arcs, corner, where, sides=SIDES):
    """[{side: {"rise": s, "fall": s}}] for each arc, the slowest side state for each output edge. An output that
    does not settle within 1 % of its rail before the next edge, or any fault in the log, raises."""
    log = scan_log(text)
    if log.faults:
        raise DriveError(f"{where}: {next(iter(log.faults.values()))}")
    try:
        check_end(log, corner.name)
    except EnergyError as error:
        raise DriveError(f"{where}: {error}") from None
    found = []
    for a, arc in enumerate(arcs):
        slowest = {side: {"rise": 0.0, "fall": 0.0} for side in sides}
        for k, (_, rises) in enumerate(arc.states):
            for side in sides:
                name = instance(side, a, k)
                values = {}
                for measure in (f"d_{name}_rise", f"d_{name}_fall", f"v_{name}_1", f"v_{name}_2"):
                    if measure in log.unreadable:
                        raise DriveError(f"{where}: {log.unreadable[measure]}")
                    value = log.values.get(measure)
                    if value is None or not math.isfinite(value):
                        raise DriveError(f"{where}: the measure {measure} is missing from the log")
                    values[measure] = value
                # the first half ends where the pin's high level drives the output, the second at the other rail
                targets = (corner.vdd, 0.0) if rises else (0.0, corner.vdd)
                for index, target in enumerate(targets, 1):
                    level = values[f"v_{name}_{index}"]
                    if abs(level - target) > SETTLE_SHARE * corner.vdd * (1 + 1e-9):
                        raise DriveError(f"{where}: {name} is at {level:.4g} V before the next edge, not within 1 % "
                                         f"of {target:g} V")
                for edge in ("rise", "fall"):
                    delay = values[f"d_{name}_{edge}"]
                    if not delay > 0:
                        raise DriveError(f"{where}: {name} {edge} delay is {delay:.4g} s")
                    slowest[side][edge] = max(slowest[side][edge], delay)
        found.append(slowest)
    return found


def simulate(cell, arcs, corner, netlists, folder, sides=SIDES):
    """The delays of every arc of a cell at one corner, from one ngspice run in its own folder."""
    where = f"{cell.name} at {corner.name}"
    text = deck(cell, arcs, corner, netlists, f"drive of portage_{cell.name} at {corner.name}", sides)
    with workfolder.owned(folder, DriveError) as folder:
        try:
            for stale in ("run.sp", "run.log"):
                (folder / stale).unlink(missing_ok=True)
            (folder / "run.sp").write_text(text)
            (folder / ".spiceinit").write_text("set num_threads=1\n")
            with open(folder / "run.log", "w+", errors="replace") as log:
                status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=GUARD_SECONDS).returncode
                log.seek(0)
                output = log.read()
        except subprocess.TimeoutExpired:
            raise DriveError(f"{where}: ngspice ran past {GUARD_SECONDS} s; see {folder / 'run.log'}") from None
        except FileNotFoundError:
            raise DriveError("ngspice is not on PATH") from None
        except OSError as error:
            raise DriveError(f"{where}: {folder}: {error.strerror or error}") from None
    if status != 0:
        raise DriveError(f"{where}: ngspice exited {status}; see {folder / 'run.log'}")
    return delays(output, [arc for arc, _ in arcs], corner, f"{where} ({folder / 'run.log'})", sides)


def kit_points(name, corner, library=KIT_LIBRARY):
    """[(arc, KitPoint)] of a cell at one corner."""
    text, source = kit_liberty(corner.name, library)
    text = cell_text(text, f"{KIT_PREFIX}{name}", source)
    return [(arc, kit_point(text, f"{KIT_PREFIX}{name}", arc.pin, arc.output, source)) for arc in CELLS[name].arcs]


def own_ratio(name, corner, arcs, netlist, folder):
    """The own cell's slowest edge over every arc, as a share of the kit's Liberty delay of that edge."""
    found = simulate(CELLS[name], arcs, corner, (netlist,), folder, sides=("own",))
    return max(delays["own"][edge] / (getattr(point, f"{edge}_ns") * 1e-9)
               for (_, point), delays in zip(arcs, found) for edge in ("rise", "fall"))


@dataclass
class Row:
    cell: str
    arc: str
    corner: str
    point: KitPoint
    own: dict = field(default_factory=dict)
    kit: dict = field(default_factory=dict)

    def ratios(self):
        return {edge: self.own[edge] / (getattr(self.point, f"{edge}_ns") * 1e-9) for edge in ("rise", "fall")}

    def worst(self):
        return max(self.ratios().values())

    def holds(self, bound=DRIVE_BOUND):
        return self.worst() <= bound


def own_netlist(netlist, cell):
    path = Path(netlist)
    if path.is_dir():
        path = path / f"portage_{cell}.spice"
    try:
        spice.subckt_ports(path, f"portage_{cell}")
    except spice.SpiceError as error:
        raise DriveError(str(error)) from None
    return path.resolve()


def compare(cells, corners, netlist, kit, work, library=KIT_LIBRARY, count=None):
    """One row a cell, arc and corner; the runs, one a cell and corner, go to a pool of one ngspice process a core."""
    jobs = []
    for name in cells:
        own = own_netlist(netlist, name)
        kit_path = (Path(kit) / f"{KIT_PREFIX}{name}.spice").resolve()
        if not kit_path.is_file():
            raise DriveError(f"{kit_path}: no extracted netlist of {KIT_PREFIX}{name}; run "
                             f"'signoff sim signoff/portage.toml energy' first, or give --kit")
        for corner in corners:
            if corner.process not in HALF_NS:
                raise DriveError(f"corner {corner.name}: no half cycle for process {corner.process}")
            jobs.append((CELLS[name], kit_points(name, corner, library), corner, (own, kit_path),
                         Path(work) / name / corner.name))
    count = max(1, min(len(os.sched_getaffinity(0)), count or len(jobs)))
    with ThreadPoolExecutor(max_workers=count) as pool:
        found = list(pool.map(lambda job: simulate(*job), jobs))
    return [Row(cell.name, f"{arc.pin} -> {arc.output}", corner.name, point, delays["own"], delays["kit"])
            for (cell, arcs, corner, _, _), each in zip(jobs, found) for (arc, point), delays in zip(arcs, each)]


def table(rows):
    lines = ["| cell | arc | corner | slew (ns) | load (pF) | own rise / fall (ps) | kit Liberty rise / fall (ps) "
             "| ratio rise / fall | kit simulated rise / fall (ps) | ratio to simulated | drive name |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        ratios = row.ratios()
        verdict = "holds" if row.holds() else f"not held ({row.worst():.3f} times the kit cell's)"
        lines.append(f"| {row.cell} | {row.arc} | {row.corner} | {row.point.slew_ns:g} | {row.point.load_pf:g} "
                     f"| {row.own['rise'] * 1e12:.0f} / {row.own['fall'] * 1e12:.0f} "
                     f"| {row.point.rise_ns * 1e3:.0f} / {row.point.fall_ns * 1e3:.0f} "
                     f"| {ratios['rise']:.3f} / {ratios['fall']:.3f} "
                     f"| {row.kit['rise'] * 1e12:.0f} / {row.kit['fall'] * 1e12:.0f} "
                     f"| {row.own['rise'] / row.kit['rise']:.3f} / {row.own['fall'] / row.kit['fall']:.3f} "
                     f"| {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cells.sizing.drive")
    parser.add_argument("work")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="a netlist holding the cells, or a folder of "
                                                                   "portage_CELL.spice")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), choices=list(CELLS))
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--kit", default=str(KIT_NETLISTS))
    args = parser.parse_args(argv)
    try:
        corners = spice.corners()
        if args.corners:
            corners = [corner for corner in corners if corner.name in args.corners]
            if len(corners) != len(set(args.corners)):
                raise DriveError(f"not every corner of {', '.join(args.corners)} is in {spice.LIMITS}")
        rows = compare(args.cells, corners, args.netlist, args.kit, Path(args.work).resolve())
    except (DriveError, spice.SpiceError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    held = [row for row in rows if not row.holds()]
    for row in held:
        print(f"portage_{row.cell} does not hold its drive name: {row.arc} at {row.corner} is {row.worst():.3f} "
              f"times {KIT_PREFIX}{row.cell}'s Liberty delay")
    return 0


if __name__ == "__main__":
    sys.exit(main())
