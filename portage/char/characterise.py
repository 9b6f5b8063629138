"""From cells to Liberty data: jobs for each corner, the side-state choice, and the tables."""

import json
import math
from pathlib import Path

from portage import spice, template as template_module, workfolder
from portage.char import cellspec
from portage.char.deck import SUPPLIES, Edge, Run, LEAD_NS, transient, statics
from portage.char.logic import Function, FunctionError, states, when
from portage.char.run import (CENTRE, EDGE_FIGURES, HELD_FIGURES, OFF_FIGURES, QUIET_FIGURES, SLOWEST_TABLES, CharError,
                              Job, bench, combinational_run, disable_run, edge_figures, hidden_run, owned,
                              ramp_seconds, run_all, slowest, subckt_ports, tristate_run)

ROOT = template_module.ROOT
EXTRACTED = ROOT / "build" / "extracted"
CHAR = ROOT / "build" / "char"
ZCAP_SLEW_NS = 0.1           # ramp on a disabled three-state output to measure its capacitance


def corners(path=spice.LIMITS):
    try:
        return spice.corners(path)
    except spice.SpiceError as error:
        raise CharError(str(error)) from None


def _names(run):
    names = []
    for k, edge in enumerate(run.edges):
        if edge.measure == "current_off":
            figures = OFF_FIGURES
        elif edge.measure in ("held", "floating"):
            figures = HELD_FIGURES
        else:
            figures = EDGE_FIGURES if edge.output_rises is not None else QUIET_FIGURES
        names += [f"{name}{k}" for name in figures]
    return names


def _job(name, cell, corner, the_bench, runs, folder):
    return Job(name, cell.name, corner, transient(the_bench, runs), [r.label for r in runs], _names(runs[0]), folder)


def _state_key(state):
    return when(state) or "-"


def _suffix(state):
    return _state_key(state).replace("!", "n").replace("&", "_")


def when_state(cell, pin, text):
    """The one state of the cell's other inputs that a `when` names."""
    others = [p for p in cell.inputs if p != pin]
    try:
        found = [s for s in states(others) if Function(text).evaluate(s)]
    except FunctionError as error:
        raise CharError(f"{cell.name} pin {pin}: when {text!r}: {error}") from None
    if len(found) != 1:
        raise CharError(f"{cell.name} pin {pin}: when {text!r} gives {len(found)} states of "
                        f"{', '.join(others)}, not one")
    return found[0]


class Plan:
    """The jobs of one cell at one corner, and how their figures become tables."""

    def __init__(self, cell, corner, netlist, models, work):
        self.cell, self.corner, self.netlist, self.models = cell, corner, Path(netlist), Path(models)
        for what, name in (("corner", corner.name), ("cell", cell.name)):
            if not workfolder.plain(name):
                raise CharError(f"{what} name {name!r} is not a plain name (letters, digits and _ . + -, not only dots)")
        self.work = Path(work) / corner.name / cell.name
        # one folder for each run: what an earlier run left is removed first
        if self.work.exists() or self.work.is_symlink():
            workfolder.remove_inside(self.work, work, CharError)
        self.arcs = cellspec.arcs(cell)
        self.taken = {}             # (arc label, "rise"/"fall") -> {"delay", "slew"}: rows of state keys
        self.sweeps = {}            # job name -> (arc, state, runs)
        self.tristate = {}          # job name -> (arc, runs)
        self.disable = {}           # tristate job name -> (disable job name, (row, from 1) keys, runs)
        self.hidden = {}            # job name -> (pin, state, runs)
        if not self.models.exists():
            raise CharError(f"{cell.name} {corner.name}: no model file {self.models}")

    def where(self, what):
        return f"{self.cell.name} {what} {self.corner.name}"

    def bench(self, what, output):
        return bench(self.cell, self.corner, self.netlist, self.models, f"portage.char {self.where(what)}", output)

    def first_jobs(self):
        """Leakage, the off-state capacitance of three-state outputs and the hidden power of inputs."""
        cell, corner = self.cell, self.corner
        jobs = []
        inputs = list(cell.inputs)
        deck = statics(self.bench("leakage", None), states(inputs))
        jobs.append(Job(self.where("leakage"), cell.name, corner, deck,
                        [f"{self.where('leakage')} state {_state_key(s)}" for s in states(inputs)],
                        ["ip", "ib"], self.work / "leakage"))
        for output in cell.outputs:
            if output.three_state:
                jobs.append(self._zcap_job(output))
        jobs += self._hidden_jobs()
        return jobs

    def _zcap_job(self, output):
        cell, corner, vdd = self.cell, self.corner, self.corner.vdd
        enable = Function(output.three_state)
        off = [s for s in states(list(cell.inputs)) if enable.evaluate(s)]
        if not off:
            raise CharError(f"{self.where(output.name)}: no input state turns the output off")
        state = off[0]
        tr = ramp_seconds(ZCAP_SLEW_NS)
        t1 = LEAD_NS * 1e-9
        t2 = t1 + tr + 1e-9
        stop = t2 + tr + 1e-9
        times = (0.0, t1, t1 + tr, t2, t2 + tr)
        waves = {output.name: tuple(zip(times, (0.0, 0.0, vdd, vdd, 0.0)))}
        for pin, level in state.items():
            waves[pin] = tuple((t, vdd if level else 0.0) for t in times)
        edges = (Edge(output.name, output.name, None, t1, t2), Edge(output.name, output.name, None, t2, stop))
        run = Run(waves, 0.0, stop, edges, f"{self.where(output.name + ' off capacitance')} state {_state_key(state)}")
        return _job(self.where(f"{output.name}_off_capacitance"), cell, corner, self.bench("zcap", None), [run],
                    self.work / f"{output.name}_off_capacitance")

    def _hidden_jobs(self):
        jobs = []
        for group in self.cell.hidden:
            for text in group.whens:
                state = when_state(self.cell, group.pin, text)
                runs = [hidden_run(self.cell, group.pin, group.output, state, self.corner, i)
                        for i in range(len(cellspec.SLEWS_NS))]
                label = f"{group.pin}_{group.output}_hidden_{_suffix(state)}"
                name = self.where(label)
                self.hidden[name] = (group.pin, state, runs)
                jobs.append(_job(name, self.cell, self.corner, self.bench(label, group.output), runs,
                                 self.work / label))
        return jobs

    def hidden_tables(self, results):
        """{pin: [{"when", "rise_power", "fall_power"}]} in pJ; edge 0 of each run is the pin's rise."""
        found = {}
        for name, (pin, state, runs) in self.hidden.items():
            group = {"when": when(state), "rise_power": [], "fall_power": []}
            for i, (run, figures) in enumerate(zip(runs, results[name], strict=True)):
                for k, table in enumerate(("rise_power", "fall_power")):
                    value = edge_figures(figures, k, self.corner.vdd, run.load_f, run.edges[k], run.label)["energy"]
                    value *= 1e12
                    if not math.isfinite(value):
                        raise CharError(f"{self.cell.name} pin {pin} when {group['when']}: {table} at slew "
                                        f"{cellspec.SLEWS_NS[i]} ns is {value} at {self.corner.name}")
                    group[table].append(value)
            found.setdefault(pin, []).append(group)
        return found

    def sweep_jobs(self):
        cell, corner = self.cell, self.corner
        points = [(i, j) for i in range(len(cellspec.SLEWS_NS)) for j in range(len(cell.loads_pf))]
        jobs = []
        for arc in self.arcs:
            if arc.kind == "combinational":
                for state in arc.side_states:
                    runs = [combinational_run(cell, arc, state, corner, i, j) for i, j in points]
                    suffix = "" if len(arc.side_states) == 1 else f"_{_suffix(state)}"
                    name = self.where(f"{arc.label}{suffix} sweep")
                    self.sweeps[name] = (arc, state, runs)
                    jobs.append(_job(name, cell, corner, self.bench(arc.label, arc.output), runs,
                                     self.work / f"{arc.label}{suffix}"))
            elif arc.kind == "enable":
                function = Function(cell.output(arc.output).function)
                rise = [s for s in arc.side_states if function.evaluate(s)]
                fall = [s for s in arc.side_states if not function.evaluate(s)]
                if len(rise) != 1 or len(fall) != 1:
                    raise CharError(f"{self.where(arc.label)}: an enable arc with {len(rise)} rising and {len(fall)} "
                                    f"falling side states, where the sweep takes one of each")
                runs = [tristate_run(cell, arc.pin, arc.output, state, rises, corner, i, j)
                        for i, j in points for state, rises in ((rise[0], True), (fall[0], False))]
                name = self.where(f"{arc.pin}_{arc.output} tristate sweep")
                self.tristate[name] = (arc, runs)
                jobs.append(_job(name, cell, corner, self.bench(arc.label, arc.output), runs,
                                 self.work / f"{arc.pin}_{arc.output}_tristate"))
                # (slew row, output level before the driver turns off) of each run
                off_keys = [(i, level) for i in range(len(cellspec.SLEWS_NS)) for level in (True, False)]
                off_runs = [disable_run(cell, arc.pin, arc.output, rise[0] if level else fall[0], corner, i)
                            for i, level in off_keys]
                off_name = self.where(f"{arc.pin}_{arc.output} disable sweep")
                self.disable[name] = (off_name, off_keys, off_runs)
                jobs.append(_job(off_name, cell, corner, self.bench(f"{arc.pin}_{arc.output}_disable", None),
                                 off_runs, self.work / f"{arc.pin}_{arc.output}_disable"))
        return jobs

    def record(self):
        """The side state that each point of each table took, so that a mismatch in the arcs check can be traced."""
        self.work.mkdir(parents=True, exist_ok=True)
        taken = {f"{label} {edge}": keys for (label, edge), keys in self.taken.items()}
        (self.work / "side_states.json").write_text(json.dumps(taken, indent=1) + "\n")

    def combinational_tables(self, arc, results):
        """The delay, transition and power tables of an arc, each point from the slowest of the side states swept."""
        n_i, n_j = len(cellspec.SLEWS_NS), len(self.cell.loads_pf)
        swept = {"rise": {}, "fall": {}}
        for name, (sweep_arc, state, runs) in self.sweeps.items():
            if sweep_arc != arc:
                continue
            if len(results[name]) != len(runs):
                raise CharError(f"{name}: {len(results[name])} results for {len(runs)} runs")
            key = _state_key(state)
            for edge in swept:
                swept[edge][key] = {table: [[math.nan] * n_j for _ in range(n_i)] for table in SLOWEST_TABLES}
            for index, (run, figures) in enumerate(zip(runs, results[name])):
                i, j = divmod(index, n_j)
                for k, e in enumerate(run.edges):
                    got = edge_figures(figures, k, self.corner.vdd, run.load_f, e, run.label)
                    tables = swept["rise" if e.output_rises else "fall"][key]
                    tables["delay"][i][j] = got["delay"] * 1e9
                    tables["slew"][i][j] = got["slew"] * 1e9
                    tables["energy"][i][j] = got["energy"] * 1e12
        found = {}
        for edge, states in swept.items():
            kept, self.taken[(arc.label, edge)] = slowest(states, self.where(f"{arc.label} {edge}"))
            found[f"cell_{edge}"] = kept["delay"]
            found[f"{edge}_transition"] = kept["slew"]
            found[f"{edge}_power"] = kept["energy"]
        return found

    def tables(self, results):
        """The cell's Liberty data at this corner."""
        cell, vdd = self.cell, self.corner.vdd
        n_i, n_j = len(cellspec.SLEWS_NS), len(cell.loads_pf)
        data = {"name": cell.name, "kind": cell.kind, "loads": list(cell.loads_pf)}

        # leakage: every state of the inputs
        leak = results[self.where("leakage")]
        leakage = []
        for state, figures in zip(states(list(cell.inputs)), leak):
            power_nw = -vdd * (figures["ip"] + figures["ib"]) * 1e9
            leakage.append({"when": when(state), "value": power_nw})
        data["leakage"] = leakage
        data["cell_leakage"] = sum(item["value"] for item in leakage) / len(leakage)

        caps = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
        timings = []
        centre = CENTRE[0] * n_j + CENTRE[1]

        def grid():
            return [[math.nan] * n_j for _ in range(n_i)]

        for arc in self.arcs:
            if arc.kind != "combinational":
                continue
            tables = self.combinational_tables(arc, results)
            timings.append({"pin": arc.output, "related": arc.pin, "type": "combinational", "sense": arc.sense,
                            "tables": tables})
            # the pin's charge over swing at the table's centre, both edges of each sweep of this arc
            for name, (sweep_arc, _, runs) in self.sweeps.items():
                if sweep_arc != arc:
                    continue
                run, figures = runs[centre], results[name][centre]
                for k, e in enumerate(run.edges):
                    got = edge_figures(figures, k, vdd, run.load_f, e, run.label)
                    caps[arc.pin]["rise" if k == 0 else "fall"].append(got["cin"] * 1e12)

        for name, (arc, runs) in self.tristate.items():
            tables = {name: grid() for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                "rise_power", "fall_power")}
            disable = {name: grid() for name in ("cell_rise", "cell_fall")}
            for index, (run, figures) in enumerate(zip(runs, results[name])):
                i, j = divmod(index // 2, n_j)
                on, off = run.edges
                got = edge_figures(figures, 0, vdd, run.load_f, on, run.label)
                edge = "rise" if on.output_rises else "fall"
                tables[f"cell_{edge}"][i][j] = got["delay"] * 1e9
                tables[f"{edge}_transition"][i][j] = got["slew"] * 1e9
                tables[f"{edge}_power"][i][j] = got["energy"] * 1e12
                if index // 2 == centre:
                    for k, e in enumerate(run.edges):
                        got = edge_figures(figures, k, vdd, run.load_f, e, run.label)
                        rising = wave_level(run.waves[arc.pin], e.end) > wave_level(run.waves[arc.pin], e.start)
                        caps[arc.pin]["rise" if rising else "fall"].append(got["cin"] * 1e12)
            timings.append({"pin": arc.output, "related": arc.pin, "type": "three_state_enable", "sense": arc.sense,
                            "tables": tables})
            # off from 1 is Liberty's cell_fall of the disable arc, off from 0 its cell_rise; the output is held by a
            # source, so the delay does not depend on the load
            off_name, off_keys, off_runs = self.disable[name]
            for (i, from_one), run, figures in zip(off_keys, off_runs, results[off_name]):
                got = edge_figures(figures, 0, vdd, run.load_f, run.edges[0], run.label)
                for j in range(n_j):
                    disable["cell_fall" if from_one else "cell_rise"][i][j] = got["delay"] * 1e9
            off_arc = next(a for a in self.arcs if a.kind == "disable" and a.pin == arc.pin and a.output == arc.output)
            timings.append({"pin": arc.output, "related": arc.pin, "type": "three_state_disable",
                            "sense": off_arc.sense, "tables": disable})

        pins = []
        hidden = self.hidden_tables(results)
        for pin in cell.inputs:
            rise, fall = caps[pin]["rise"], caps[pin]["fall"]
            if not rise or not fall:
                raise CharError(f"{self.where(pin)}: no measured edge gives its capacitance")
            r, f = sum(rise) / len(rise), sum(fall) / len(fall)
            pins.append({"name": pin, "direction": "input", "rise_cap": r, "fall_cap": f, "cap": (r + f) / 2,
                         "hidden_power": hidden.get(pin, [])})
        for output in cell.outputs:
            entry = {"name": output.name, "direction": "output", "function": output.function,
                     "three_state": output.three_state, "max_cap": cell.loads_pf[-1] if cell.loads_pf else None,
                     "timings": [t for t in timings if t["pin"] == output.name]}
            if output.three_state:
                figures = results[self.where(f"{output.name}_off_capacitance")][0]
                entry["rise_cap"] = abs(figures["qi0"]) / vdd * 1e12
                entry["fall_cap"] = abs(figures["qi1"]) / vdd * 1e12
                entry["cap"] = (entry["rise_cap"] + entry["fall_cap"]) / 2
            pins.append(entry)
        data["pins"] = pins
        for entry in pins:
            for timing in entry.get("timings", []):
                for table, values in timing["tables"].items():
                    for i, row in enumerate(values):
                        for j, value in enumerate(row):
                            if not math.isfinite(value):
                                raise CharError(f"{self.where(timing['related'] + '->' + entry['name'])}: {table} "
                                                f"at point {i},{j} is {value}")
        return data


def wave_level(wave, t):
    """The level of a piecewise-linear wave at time t."""
    if t <= wave[0][0]:
        return wave[0][1]
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return wave[-1][1]


def cell_list(names):
    """The cells to characterise: known, each named once, with arcs that their pins allow, and at least one with
    devices."""
    names = list(names)
    if not names:
        raise CharError("no cell named")
    places = {}
    for place, name in enumerate(names, 1):
        if name in places:
            raise CharError(f"cell {name} named twice (places {places[name]} and {place})")
        places[name] = place
        try:
            cellspec.arcs(cellspec.cell(name))
        except KeyError as error:
            raise CharError(error.args[0]) from None
        except ValueError as error:
            raise CharError(str(error)) from None
    if all(cellspec.cell(name).kind == "tap" for name in names):
        raise CharError(f"no cell to characterise in {' '.join(names)}: a tap has no devices")
    return names


def check_ports(cell, netlist):
    """The subckt's ports must be the cell's supplies, inputs and outputs, no more and no fewer."""
    ports = subckt_ports(netlist, cell.name)
    wanted = list(SUPPLIES) + list(cell.inputs) + [output.name for output in cell.outputs]
    extra = [port for port in ports if port not in wanted]
    missing = [port for port in wanted if port not in ports]
    faults = []
    if extra:
        faults.append(f"port {', '.join(extra)}, which the cell does not have")
    if missing:
        faults.append(f"no port {', '.join(missing)}")
    if faults:
        raise CharError(f"{cell.name}: {netlist} has {', and '.join(faults)}")


def characterise(names, corner_list, count, work=CHAR, extracted=EXTRACTED, models=spice.MODELS, log=print):
    """Liberty data {corner name: [cell data]} for the named cells; raises CharError naming every failure.

    The work folder is held for the whole run, so a second run on it is refused.
    """
    names = cell_list(names)
    seen = set()
    for corner in corner_list:
        if corner.name in seen:
            raise CharError(f"corner {corner.name} given twice")
        seen.add(corner.name)
    with owned(work):
        try:
            return _characterise(names, corner_list, count, Path(work), Path(extracted), models, log)
        except OSError as error:
            raise CharError(f"{error.filename or work}: {error.strerror or error}") from None


def _characterise(names, corner_list, count, work, extracted, models, log):
    libraries = {corner.name: [] for corner in corner_list}
    for name in names:
        cell = cellspec.cell(name)
        if cell.kind != "tap":
            check_ports(cell, extracted / f"{name}.spice")
    plans = []
    for corner in corner_list:
        for name in names:
            cell = cellspec.cell(name)
            if cell.kind == "tap":
                libraries[corner.name].append({"name": name, "kind": "tap", "pins": [], "leakage": [],
                                               "cell_leakage": 0.0, "loads": []})
                continue
            plans.append(Plan(cell, corner, extracted / f"{name}.spice", models, work))
    # the longest jobs, the table sweeps, go first so that the pool does not end on one of them
    jobs = [job for plan in plans for job in plan.sweep_jobs()]
    sweeps = len(jobs)
    jobs += [job for plan in plans for job in plan.first_jobs()]
    log(f"char: {sweeps} table sweeps and {len(jobs) - sweeps} leakage, capacitance and hidden-power runs on {count} "
        f"workers")
    results = run_all(jobs, count)
    times = {job.name: round(job.seconds, 1) for job in jobs}
    (work / "jobs.json").write_text(json.dumps({"workers": count, "seconds": times}, indent=1) + "\n")
    errors = []
    for plan in plans:
        try:
            libraries[plan.corner.name].append(plan.tables(results))
            plan.record()
        except CharError as error:
            errors.append(str(error))
    if errors:
        raise CharError("\n".join(errors))
    order = {name: k for k, name in enumerate(names)}
    for corner in libraries:
        libraries[corner].sort(key=lambda c: order[c["name"]])
    return libraries
