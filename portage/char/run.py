"""Characterise cells: table sweeps of every side state, capacitance and leakage, in a pool of ngspice processes.

Each job is one ngspice process with one thread, in its own folder under build/char; the pool runs no more jobs at
once than the cores this process may use.
"""

import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from portage import spice, workfolder
from portage.char import cellspec
from portage.char.deck import Bench, Corner, Edge, Run, LEAD_NS
from portage.char.logic import Function, when
from portage.char.results import RunError, read_log

SLEW_SHARE = 0.6            # the 20 % to 80 % share of a straight ramp: the ramp lasts slew / 0.6
SETTLE_SHARE = 0.01         # an output has settled when it is within 1 % of VDD of its rail
PULL_SIEMENS = 1e-3         # holds a disabled output at a rail before it is enabled
PULL_RAMP_S = 20e-12        # the hold is released over this time
PULL_GAP_S = 80e-12         # and the driver turns on this long after
ON_FLOOR_AMPS = 10e-6       # a driver that is on sources at least this into VDD/2, a thousand times the off limit
CENTRE = (3, 3)
EDGE_FIGURES = ("d", "s", "tl", "th", "qp", "qb", "qi", "v", "ip", "ib")
OFF_FIGURES = ("ion", "d", "qp", "qb", "qi", "v", "ip", "ib")
QUIET_FIGURES = ("qp", "qb", "qi", "v", "ip", "ib")
HELD_FIGURES = ("vs", "vlo", "vhi") + QUIET_FIGURES
HELD_SHARES = (0.2, 0.8)    # a held output must stay below the first share of VDD, or above the second
FLOAT_SHARE = 0.05          # an output that is off may move this share of VDD on its load
# A toggle that leaves the output held is run at the table's centre load, where the input capacitance is taken.
# The load hardly enters for a driven output, but it is what keeps a disabled portage_ebufn_8's bus level.
HIDDEN_LOAD = CENTRE[1]
SLOWEST_TABLES = ("delay", "slew", "energy")


class CharError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    cell: str
    corner: Corner
    deck: str
    labels: list
    names: list
    folder: Path
    seconds: float = 0.0


def ramp_seconds(slew_ns):
    return slew_ns / SLEW_SHARE * 1e-9


def window_seconds(cell, corner, load_pf):
    """Time after an input ramp for the output to settle, from the cell's entry for this process."""
    try:
        base = cell.settle_base_ns[corner.process]
        slope = cell.settle_ns_per_pf[corner.process]
    except KeyError:
        raise CharError(f"{cell.name}: no settling window for process {corner.process}") from None
    return (base + slope * load_pf) * 1e-9


def point_label(cell, arc_label, corner, i, j, state=None):
    text = (f"{cell.name} {arc_label} {corner.name} slew {cellspec.SLEWS_NS[i]} ns, "
            f"load {cell.loads_pf[j]} pF (point {i},{j})")
    if state:
        text += f" state {when(state)}"
    return text


def combinational_run(cell, arc, state, corner, i, j):
    """The arc's pin rises then falls, other inputs held at the state; both output edges are measured."""
    vdd = corner.vdd
    tr = ramp_seconds(cellspec.SLEWS_NS[i])
    tw = window_seconds(cell, corner, cell.loads_pf[j])
    t1 = LEAD_NS * 1e-9
    t2 = t1 + tr + tw
    stop = t2 + tr + tw
    times = (0.0, t1, t1 + tr, t2, t2 + tr)
    waves = {arc.pin: tuple(zip(times, (0.0, 0.0, vdd, vdd, 0.0)))}
    for pin, level in state.items():
        waves[pin] = tuple((t, vdd if level else 0.0) for t in times)
    function = Function(cell.output(arc.output).function)
    low = function.evaluate({**state, arc.pin: False})
    high = function.evaluate({**state, arc.pin: True})
    if low == high:
        raise CharError(f"{cell.name} {arc.label}: state {when(state)} does not sensitise the arc")
    edges = (Edge(arc.pin, arc.output, high, t1, t2), Edge(arc.pin, arc.output, low, t2, stop))
    return Run(waves, cell.loads_pf[j] * 1e-12, stop, edges, point_label(cell, arc.label, corner, i, j, state))


def tristate_run(cell, pin, output, state, rises, corner, i, j):
    """From rest with the driver off and the output held at the other rail: on, then off again.

    The inputs other than the enable pin sit at `state` from the start, so inner nodes start where a long disabled
    driver leaves them; a pull to the other rail holds the output until just before the driver turns on.
    """
    vdd = corner.vdd
    enable = Function(cell.output(output).three_state)
    if not enable.evaluate({**state, pin: True}) and not enable.evaluate({**state, pin: False}):
        raise CharError(f"{cell.name}: pin {pin} does not turn {output} off in state {when(state)}")
    off_level = enable.evaluate({**state, pin: True})
    on_v, off_v = (0.0, vdd) if off_level else (vdd, 0.0)
    tr = ramp_seconds(cellspec.SLEWS_NS[i])
    tw = window_seconds(cell, corner, cell.loads_pf[j])
    base = window_seconds(cell, corner, 0.0)
    release = LEAD_NS * 1e-9
    t1 = release + PULL_RAMP_S + PULL_GAP_S     # on: the output moves to its rail
    t2 = t1 + tr + tw                           # off: the output stays on the load
    stop = t2 + tr + base
    waves = {pin: ((0.0, off_v), (t1, off_v), (t1 + tr, on_v), (t2, on_v), (t2 + tr, off_v))}
    for data, level in state.items():
        waves[data] = tuple((t, vdd if level else 0.0) for t, _ in waves[pin])
    held = ((0.0, PULL_SIEMENS), (release, PULL_SIEMENS), (release + PULL_RAMP_S, 0.0))
    idle = tuple((t, 0.0) for t, _ in held)
    holds = {"0": held if rises else idle, "1": idle if rises else held}
    edges = (Edge(pin, output, rises, t1, t2), Edge(pin, output, None, t2, stop))
    label = point_label(cell, f"{pin}_{output}_tristate", corner, i, j, state)
    return Run(waves, cell.loads_pf[j] * 1e-12, stop, edges, label, holds)


def disable_run(cell, pin, output, state, corner, i):
    """The output held at VDD/2 by a source while the driver, on in `state`, is turned off by the pin."""
    vdd = corner.vdd
    enable = Function(cell.output(output).three_state)
    if enable.evaluate({**state, pin: False}) == enable.evaluate({**state, pin: True}):
        raise CharError(f"{cell.name}: pin {pin} does not turn {output} off in state {when(state)}")
    off_level = enable.evaluate({**state, pin: True})
    on_v, off_v = (0.0, vdd) if off_level else (vdd, 0.0)
    tr = ramp_seconds(cellspec.SLEWS_NS[i])
    base = window_seconds(cell, corner, 0.0)
    t1 = LEAD_NS * 1e-9
    stop = t1 + tr + base
    times = (0.0, t1, t1 + tr)
    waves = {pin: tuple(zip(times, (on_v, on_v, off_v))), output: tuple((t, 0.5 * vdd) for t in times)}
    for data, level in state.items():
        waves[data] = tuple((t, vdd if level else 0.0) for t in times)
    edges = (Edge(pin, output, None, t1, stop, measure="current_off"),)
    label = (f"{cell.name} {pin}_{output}_disable {corner.name} slew {cellspec.SLEWS_NS[i]} ns (row {i}) "
             f"state {when(state)}")
    return Run(waves, 0.0, stop, edges, label)


def hidden_run(cell, pin, output, state, corner, i):
    """The pin rises then falls with the other inputs at `state`, while the output keeps its level.

    The output is held where it is driven to the same level at both levels of the pin, or where the pin's low level
    drives it and its high level turns it off. Where it is off at both, it is pulled to ground until just before the
    first edge and then floats on its load.
    """
    vdd = corner.vdd
    out = cell.output(output)
    function = Function(out.function)
    enable = Function(out.three_state) if out.three_state else None
    driven = [not (enable and enable.evaluate({**state, pin: level})) for level in (False, True)]
    levels = [function.evaluate({**state, pin: level}) for level in (False, True)]
    if all(driven) and levels[0] != levels[1]:
        raise CharError(f"{cell.name}: pin {pin} moves {output} in state {when(state)}")
    if driven == [False, True]:
        raise CharError(f"{cell.name}: pin {pin} turns {output} on in state {when(state)}, so the run would start "
                        f"with the output off at no known level")
    floating = not any(driven)
    load_pf = cell.loads_pf[HIDDEN_LOAD]
    tr = ramp_seconds(cellspec.SLEWS_NS[i])
    tw = window_seconds(cell, corner, load_pf)
    release = LEAD_NS * 1e-9
    t1 = release + PULL_RAMP_S + PULL_GAP_S if floating else release
    t2 = t1 + tr + tw
    stop = t2 + tr + tw
    times = (0.0, t1, t1 + tr, t2, t2 + tr)
    waves = {pin: tuple(zip(times, (0.0, 0.0, vdd, vdd, 0.0)))}
    for other, level in state.items():
        waves[other] = tuple((t, vdd if level else 0.0) for t in times)
    holds = None
    if floating:
        holds = {"0": ((0.0, PULL_SIEMENS), (release, PULL_SIEMENS), (release + PULL_RAMP_S, 0.0)),
                 "1": ((0.0, 0.0), (release, 0.0), (release + PULL_RAMP_S, 0.0))}
    measure, level = ("floating", None) if floating else ("held", levels[0])
    edges = (Edge(pin, output, None, t1, t2, measure, level), Edge(pin, output, None, t2, stop, measure, level))
    label = point_label(cell, f"{pin}_{output}_hidden", corner, i, HIDDEN_LOAD, state)
    return Run(waves, load_pf * 1e-12, stop, edges, label, holds)


def bench(cell, corner, netlist, models, title, output):
    ports = subckt_ports(netlist, cell.name)
    return Bench(cell.name, tuple(ports), str(netlist), str(models), corner, title, output=output)


def subckt_ports(netlist, name):
    try:
        return spice.subckt_ports(netlist, name)
    except spice.SpiceError as error:
        raise CharError(f"{name}: {error}") from None


def owned(folder):
    """Hold a work folder for one run; a second run on it, from this process or another, is refused."""
    return workfolder.owned(folder, CharError)


def execute(job):
    """Run one job's ngspice in its folder and read its figures; any failure names the job and the point."""
    with owned(job.folder) as folder:
        try:
            for stale in ("run.log", "deck.sp"):
                (folder / stale).unlink(missing_ok=True)
            (folder / "deck.sp").write_text(job.deck)
            (folder / ".spiceinit").write_text("set num_threads=1\n")
        except OSError as error:
            raise CharError(f"{job.name}: {error.filename}: {error.strerror or error}") from None
        env = dict(os.environ, OMP_NUM_THREADS="1")
        started = time.monotonic()
        # the log is read back through the handle that ngspice wrote, never by its path
        with open(folder / "run.log", "w+", errors="replace") as log:
            try:
                status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, env=env).returncode
            except FileNotFoundError:
                raise CharError(f"{job.name}: ngspice is not on PATH") from None
            log.seek(0)
            text = log.read()
        job.seconds = time.monotonic() - started
    if status != 0:
        raise RunError(f"{job.name}: ngspice exited {status}; see {folder / 'run.log'}")
    return read_log(text, job.labels, job.names, job.name)


def workers(requested=None):
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, requested or cores))


def run_all(jobs, count):
    """Run jobs in a pool of `count`; returns {job name: figures} or raises CharError listing every failure.

    Two jobs of one name, or in one folder, are refused before any runs.
    """
    folders = {}
    for job in jobs:
        folder = Path(job.folder).resolve()
        if job.name in folders.values():
            raise CharError(f"two jobs named {job.name!r}")
        if folder in folders:
            raise CharError(f"jobs {folders[folder]!r} and {job.name!r} share the work folder {job.folder}")
        folders[folder] = job.name
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {job.name: pool.submit(execute, job) for job in jobs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (RunError, CharError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise CharError("\n".join(errors))
    return results


# figures of one measured edge


def edge_figures(figures, k, vdd, load_f, edge, where):
    """Delay and slew (s), internal energy (J) and the input's charge over swing (F) of edge k of a run.

    An output edge must cross 20 % and 80 % of VDD inside its window and end within 1 % of its rail, and a held
    output must stay where it is.
    """
    rises = edge.output_rises
    if edge.measure in ("held", "floating"):
        _check_held(figures, k, vdd, edge, where)
    elif edge.measure == "current_off":
        if not abs(figures[f"ion{k}"]) >= ON_FLOOR_AMPS:
            raise CharError(f"{where}: edge {k} starts with {figures[f'ion{k}']:.4g} A into VDD/2, so the driver "
                            f"was not on")
    elif rises is not None:
        done = max(figures[f"tl{k}"], figures[f"th{k}"])
        if done > edge.end:
            raise CharError(f"{where}: edge {k} crosses 20 % and 80 % by {done:.6g} s, after its window ends at "
                            f"{edge.end:.6g} s")
        target = vdd if rises else 0.0
        end_level = figures[f"v{k}"]
        if abs(end_level - target) > SETTLE_SHARE * vdd:
            raise CharError(f"{where}: edge {k} ends at {end_level:.4g} V, not within 1 % of {target} V; "
                            f"the window is too short")
    window = edge.end - edge.start
    # ngspice gives a source's current into its positive node from the circuit: a supply that feeds it is negative
    supplied = -vdd * (figures[f"qp{k}"] + figures[f"qb{k}"])
    static = -vdd * (figures[f"ip{k}"] + figures[f"ib{k}"]) * window
    energy = supplied - static - (load_f * vdd * vdd if rises else 0.0)
    result = {"energy": energy, "cin": abs(figures[f"qi{k}"]) / vdd}
    if edge.measure == "current_off":
        result["delay"] = figures[f"d{k}"]
    elif rises is not None:
        result["delay"] = figures[f"d{k}"]
        result["slew"] = abs(figures[f"s{k}"])
    return result


def _check_held(figures, k, vdd, edge, where):
    """The output of a held or floating edge stays on its side of 20 % and 80 % of VDD, or within its share."""
    start, low, high = (figures.get(f"{name}{k}", math.nan) for name in ("vs", "vlo", "vhi"))
    for name, value in (("vs", start), ("vlo", low), ("vhi", high)):
        if not math.isfinite(value):
            raise CharError(f"{where}: edge {k}: {name} is {value}")
    if edge.measure == "floating":
        moved = max(high - start, start - low)
        if not moved <= FLOAT_SHARE * vdd:
            raise CharError(f"{where}: edge {k}: the output, off, moves by {moved:.4g} V from {start:.4g} V, more "
                            f"than {FLOAT_SHARE:g} of VDD")
        return
    lower, upper = HELD_SHARES
    if edge.level and not low > upper * vdd:
        raise CharError(f"{where}: edge {k}: the output held at {vdd:g} V falls to {low:.4g} V, past "
                        f"{upper:.0%} of VDD")
    if not edge.level and not high < lower * vdd:
        raise CharError(f"{where}: edge {k}: the output held at 0 V rises to {high:.4g} V, past {lower:.0%} of VDD")


def slowest(states, where):
    """One output edge's tables from the sweeps of its side states, point by point.

    states: {key: {"delay": rows, "slew": rows, "energy": rows}}, every table of one shape. Each point takes the
    largest delay and the largest slew, each on its own, and the energy of the state whose delay it takes. Returns
    ({"delay", "slew", "energy"}: rows, {"delay", "slew"}: rows of the state keys that were taken).
    """
    if not states:
        raise CharError(f"{where}: no side state")
    shape = None
    for key, tables in states.items():
        for name in SLOWEST_TABLES:
            rows = tables.get(name)
            if rows is None:
                raise CharError(f"{where}: state {key} has no {name} table")
            lengths = [len(row) for row in rows]
            if shape is None:
                shape = lengths
            elif lengths != shape:
                raise CharError(f"{where}: state {key}: its {name} table has rows {lengths}, not {shape}")
            for i, row in enumerate(rows):
                for j, value in enumerate(row):
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                        raise CharError(f"{where}: state {key} {name} at point {i},{j} is {value!r}")
    if not shape or not all(shape):
        raise CharError(f"{where}: tables with no points")
    kept = {name: [] for name in SLOWEST_TABLES}
    taken = {"delay": [], "slew": []}
    for i, length in enumerate(shape):
        for rows in (*kept.values(), *taken.values()):
            rows.append([])
        for j in range(length):
            # the key breaks a tie, so the order of the states never matters
            by_delay = max(states, key=lambda key: (states[key]["delay"][i][j], key))
            by_slew = max(states, key=lambda key: (states[key]["slew"][i][j], key))
            kept["delay"][i].append(states[by_delay]["delay"][i][j])
            kept["energy"][i].append(states[by_delay]["energy"][i][j])
            kept["slew"][i].append(states[by_slew]["slew"][i][j])
            taken["delay"][i].append(by_delay)
            taken["slew"][i].append(by_slew)
    return kept, taken
