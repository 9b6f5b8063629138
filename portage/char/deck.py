"""ngspice decks: one process runs a list of transient runs of one cell in a .control loop, or its static states.

Every run of a deck has the same edges in the same order, so one loop body measures them all; what changes from
run to run (the input waveforms, the load, the windows) is written as vectors that the loop indexes.
"""

import math
from dataclasses import dataclass, field

from portage.spice import Corner

STEPS_PER_RUN = 2000        # the largest time step is the run's length over this count
LEAD_NS = 0.1               # quiet time before the first edge
RESULT = "RESULT"
RESULT_END = "END"          # last word of every result line, so a line cut short is not read
OFF_SHARE = 0.1             # a driver is off when its current has fallen to this share of its on current
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
MEASURES = ("voltage", "current_off", "held", "floating")
TAIL = 10e-12               # the transient runs this far past the run's stop, so a measurement at the stop is inside


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One input edge and what it does to the output: delay, slew and energy are measured over [start, end]."""
    pin: str
    output: str
    output_rises: bool | None     # None: the output goes to high impedance (a disable edge)
    start: float                  # s: the input ramp starts
    end: float                    # s: the output is to have settled
    # "voltage": delay and slew of the output's voltage; "current_off": the output is held by a source, and the
    # delay runs to the source's current falling to OFF_SHARE of its value at the edge's start; "held": the output
    # is to stay at `level`; "floating": the output is off and is to stay where its load keeps it
    measure: str = "voltage"
    level: bool | None = None


@dataclass(frozen=True)
class Run:
    """One transient: piecewise-linear inputs, a load, and its edges."""
    waves: dict                   # pin -> ((t, v), ...), each pin the same vertex count in every run of a deck
    load_f: float
    stop: float
    edges: tuple
    label: str = ""
    # conductance waves ((t, siemens), ...) that pull the loaded output to 0 ("0") or to VDD ("1")
    holds: dict | None = None

    @property
    def max_step(self):
        return self.stop / STEPS_PER_RUN


@dataclass
class Bench:
    cell: str
    ports: tuple                  # the subckt's ports in order
    netlist: str                  # path of the extracted netlist
    models: str                   # path of sky130.lib.spice
    corner: Corner
    title: str
    supplies: dict = field(default_factory=lambda: dict(SUPPLIES))
    output: str | None = None     # the loaded pin


def _number(value, what="a deck value"):
    if not math.isfinite(value):
        raise DeckError(f"{what}: value {value} is not finite")
    return f"{value:.6g}"


def _level(spec, vdd):
    return vdd if spec == "vdd" else float(spec)


def header(bench):
    corner = bench.corner
    for port in bench.supplies:
        if port not in bench.ports:
            raise DeckError(f"{bench.title}: the netlist has no supply port {port}")
    lines = [
        f"* {bench.title}",
        f'.lib "{bench.models}" {corner.process}',
        f'.include "{bench.netlist}"',
        f".temp {_number(corner.temp, f'{bench.title}: corner {corner.name} temp')}",
        ".option seed=1",
    ]
    for port, spec in bench.supplies.items():
        level = _number(_level(spec, corner.vdd), f"{bench.title}: corner {corner.name} supply {port}")
        lines.append(f"vv{port.lower()} {port.lower()} 0 {level}")
    return lines


def instance(bench):
    return f"xdut {' '.join(p.lower() for p in bench.ports)} {bench.cell}"


def transient(bench, runs):
    """The deck text for a list of runs; each prints one RESULT line with every measurement of its edges."""
    if not runs:
        raise DeckError(f"{bench.title}: no runs")
    first = runs[0]
    pins = sorted(first.waves)
    for pin in pins + [e.pin for e in first.edges] + [e.output for e in first.edges]:
        if pin not in bench.ports:
            raise DeckError(f"{bench.title}: the netlist has no pin {pin}")
    for pin in bench.ports:
        if pin not in bench.supplies and pin not in first.waves and pin != bench.output:
            raise DeckError(f"{bench.title}: pin {pin} is neither driven nor the loaded output")
    shape = [(e.pin, e.output, e.output_rises is None, e.measure) for e in first.edges]
    for run in runs:
        if sorted(run.waves) != pins or any(len(run.waves[p]) != len(first.waves[p]) for p in pins):
            raise DeckError(f"{bench.title}: run {run.label} drives other pins or vertex counts than the first run")
        if [(e.pin, e.output, e.output_rises is None, e.measure) for e in run.edges] != shape:
            raise DeckError(f"{bench.title}: run {run.label} has other edges than the first run")
        for edge in run.edges:
            if edge.measure not in MEASURES:
                raise DeckError(f"{bench.title}: run {run.label}: edge measure {edge.measure!r} is not one of "
                                f"{', '.join(MEASURES)}")
            if edge.measure == "held" and edge.level is None:
                raise DeckError(f"{bench.title}: run {run.label}: a held edge of {edge.output} has no level")
            if not 0 <= edge.start < edge.end <= run.stop:
                raise DeckError(f"{bench.title}: run {run.label}: edge window {edge.start}..{edge.end} outside 0..{run.stop}")
        if bool(run.holds) != bool(first.holds):
            raise DeckError(f"{bench.title}: run {run.label} holds the output otherwise than the first run")
        waves = list(run.waves.items()) + [(f"hold {k}", w) for k, w in (run.holds or {}).items()]
        for pin, wave in waves:
            times = [t for t, _ in wave]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise DeckError(f"{bench.title}: run {run.label}: times of {pin} do not increase")
            for point in wave:
                if not all(math.isfinite(value) for value in point):
                    raise DeckError(f"{bench.title}: run {run.label}: {pin} has the point {point}, which is not finite")
        if not math.isfinite(run.load_f):
            raise DeckError(f"{bench.title}: run {run.label}: load {run.load_f} is not finite")

    vdd = bench.corner.vdd
    lines = header(bench)
    for pin in pins:
        wave = " ".join(f"{_number(t)} {_number(v)}" for t, v in first.waves[pin])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({wave})")
    if bench.output:
        lines.append(f"cload {bench.output.lower()} 0 {_number(first.load_f)}")
    if first.holds:
        if not bench.output:
            raise DeckError(f"{bench.title}: a hold needs a loaded output")
        for run in runs:
            if sorted(run.holds or {}) != ["0", "1"] or any(len(run.holds[k]) != len(first.holds[k]) for k in "01"):
                raise DeckError(f"{bench.title}: run {run.label} holds the output otherwise than the first run")
        out = bench.output.lower()
        for k in "01":
            wave = " ".join(f"{_number(t)} {_number(g)}" for t, g in first.holds[k])
            lines.append(f"vhold{k} hold{k} 0 pwl({wave})")
        lines.append(f"bhold {out} 0 i=v(hold0)*v({out})+v(hold1)*(v({out})-{_number(vdd)})")
    lines.append(instance(bench))

    # per-run vectors
    vectors = {"load": [r.load_f for r in runs], "stop": [r.stop + TAIL for r in runs], "tmax": [r.max_step for r in runs]}
    for pin in pins:
        for k in range(len(first.waves[pin])):
            vectors[f"w_{pin.lower()}_t{k}"] = [r.waves[pin][k][0] for r in runs]
            vectors[f"w_{pin.lower()}_v{k}"] = [r.waves[pin][k][1] for r in runs]
    for name in sorted(first.holds or {}):
        for k in range(len(first.holds[name])):
            vectors[f"h{name}_t{k}"] = [r.holds[name][k][0] for r in runs]
            vectors[f"h{name}_g{k}"] = [r.holds[name][k][1] for r in runs]
    for k in range(len(first.edges)):
        vectors[f"e{k}_start"] = [r.edges[k].start for r in runs]
        vectors[f"e{k}_end"] = [r.edges[k].end for r in runs]

    lines += [".control", "set num_threads=1"]
    for name, values in vectors.items():
        lines.append(f"compose {name} values {' '.join(_number(v) for v in values)}")
    lines += ["let n = 0", f"while n < {len(runs)}"]
    for name in vectors:
        # ngspice keeps a one-value vector as a scalar, which can't be indexed
        lines.append(f"  let x_{name} = {name}[n]" if len(runs) > 1 else f"  let x_{name} = {name}")
    for pin in pins:
        pairs = " ".join(f"$&x_w_{pin.lower()}_t{k} $&x_w_{pin.lower()}_v{k}" for k in range(len(first.waves[pin])))
        lines.append(f"  alter @v{pin.lower()}[pwl] = [ {pairs} ]")
    for name in sorted(first.holds or {}):
        pairs = " ".join(f"$&x_h{name}_t{k} $&x_h{name}_g{k}" for k in range(len(first.holds[name])))
        lines.append(f"  alter @vhold{name}[pwl] = [ {pairs} ]")
    if bench.output:
        lines.append("  alter cload $&x_load")
    lines.append("  tran $&x_tmax $&x_stop 0 $&x_tmax")
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    names = []
    for k, edge in enumerate(first.edges):
        pin, out = edge.pin.lower(), edge.output.lower()
        start, end = f"$&x_e{k}_start", f"$&x_e{k}_end"
        if edge.measure == "current_off":
            lines.append(f"  meas tran ion{k} find i(v{out}) at={start}")
            lines.append(f"  let thr{k} = {OFF_SHARE} * ion{k}")
            lines.append(f"  meas tran d{k} trig v({pin}) val={_number(half)} td={start} cross=1 "
                         f"targ i(v{out}) val=$&thr{k} td={start} cross=1")
            names += [f"ion{k}", f"d{k}"]
        elif edge.measure in ("held", "floating"):
            lines.append(f"  meas tran vs{k} find v({out}) at={start}")
            lines.append(f"  meas tran vlo{k} min v({out}) from={start} to={end}")
            lines.append(f"  meas tran vhi{k} max v({out}) from={start} to={end}")
            names += [f"vs{k}", f"vlo{k}", f"vhi{k}"]
        elif edge.output_rises is not None:
            lines.append(f"  meas tran d{k} trig v({pin}) val={_number(half)} td={start} cross=1 "
                         f"targ v({out}) val={_number(half)} td={start} cross=1")
            lines.append(f"  meas tran s{k} trig v({out}) val={_number(low)} td={start} cross=1 "
                         f"targ v({out}) val={_number(high)} td={start} cross=1")
            lines.append(f"  meas tran tl{k} when v({out})={_number(low)} td={start} cross=1")
            lines.append(f"  meas tran th{k} when v({out})={_number(high)} td={start} cross=1")
            names += [f"d{k}", f"s{k}", f"tl{k}", f"th{k}"]
        lines.append(f"  meas tran qp{k} integ i(vvvpwr) from={start} to={end}")
        lines.append(f"  meas tran qb{k} integ i(vvvpb) from={start} to={end}")
        lines.append(f"  meas tran qi{k} integ i(v{pin}) from={start} to={end}")
        lines.append(f"  meas tran v{k} find v({out}) at={end}")
        lines.append(f"  meas tran ip{k} find i(vvvpwr) at={end}")
        lines.append(f"  meas tran ib{k} find i(vvvpb) at={end}")
        names += [f"qp{k}", f"qb{k}", f"qi{k}", f"v{k}", f"ip{k}", f"ib{k}"]
    fields = " ".join(f"{name}=$&{name}" for name in names)
    lines.append(f'  echo "{RESULT} $&n {fields} {RESULT_END}"')
    lines += ["  destroy all", "  let n = n + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def statics(bench, states, off_output=None):
    """Leakage at each state of the inputs (an operating point each), and with off_output a ramp on that output.

    states: list of {pin: bool}; off_output: (pin, {input: bool} that disables it, ramp seconds) or None.
    """
    vdd = bench.corner.vdd
    lines = header(bench)
    inputs = sorted(states[0]) if states and states[0] else []
    for state in states:
        if sorted(state) != inputs:
            raise DeckError(f"{bench.title}: states name different pins")
    for pin in inputs:
        if pin not in bench.ports:
            raise DeckError(f"{bench.title}: the netlist has no pin {pin}")
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines.append(instance(bench))
    lines += [".control", "set num_threads=1"]
    for pin in inputs:
        lines.append(f"compose l_{pin.lower()} values {' '.join(_number(vdd if s[pin] else 0.0) for s in states)}")
    lines += ["let n = 0", f"while n < {len(states)}"]
    for pin in inputs:
        index = "[n]" if len(states) > 1 else ""
        lines += [f"  let x_{pin.lower()} = l_{pin.lower()}{index}", f"  alter v{pin.lower()} $&x_{pin.lower()}"]
    lines += ["  op", "  let ip = i(vvvpwr)", "  let ib = i(vvvpb)",
              f'  echo "{RESULT} $&n ip=$&ip ib=$&ib {RESULT_END}"', "  destroy all", "  let n = n + 1", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
