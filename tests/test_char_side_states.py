import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from portage import spice
from portage.char import cellspec, characterise
from portage.char.liberty import LibertyError, parse, timing_tables
from portage.char.logic import when
from portage.char.run import CharError

ROOT = Path(__file__).parent.parent
MUX = ROOT / "build" / "extracted" / "portage_mux2_4.spice"
SHARE = 0.05
FLOOR_NS = 0.002
STEP_S = 2e-12
LEAD_S = 0.1e-9
SETTLE_S = {"tt": 1.0e-9, "ss": 2.0e-9}

# (slew ns, load pF): the long-slew columns where the two states cross, and the table's far corners
POINTS = ((1.5, 0.001), (0.65, 0.001), (1.5, 0.2), (0.01, 0.001))
# the two states in which S moves X, as (A0, A1)
STATES = {"A0&!A1": (True, False), "!A0&A1": (False, True)}


class Shortfall(AssertionError):
    pass


def judge(table_ns, simulated_ns, what):
    """The table point against the slowest side state: within 5 % or 2 ps of it, whichever is looser."""
    if not simulated_ns:
        raise Shortfall(f"{what}: no side state simulated")
    for key, value in simulated_ns.items():
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise Shortfall(f"{what}: state {key} gives {value!r}")
    if not isinstance(table_ns, float) or not math.isfinite(table_ns):
        raise Shortfall(f"{what}: Liberty gives {table_ns!r}")
    slowest = max(simulated_ns, key=lambda key: simulated_ns[key])
    worst = simulated_ns[slowest]
    allowed = max(SHARE * worst, FLOOR_NS)
    if table_ns < worst - allowed:
        raise Shortfall(f"{what}: Liberty {table_ns * 1e3:.1f} ps is {(1 - table_ns / worst):.1%} below state "
                        f"{slowest} at {worst * 1e3:.1f} ps")
    if table_ns > worst + allowed:
        raise Shortfall(f"{what}: Liberty {table_ns * 1e3:.1f} ps is {(table_ns / worst - 1):.1%} above state "
                        f"{slowest} at {worst * 1e3:.1f} ps, the slowest")
    return slowest


def library(corner):
    path = ROOT / "lib" / f"portage_central_{corner.name}.lib"
    text = path.read_text()
    attrs = parse(text)["attrs"]
    # the deck below measures at 50 %, and slews from 20 % to 80 % as they are
    wanted = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
              "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}
    stated = {key: float(attrs[key]) if key in attrs else None for key in wanted}
    assert stated == wanted, f"{path}: thresholds {stated}"
    found = [arc for arc in timing_tables(text, str(path))["portage_mux2_4"]
             if arc["related"] == "S" and arc["pin"] == "X" and arc["type"] == "combinational"]
    if len(found) != 1:
        raise LibertyError(f"{path}: {len(found)} S to X arcs of portage_mux2_4, not one")
    return found[0]


def table_point(arc, table, slew_ns, load_pf):
    slews, loads = arc["indices"][table]
    for what, points, value in (("slew", slews, slew_ns), ("load", loads, load_pf)):
        if value not in points:
            raise LibertyError(f"{table}: {what} {value} is not an index point of {points}")
    return arc[table][slews.index(slew_ns)][loads.index(load_pf)]


def deck(corner, netlist):
    """One copy of the cell for each state and point, S rising then falling, each copy on its own sources."""
    vdd = corner.vdd
    ports = spice.subckt_ports(netlist, "portage_mux2_4")
    lines = ["* portage_mux2_4 S to X in each side state", f'.lib "{spice.MODELS}" {corner.process}',
             f'.include "{netlist}"', f".temp {corner.temp:g}", f"vdd vdd 0 {vdd}"]
    measures, stop = [], 0.0
    for k, ((key, (a0, a1)), (slew_ns, load_pf)) in enumerate(
            (state, point) for state in STATES.items() for point in POINTS):
        ramp = slew_ns / 0.6 * 1e-9
        settle = SETTLE_S[corner.process] + 40e-9 * load_pf
        t1 = LEAD_S
        t2 = t1 + ramp + settle
        end = t2 + ramp + settle
        stop = max(stop, end)
        nets = {"A0": f"a0_{k}", "A1": f"a1_{k}", "S": f"s_{k}", "X": f"x_{k}", "VGND": "0", "VNB": "0",
                "VPB": "vdd", "VPWR": "vdd"}
        lines += [f"x{k} {' '.join(nets[port] for port in ports)} portage_mux2_4",
                  f"va0_{k} a0_{k} 0 {vdd if a0 else 0}", f"va1_{k} a1_{k} 0 {vdd if a1 else 0}",
                  f"vs_{k} s_{k} 0 pwl(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {vdd} {t2:.6g} {vdd} {t2 + ramp:.6g} 0)",
                  f"cx_{k} x_{k} 0 {load_pf}p"]
        # with A1 high, X follows S; with A0 high, it goes the other way
        s_for_rise = "rise" if a1 else "fall"
        s_for_fall = "fall" if a1 else "rise"
        lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
        measures += [
            f"meas tran cell_rise_{k} trig v(s_{k}) val={mid} {s_for_rise}=1 targ v(x_{k}) val={mid} rise=1",
            f"meas tran cell_fall_{k} trig v(s_{k}) val={mid} {s_for_fall}=1 targ v(x_{k}) val={mid} fall=1",
            f"meas tran rise_transition_{k} trig v(x_{k}) val={lo} rise=1 targ v(x_{k}) val={hi} rise=1",
            f"meas tran fall_transition_{k} trig v(x_{k}) val={hi} fall=1 targ v(x_{k}) val={lo} fall=1"]
    lines += [".control", f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, folder):
    assert MUX.exists(), f"{MUX} is missing: make lib writes it"
    (folder / "deck.sp").write_text(deck(corner, MUX))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not re.search(r"\bfailed\b|\berror\b", text, re.IGNORECASE), text
    found = {}
    for k, (key, point) in enumerate((key, point) for key in STATES for point in POINTS):
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            match = re.search(rf"^{table}_{k}\s*=\s*(\S+)", text, re.M)
            assert match, f"{table}_{k} is not in the ngspice output"
            found.setdefault((table, point), {})[key] = float(match.group(1)) * 1e9
    return found


@pytest.fixture(scope="module", params=spice.corners(), ids=lambda corner: corner.name)
def measured(request, tmp_path_factory):
    corner = request.param
    return corner, simulate(corner, tmp_path_factory.mktemp(corner.name))


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("point", POINTS, ids=lambda point: f"{point[0]}ns_{point[1]}pF")
def test_select_table_holds_the_slowest_state(measured, table, point):
    corner, found = measured
    value = table_point(library(corner), table, *point)
    judge(value, found[(table, point)], f"{corner.name} S->X {table} at {point[0]} ns, {point[1]} pF")


# the judge itself

@pytest.mark.parametrize("order", [("A0&!A1", "!A0&A1"), ("!A0&A1", "A0&!A1")])
def test_judge_takes_the_slower_state_in_either_order(order):
    values = {"A0&!A1": 0.558, "!A0&A1": 0.5067}
    simulated = {key: values[key] for key in order}
    assert judge(0.556, simulated, "here") == "A0&!A1"
    # the table of the faster state, 9.2 % below the slower
    with pytest.raises(Shortfall, match=r"here: Liberty 506\.7 ps is 9\.2% below state A0&!A1 at 558\.0 ps"):
        judge(0.5067, simulated, "here")


# 5 % of 558 ps sets the limit, and for 30 ps the 2 ps floor, which is looser than its 1.5 ps
@pytest.mark.parametrize("slower, faster, allowed", [(0.558, 0.40, 0.05 * 0.558), (0.0300, 0.0289, 0.002)])
@pytest.mark.parametrize("offset, passes", [(-1, True), (1, False)], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [-1, 1], ids=["below", "above"])
def test_judge_limit_just_inside_and_past(slower, faster, allowed, offset, passes, sign):
    table = slower + sign * (allowed + offset * 1e-6)
    if passes:
        judge(table, {"a": slower, "b": faster}, "here")
    else:
        with pytest.raises(Shortfall, match="below" if sign < 0 else "above"):
            judge(table, {"a": slower, "b": faster}, "here")


@pytest.mark.parametrize("table, simulated, message", [
    (0.5, {}, "no side state"),
    (0.5, {"a": 0.5, "b": math.nan}, "state b gives nan"),
    (0.5, {"a": math.inf, "b": 0.5}, "state a gives inf"),
    (0.5, {"a": 0.5, "b": -0.1}, "state b gives -0.1"),
    (0.5, {"a": 0.5, "b": None}, "state b gives None"),
    (math.nan, {"a": 0.5}, "Liberty gives nan"),
    (None, {"a": 0.5}, "Liberty gives None"),
])
def test_judge_refuses_missing_or_garbled_figures(table, simulated, message):
    with pytest.raises(Shortfall, match=message):
        judge(table, simulated, "here")


def test_point_off_the_index_refused():
    arc = {"indices": {"cell_rise": [[0.01, 1.5], [0.001, 0.2]]}, "cell_rise": [[1.0, 2.0], [3.0, 4.0]]}
    assert table_point(arc, "cell_rise", 1.5, 0.001) == 3.0
    with pytest.raises(LibertyError, match="slew 1.4 is not an index point"):
        table_point(arc, "cell_rise", 1.4, 0.001)
    with pytest.raises(LibertyError, match="load 0.002 is not an index point"):
        table_point(arc, "cell_rise", 1.5, 0.002)


# the plan: every side state swept, every point from the slowest

TT = spice.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
CELL = cellspec.cell("portage_mux2_4")


def mux_plan(tmp_path):
    assert MUX.exists(), f"{MUX} is missing: make lib writes it"
    return characterise.Plan(CELL, TT, MUX, spice.MODELS, tmp_path)


def test_every_side_state_is_swept(tmp_path):
    plan = mux_plan(tmp_path)
    jobs = plan.sweep_jobs()
    swept = sorted((arc.pin, when(state)) for arc, state, _ in plan.sweeps.values())
    wanted = sorted((arc.pin, when(state)) for arc in cellspec.arcs(CELL) for state in arc.side_states)
    assert swept == wanted and len(swept) == 6
    assert len({job.folder for job in jobs}) == len(jobs) == 6
    for job in jobs:
        assert len(job.labels) == len(cellspec.SLEWS_NS) * len(CELL.loads_pf)


def crossing(state, rises, i, j, row):
    """A figure in s that is larger for A0&!A1 above slew row `row` and for the other state below it."""
    slope = 1 if state == {"A0": True, "A1": False} else -1
    return 1e-10 * (5 + slope * (i - row) + (0.5 if rises else 0)) + 1e-11 * j


# the delays cross between slew rows 4 and 5, the slews between rows 2 and 3
DELAY_ROW, SLEW_ROW = 4.5, 2.5


def fake_sweeps(plan):
    n_j = len(CELL.loads_pf)
    results = {}
    for name, (arc, state, runs) in plan.sweeps.items():
        rows = []
        for index, run in enumerate(runs):
            i, j = divmod(index, n_j)
            figures = {}
            for k, edge in enumerate(run.edges):
                delay = crossing(state, edge.output_rises, i, j, DELAY_ROW) if arc.pin == "S" else 1e-10
                slew = crossing(state, edge.output_rises, i, j, SLEW_ROW) if arc.pin == "S" else 1e-10
                figures.update({f"d{k}": delay, f"s{k}": -slew, f"tl{k}": edge.start, f"th{k}": edge.start,
                                f"qp{k}": -delay * 1e-4, f"qb{k}": 0.0, f"qi{k}": -1e-15, f"ip{k}": 0.0, f"ib{k}": 0.0,
                                f"v{k}": TT.vdd if edge.output_rises else 0.0})
            rows.append(figures)
        results[name] = rows
    return results


def test_tables_take_the_slower_state_at_each_point(tmp_path):
    plan = mux_plan(tmp_path)
    plan.sweep_jobs()
    select = next(arc for arc in plan.arcs if arc.pin == "S")
    tables = plan.combinational_tables(select, fake_sweeps(plan))
    states = ({"A0": True, "A1": False}, {"A0": False, "A1": True})
    for i in range(7):
        for j in range(7):
            for edge, rises in (("rise", True), ("fall", False)):
                delay = max(crossing(state, rises, i, j, DELAY_ROW) for state in states)
                slew = max(crossing(state, rises, i, j, SLEW_ROW) for state in states)
                # the energy is that of the slower state, less the load's charge on a rising edge
                energy = delay * 1e-4 * TT.vdd - (CELL.loads_pf[j] * 1e-12 * TT.vdd ** 2 if rises else 0)
                assert tables[f"cell_{edge}"][i][j] == pytest.approx(delay * 1e9)
                assert tables[f"{edge}_transition"][i][j] == pytest.approx(slew * 1e9)
                assert tables[f"{edge}_power"][i][j] == pytest.approx(energy * 1e12)
    plan.record()
    taken = json.loads((plan.work / "side_states.json").read_text())["S_X rise"]
    assert [row[0] for row in taken["delay"]] == ["!A0&A1"] * 5 + ["A0&!A1"] * 2
    assert [row[0] for row in taken["slew"]] == ["!A0&A1"] * 3 + ["A0&!A1"] * 4


def test_tables_fail_a_missing_point(tmp_path):
    plan = mux_plan(tmp_path)
    plan.sweep_jobs()
    results = fake_sweeps(plan)
    name = next(name for name, (arc, _, _) in plan.sweeps.items() if arc.pin == "S")
    results[name] = results[name][:-1]
    select = next(arc for arc in plan.arcs if arc.pin == "S")
    with pytest.raises(CharError, match=re.escape(f"{name}: 48 results for 49 runs")):
        plan.combinational_tables(select, results)
    results = fake_sweeps(plan)
    results[name][10]["d1"] = math.nan
    with pytest.raises(CharError, match=r"portage_mux2_4 S_X (rise|fall) tt_025C_1v80: state .* delay at point 1,3 is nan"):
        plan.combinational_tables(select, results)
