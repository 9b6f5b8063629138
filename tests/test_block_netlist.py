"""The bus-select block's netlist writer: the committed lane table, and lane tables that it must refuse."""

import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

from portage import block
from portage.block import BlockError, Netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "block"
TABLE = ROOT / "block" / "portage_bussel16_central.lanes.toml"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
LANE_OF_BIT = {bit: f"lane{bit // 4}" for bit in range(16)}
OUTPUTS = {"X", "Y", "Z", "HI", "LO"}

INSTANCE = re.compile(r"^  (\w+) (\w+) \(\n(.*?)\n  \);$", re.M | re.S)
PIN = re.compile(r"^    \.(\w+)\(([^()]*)\),?$", re.M)


def parse(text):
    """{instance name: (cell, {pin: net})} of a netlist that netlist_text wrote."""
    found = {}
    for cell, name, body in INSTANCE.findall(text):
        assert name not in found, f"instance {name} written twice"
        pins = dict(PIN.findall(body))
        assert len(pins) == body.count("\n") + 1, f"{name}: a connection was not read: {body}"
        found[name] = (cell, pins)
    return found


def drivers(instances):
    """{net: [(instance, pin)]} of every output pin."""
    found = {}
    for name, (_, pins) in instances.items():
        for pin, net in pins.items():
            if pin in OUTPUTS:
                found.setdefault(net, []).append((name, pin))
    return found


def loads(instances, net):
    return [(name, pin) for name, (_, pins) in instances.items() for pin, other in pins.items()
            if other == net and pin not in OUTPUTS]


@pytest.fixture(scope="module")
def committed():
    text = block.netlist_text(block.read_lanes(TABLE))
    return text, parse(text)


# the committed lane table

def test_committed_cell_counts(committed):
    text, instances = committed
    counts = {}
    for cell, _ in instances.values():
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == {"portage_mux2_4": 48, "portage_ebufn_8": 32, "portage_inv_4": 4, "portage_tiehi_1": 4,
                      "portage_tielo_1": 4}
    assert len(instances) == 92
    # every instance the text holds was parsed
    assert len(re.findall(r"^  portage_\w+ \w+ \($", text, re.M)) == 92


def test_committed_every_bit_has_one_driver_and_one_park_driver(committed):
    _, instances = committed
    on_bus = {}
    for name, (cell, pins) in instances.items():
        if pins.get("Z", "").startswith("y["):
            on_bus.setdefault(pins["Z"], []).append(name)
    assert sorted(on_bus) == sorted(f"y[{bit}]" for bit in range(16))
    for bit in range(16):
        assert sorted(on_bus[f"y[{bit}]"]) == [f"drive_{bit}", f"park_{bit}"]
        assert instances[f"drive_{bit}"][0] == "portage_ebufn_8"
        assert instances[f"park_{bit}"][0] == "portage_ebufn_8"
    # nothing else drives y, and no net has two drivers but y
    for net, pins in drivers(instances).items():
        if not net.startswith("y["):
            assert len(pins) == 1, f"{net} has drivers {pins}"


def test_committed_writer_pins(committed):
    """sel[0]=0 picks a (or c), sel[1]=0 picks a or b; oe_n low drives the pick; park high drives a one."""
    _, instances = committed
    driven = drivers(instances)
    for bit in range(16):
        lane = LANE_OF_BIT[bit]
        d = f"d[{bit}]" if bit < 12 else f"d_pad_{bit}"
        assert instances[f"mux_ab_{bit}"] == ("portage_mux2_4", {"A0": f"a[{bit}]", "A1": f"b[{bit}]", "S": "sel[0]",
                                                                 "X": f"pick_ab_{bit}"})
        assert instances[f"mux_cd_{bit}"] == ("portage_mux2_4", {"A0": f"c[{bit}]", "A1": d, "S": "sel[0]",
                                                                 "X": f"pick_cd_{bit}"})
        assert instances[f"mux_{bit}"] == ("portage_mux2_4", {"A0": f"pick_ab_{bit}", "A1": f"pick_cd_{bit}",
                                                              "S": "sel[1]", "X": f"pick_{bit}"})
        assert instances[f"drive_{bit}"][1] == {"A": f"pick_{bit}", "TE_B": "oe_n", "Z": f"y[{bit}]"}
        park = instances[f"park_{bit}"][1]
        assert park["Z"] == f"y[{bit}]"
        # park A from the lane's own tiehi, TE_B from the lane's own inverter of park
        assert driven[park["A"]] == [(f"{lane}_tiehi", "HI")]
        assert instances[f"{lane}_tiehi"][0] == "portage_tiehi_1"
        assert driven[park["TE_B"]] == [(f"{lane}_park_inv", "Y")]
        assert instances[f"{lane}_park_inv"] == ("portage_inv_4", {"A": "park", "Y": f"{lane}_park_n"})


def test_committed_tie_cells(committed):
    """Each lane's tiehi feeds only its four park drivers; each missing bit of d has a tielo of its own."""
    _, instances = committed
    for index in range(4):
        lane = f"lane{index}"
        one = instances[f"{lane}_tiehi"][1]["HI"]
        assert sorted(loads(instances, one)) == sorted((f"park_{bit}", "A") for bit in range(4 * index, 4 * index + 4))
        park_n = instances[f"{lane}_park_inv"][1]["Y"]
        assert sorted(loads(instances, park_n)) == sorted((f"park_{bit}", "TE_B")
                                                          for bit in range(4 * index, 4 * index + 4))
    tielo = {name: pins["LO"] for name, (cell, pins) in instances.items() if cell == "portage_tielo_1"}
    assert len(set(tielo.values())) == 4
    for name, net in tielo.items():
        assert len(loads(instances, net)) == 1, f"{name} drives {loads(instances, net)}"


def test_committed_bit_15_and_bit_11(committed):
    _, instances = committed
    driven = drivers(instances)
    pad = instances["mux_cd_15"][1]["A1"]
    [(tie, pin)] = driven[pad]
    assert (instances[tie][0], pin) == ("portage_tielo_1", "LO")
    assert instances["mux_cd_11"][1]["A1"] == "d[11]"
    for bit in (0, 15):
        assert instances[f"mux_ab_{bit}"][1]["A0"] == f"a[{bit}]"
        assert instances[f"mux_ab_{bit}"][1]["A1"] == f"b[{bit}]"
        assert instances[f"mux_cd_{bit}"][1]["A0"] == f"c[{bit}]"
    assert instances["mux_cd_0"][1]["A1"] == "d[0]"
    # d has bits 11:0 only
    assert not re.search(r"\bd\[1[2-5]\]", committed[0])


def test_committed_no_constants(committed):
    text, _ = committed
    assert "1'b" not in text
    assert not re.search(r"'\s*[sS]?[bBoOdDhH]", text)
    assert not re.search(r"\(\s*'?[0-9]", text), "a pin is connected to a number"


def test_committed_wires_declared_and_used(committed):
    text, instances = committed
    wires = re.findall(r"^  wire (\w+);$", text, re.M)
    assert len(wires) == len(set(wires))
    nets = {re.sub(r"\[\d+\]$", "", net) for _, pins in instances.values() for net in pins.values()}
    ports = {entry.name for entry in block.PORTS}
    assert nets - ports == set(wires)


def test_committed_parses(committed, tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text(committed[0])
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "/dev/null", str(netlist), *map(str, MODELS)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower(), result.stderr


def test_cli_writes_the_netlist(tmp_path):
    out = tmp_path / "sub" / "block.v"
    assert block.main(["--lanes", str(TABLE), "--out", str(out)]) == 0
    assert out.read_text() == block.netlist_text(block.read_lanes(TABLE))
    assert sorted(path.name for path in out.parent.iterdir()) == ["block.v"]


def test_bits_15_12_passes():
    table = block.read_lanes(CASES / "bits_15_12.toml")
    assert table.lanes[-1].bits == (12, 13, 14, 15)
    assert len(parse(block.netlist_text(table))) == 92


# lane tables that are refused

BAD = {
    # case: (fragments the message holds, lanes it names, bit it names)
    "bits_16_12.toml": (["y has bits 15:0"], ["lane3"], 16),
    "lane_missing_7_4.toml": (["in no lane"], [], 4),
    "overlap_8_first.toml": (["already driven"], ["lane1", "lane2"], 8),
    "overlap_8_second.toml": (["already driven"], ["lane1", "lane2"], 8),
    "pad_missing.toml": (["source d", "no pad"], ["lane3"], 12),
    "pad_constant_1b0.toml": (["constant", "1'b0"], ["lane3"], 12),
    "pad_constant_0.toml": (["constant", "'0'"], ["lane3"], 12),
    "pad_constant_unbased.toml": (["constant", "'0"], ["lane3"], 12),
    "cell_unknown.toml": (["portage_mux2_9", "not a cell of the central library"], ["lane1"], None),
    "pair_inv.toml": (["pair", "portage_inv_4", "no mux2"], ["lane2"], None),
    "park_data_tielo.toml": (["park.data", "portage_tielo_1", "no tie-high cell"], ["park"], None),
    "pad_tiehi.toml": (["pad", "portage_tiehi_1", "no tie-low cell"], ["lane3"], None),
    "bits_dash.toml": (["'3-0'", "MSB:LSB"], ["lane0"], None),
    "bits_upwards.toml": (["'0:3'", "MSB first"], ["lane0"], None),
    "key_missing.toml": (["no driver"], ["lane2"], None),
    "key_unknown.toml": (["unknown key 'enable'"], ["lane1"], None),
    "syntax_error.toml": (["line 20"], [], None),
    "absent.toml": (["no lane table"], [], None),
    "not_utf8.toml": (["UTF-8"], [], None),
    "lane_not_array.toml": (["lane", "array of tables", "[[lane]]"], [], None),
    "pad_not_table.toml": (["pad", "table"], ["lane3"], None),
    "library_array.toml": (["library", "central"], [], None),
    "park_not_table.toml": (["park", "table"], [], None),
    "name_missing.toml": (["no name"], ["[[lane]] number 2"], None),
    "name_twice.toml": (["two lanes are named lane1"], ["lane1"], None),
    "bits_huge.toml": (["y has bits 15:0"], ["lane3"], 16),
    "bits_3000000000.toml": (["y has bits 15:0"], ["lane3"], 16),
    "bits_digits.toml": (["bits holds a number of 5000 digits"], ["lane3"], None),
    "block_true.toml": (["block is True, not a name in quotes"], [], None),
    "block_keyword.toml": (["block name 'module' is a Verilog keyword"], [], None),
    "block_keyword_sv.toml": (["block name 'logic' is a Verilog keyword"], [], None),
    "block_cell.toml": (["block name 'portage_mux2_4' is a cell of the central library"], [], None),
    "name_true.toml": (["[[lane]] number 3: name is True, not a name in quotes"], [], None),
}


@pytest.fixture
def bounded_memory():
    """Holds the address space to a gigabyte past its present size, so that a writer that lists every bit of a huge
    range fails with MemoryError rather than filling the machine."""
    soft, hard = resource.getrlimit(resource.RLIMIT_AS)
    size = int(Path("/proc/self/statm").read_text().split()[0]) * resource.getpagesize()
    limit = size + (1 << 30)
    if hard != resource.RLIM_INFINITY:
        limit = min(limit, hard)
    resource.setrlimit(resource.RLIMIT_AS, (limit, hard))
    yield
    resource.setrlimit(resource.RLIMIT_AS, (soft, hard))


def refused(case):
    path = CASES / case
    with pytest.raises(BlockError) as caught:
        block.read_lanes(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    return message[len(f"{path}: "):]


@pytest.mark.parametrize("case", sorted(BAD))
def test_refused(case, bounded_memory):
    fragments, lanes, bit = BAD[case]
    message = refused(case)
    for fragment in fragments:
        assert fragment in message, message
    for lane in lanes:
        assert re.search(rf"(?<!\w){re.escape(lane)}\b", message), f"{lane} not named: {message}"
    if bit is not None:
        assert re.search(rf"\bbit {bit}\b", message), f"bit {bit} not named: {message}"
        assert re.findall(r"\bbit (\d+)\b", message) == [str(bit)], message
    else:
        assert not re.search(r"\bbit \d", message), message


def test_cases_are_all_listed():
    assert sorted(path.name for path in CASES.glob("*.toml")) == sorted(set(BAD) - {"absent.toml"} | {"bits_15_12.toml"})


def test_missing_lane_names_no_lane():
    message = refused("lane_missing_7_4.toml")
    assert not re.search(r"lane\d", message), message


def test_overlap_names_the_lane_already_there():
    assert "lane2 bit 8: the bit is already driven by lane1" in refused("overlap_8_first.toml")
    assert "lane1 bit 8: the bit is already driven by lane2" in refused("overlap_8_second.toml")


@pytest.mark.parametrize("case", sorted(BAD))
def test_cli_refuses_and_leaves_no_netlist(case, tmp_path, capsys, bounded_memory):
    out = tmp_path / "block.v"
    out.write_text("// an older netlist\nmodule portage_bussel16_central; endmodule\n")
    assert block.main(["--lanes", str(CASES / case), "--out", str(out)]) == 1
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []
    error = capsys.readouterr().err
    assert error.startswith("block: ") and "Traceback" not in error, error


def test_cli_refuses_a_directory(tmp_path):
    out = tmp_path / "block.v"
    out.write_text("// an older netlist\n")
    with pytest.raises(BlockError, match="lane table"):
        block.read_lanes(tmp_path)
    assert block.main(["--lanes", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()


def test_cli_out_on_the_lane_table_keeps_the_table(tmp_path):
    lanes = tmp_path / "lanes.toml"
    shutil.copy(TABLE, lanes)
    assert block.main(["--lanes", str(lanes), "--out", str(lanes)]) == 1
    assert lanes.read_text() == TABLE.read_text()
    assert block.main(["--lanes", str(lanes), "--out", str(tmp_path / "." / "lanes.toml")]) == 1
    assert lanes.read_text() == TABLE.read_text()


def test_keywords_are_keywords_to_icarus(tmp_path):
    """Every name that the writer refuses as a keyword is one that Icarus -g2012 will not take as a module name."""
    netlist = tmp_path / "block.v"
    netlist.write_text("module portage_plain (a);\n  input a;\nendmodule\n")
    result = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(netlist)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    assert len(block.KEYWORDS) == 248
    taken = []
    for keyword in sorted(block.KEYWORDS):
        netlist.write_text(f"module {keyword} (a);\n  input a;\nendmodule\n")
        result = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(netlist)], capture_output=True,
                                text=True, timeout=60)
        if result.returncode == 0:
            taken.append(keyword)
    assert taken == []


@pytest.mark.parametrize("net", ["1'b0", "1'b1", "1'bz", "0", "1", "2", "'0", "'1", "'b1", "4'hF", "16'd0",
                                 "1 'b 0", " 0 ", "8'sh7f", ""])
def test_netlist_refuses_constants(net):
    netlist = Netlist()
    with pytest.raises(BlockError, match=r"mux_cd_15 \(portage_mux2_4\) pin A1"):
        netlist.add("portage_mux2_4", "mux_cd_15", {"A0": "c[15]", "A1": net, "S": "sel[0]", "X": "pick_cd_15"})
    assert netlist.instances == []


@pytest.mark.parametrize("net", ["a[0]", "d_pad_12", "lane3_one", "oe_n", "b1", "h0"])
def test_netlist_takes_nets(net):
    netlist = Netlist()
    netlist.add("portage_mux2_4", "mux_cd_15", {"A0": "c[15]", "A1": net, "S": "sel[0]", "X": "pick_cd_15"})
    assert len(netlist.instances) == 1
