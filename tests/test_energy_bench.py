"""The energy bench's deck against the wire values that the block's SDC uses and the pairs that it must hold."""

import os
import re
from pathlib import Path

import pytest

from portage import energy

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "energy.sp"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def number(word):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", word)
    assert match, f"not a number: {word}"
    return float(match[1]) * SCALE[match[2]]


def params(text):
    return {name: number(value) for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", text)}


def subckt(text, name):
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
    assert match, f"no .subckt {name}"
    return match[0].splitlines()[1:-1]


def test_long_bus_is_one_millimetre_of_platform_met3():
    text = DECK.read_text()
    values = params(text)
    lines = subckt(text, "longbus")
    resistors = [line for line in lines if line.startswith("r")]
    capacitors = [line for line in lines if line.startswith("c")]
    assert len(resistors) == len(capacitors) == 10
    assert all(line.split()[-1] == "{rsection}" for line in resistors)
    assert all(line.split()[-1] == "{csection}" and line.split()[2] == "0" for line in capacitors)

    # set_layer_rc gives pF/um and kohm/um
    rc = (PLATFORM / "setRC.tcl").read_text()
    layer = re.search(r"set_layer_rc -layer met3 -capacitance (\S+) -resistance (\S+)", rc)
    capacitance_per_um, resistance_per_um = float(layer[1]) * 1e-12, float(layer[2]) * 1e3
    assert 10 * values["csection"] == pytest.approx(1000 * capacitance_per_um, rel=1e-4)
    assert 10 * values["rsection"] == pytest.approx(1000 * resistance_per_um, rel=1e-4)


@pytest.mark.parametrize("key, own, kit", [
    ("inv", "portage_inv_4", "sky130_fd_sc_hd__inv_4"),
    ("mux", "portage_mux2_4", "sky130_fd_sc_hd__mux2_4"),
    ("buf", "portage_ebufn_8", "sky130_fd_sc_hd__ebufn_8"),
])
def test_pairs_side_by_side_on_own_supplies(key, own, kit):
    text = DECK.read_text()
    for side, cell in (("own", own), ("kit", kit)):
        instance = re.search(rf"(?m)^x{key}_{side} (.*) {cell}$", text)
        assert instance, f"no x{key}_{side} of {cell}"
        assert f"s{key}_{side}" in instance[1].split(), "the cell is not on its own supply"
        assert re.search(rf"(?m)^v{key}_{side} s{key}_{side} 0 {{vdd}}$", text)
    if key == "buf":
        for side, cell in (("own", own), ("kit", kit)):
            assert len(re.findall(rf"(?m)^xoff_{side}\d+ 0 sbuf_{side} .* bus_{side}\d+ {cell}$", text)) == 3
    else:
        loads = re.findall(rf"(?m)^c{key}_(own|kit) {key}_\1_\w+ 0 (\S+)$", text)
        assert sorted(loads) == [("kit", "{cload}"), ("own", "{cload}")]
    assert params(text)["cload"] == pytest.approx(20e-15)


def test_every_pin_edge_comes_from_a_kit_inverter():
    text = DECK.read_text()
    edge = subckt(text, "edge")
    assert any(line.split()[-1] == "sky130_fd_sc_hd__inv_2" for line in edge)
    assert re.search(r"(?m)^vdrv vdrv 0 \{vdd\}$", text)
    for line in re.findall(r"(?m)^xe\w+ .*$", text):
        assert line.split()[-2:] == ["vdrv", "edge"], line


def test_end_line_is_the_last_measure():
    text = DECK.read_text()
    measures = re.findall(r"(?m)^\.meas tran (\w+) (.*)$", text)
    assert measures[-1] == (energy.END, "max time")


def test_every_window_lies_inside_the_run():
    text = DECK.read_text()
    stop = number(re.search(r"(?m)^\.tran \S+ (\S+)$", text)[1])
    windows = energy.deck_windows(text, "the deck")
    assert len(windows) == 46
    assert all(0 < start < end <= stop for start, end in windows.values())


def deck_value(word, values):
    """A number of the deck, a parameter, or a sum of them in braces."""
    return sum(values[term] if term in values else number(term) for term in word.strip("{}").split("+"))


def source_points(text, source):
    values = params(text)
    line = re.search(rf"(?m)^{source} \w+ 0 pwl\((.*)\)$", text)
    assert line, f"no pwl source {source}"
    words = line[1].split()
    return [(deck_value(t, values), deck_value(v, values)) for t, v in zip(words[::2], words[1::2])]


def pin_edges(text, source):
    """(time, rising) of each edge at the pin that a source's edge inverter drives, which moves against it."""
    points = source_points(text, source)
    return [(start, level > after) for (start, level), (_, after) in zip(points, points[1:]) if after != level]


def pin_high(text, source, time):
    """Whether the pin that a source's edge inverter drives is high at a time, from the source's level then."""
    return [level for start, level in source_points(text, source) if start <= time][-1] == 0


# toggle, key, the pin's source and node, and the sources of the data pins, which must stay still in a half cycle
TOGGLES = [("sel", "mux", "vmux_s", "mux_own_s", ("vmux_a0", "vmux_a1")),
           ("en", "buf", "vbuf_te", "buf_own_te", ("vbuf_a",))]


@pytest.mark.parametrize("toggle, key, source, node, data", TOGGLES, ids=["select", "enable"])
def test_each_half_cycle_holds_one_edge_of_the_pin(toggle, key, source, node, data):
    text = DECK.read_text()
    windows = energy.deck_windows(text, "the deck")
    edges = pin_edges(text, source)
    others = sorted(time for name in data for time, _ in pin_edges(text, name))
    assert [rising for _, rising in edges] == [True, False, True, False]
    for level in (0, 1):
        for rising in (True, False):
            name = f"{toggle}{'r' if rising else 'f'}{level}_{key}_own"
            nth = [time for time, up in edges if up == rising][level]
            start, stop = windows[f"q{name}"]
            assert start == pytest.approx(nth)
            # the half ends at the next edge of any input of the cell
            assert stop == pytest.approx(min(time for time in [t for t, _ in edges] + others if time > start))
            assert not [time for time in others if start < time < stop]
            assert all(pin_high(text, other, start) == bool(level) for other in data)
            supply = re.search(rf"(?m)^\.meas tran q{name} integ i\((\w+)\) ", text)[1]
            assert supply == f"v{key}_own"

            static = re.search(rf"(?m)^\.meas tran i{name} find i\((\w+)\) at=(\S+)$", text)
            assert static and static[1] == supply
            assert number(static[2]) == pytest.approx(stop - 0.1e-9)

            edge, count = "rise" if rising else "fall", level + 1
            first, last = ("0.2", "0.8") if rising else ("0.8", "0.2")
            assert re.search(rf"(?m)^\.meas tran slew{name} trig v\({node}\) val={{{first}\*vdd}} {edge}={count} "
                             rf"targ v\({node}\) val={{{last}\*vdd}} {edge}={count}$", text), name
