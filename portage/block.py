"""Structural Verilog of the bus-select block, written from its lane table."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from portage import cells
from portage.char import cellspec
from portage.char.logic import Function, FunctionError, states


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int


PORTS = (
    Port("a", "input", 16),
    Port("b", "input", 16),
    Port("c", "input", 16),
    Port("d", "input", 12),
    Port("sel", "input", 2),
    Port("oe_n", "input", 1),
    Port("park", "input", 1),
    Port("y", "output", 16),
)
BUS = "y"
SOURCES = ("a", "b", "c", "d")

LIBRARIES = {"central": cells.CENTRAL}

# what each place of the lane table asks of its cell: pins and the function that they must give
ROLES = {
    "pair": ("mux2", {"A0": "A0", "A1": "A1", "S": "S"}, "X", "(A0&!S) | (A1&S)", None),
    "final": ("mux2", {"A0": "A0", "A1": "A1", "S": "S"}, "X", "(A0&!S) | (A1&S)", None),
    "driver": ("tri-state buffer", {"A": "A", "TE_B": "TE_B"}, "Z", "A", "TE_B"),
    "park.driver": ("tri-state buffer", {"A": "A", "TE_B": "TE_B"}, "Z", "A", "TE_B"),
    "park.enable": ("inverter", {"A": "A"}, "Y", "!A", None),
    "park.data": ("tie-high cell", {}, "HI", "1", None),
    "pad": ("tie-low cell", {}, "LO", "0", None),
}

# a Verilog number: sized or unsized based ('b, 'o, 'd, 'h), unbased unsized ('0, '1, 'x, 'z) or plain decimal
CONSTANT = re.compile(r"^\s*(\d*\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|'\s*[01xXzZ]|\d[\d_]*)\s*$")
# what a pin may be connected to: a net, or one bit of a port
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[\d+\])?")

# reserved keywords of IEEE Std 1800-2017 (SystemVerilog), Annex B, which include those of IEEE Std 1364; the
# netlist is read by Icarus with -g2012, by Yosys and by OpenROAD
KEYWORDS = frozenset("""
accept_on alias always always_comb always_ff always_latch and assert assign assume automatic before begin bind bins
binsof bit break buf bufif0 bufif1 byte case casex casez cell chandle checker class clocking cmos config const
constraint context continue cover covergroup coverpoint cross deassign default defparam design disable dist do edge
else end endcase endchecker endclass endclocking endconfig endfunction endgenerate endgroup endinterface endmodule
endpackage endprimitive endprogram endproperty endspecify endsequence endtable endtask enum event eventually expect
export extends extern final first_match for force foreach forever fork forkjoin function generate genvar global
highz0 highz1 if iff ifnone ignore_bins illegal_bins implements implies import incdir include initial inout input
inside instance int integer interconnect interface intersect join join_any join_none large let liblist library local
localparam logic longint macromodule matches medium modport module nand negedge nettype new nexttime nmos nor
noshowcancelled not notif0 notif1 null or output package packed parameter pmos posedge primitive priority program
property protected pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent pure rand randc randcase
randsequence rcmos real realtime ref reg reject_on release repeat restrict return rnmos rpmos rtran rtranif0 rtranif1
s_always s_eventually s_nexttime s_until s_until_with scalared sequence shortint shortreal showcancelled signed small
soft solve specify specparam static string strong strong0 strong1 struct super supply0 supply1 sync_accept_on
sync_reject_on table tagged task this throughout time timeprecision timeunit tran tranif0 tranif1 tri tri0 tri1
triand trior trireg type typedef union unique unique0 unsigned until until_with untyped use uwire var vectored virtual
void wait wait_order wand weak weak0 weak1 while wildcard wire with within wor xnor xor
""".split())


@dataclass
class Lane:
    name: str
    bits: tuple
    pair: str
    final: str
    driver: str
    pad: dict = field(default_factory=dict)


@dataclass
class LaneTable:
    block: str
    library: str
    park_driver: str
    park_data: str
    park_enable: str
    lanes: list
    source: str = ""


def port(name):
    for entry in PORTS:
        if entry.name == name:
            return entry
    raise KeyError(name)


def _bits(text, where):
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", str(text))
    if not match:
        raise BlockError(f"{where}: bits {text!r} is not MSB:LSB")
    # int() may refuse a number of more than 640 digits, the least limit that Python can be set to
    digits = max(len(number) for number in match.groups())
    if digits > 640:
        raise BlockError(f"{where}: bits holds a number of {digits} digits")
    high, low = int(match.group(1)), int(match.group(2))
    if high < low:
        raise BlockError(f"{where}: bits {text!r} run upwards; write the MSB first")
    # a range, so that the bits are checked against the bus before any list of them is built
    return range(low, high + 1)


def _check_role(cell, role, library, where):
    """The cell must be in the library and give its place's function on the pins that the writer connects."""
    kind, pins, output, function, three_state = ROLES[role]
    if cell not in LIBRARIES[library]:
        raise BlockError(f"{where}: {role} names {cell}, which is not a cell of the {library} library")
    spec = cellspec.cell(cell)
    if set(spec.inputs) != set(pins):
        raise BlockError(f"{where}: {role} names {cell}, which is no {kind}: its inputs are "
                         f"{', '.join(spec.inputs) or 'none'}, not {', '.join(pins) or 'none'}")
    try:
        given = spec.output(output)
    except KeyError:
        raise BlockError(f"{where}: {role} names {cell}, which is no {kind}: it has no output {output}") from None
    try:
        wanted, have = Function(function), Function(given.function)
        for state in states(list(pins)) if pins else [{}]:
            if wanted.evaluate(state) != have.evaluate(state):
                raise BlockError(f"{where}: {role} names {cell}, which is no {kind}: {output} = {given.function}")
    except FunctionError as error:
        raise BlockError(f"{where}: {role} names {cell}: {error}") from None
    if (given.three_state or None) != three_state:
        raise BlockError(f"{where}: {role} names {cell}, which is no {kind}: its three-state condition is "
                         f"{given.three_state or 'none'}")


def read_lanes(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise BlockError(f"{path}: no lane table") from None
    except IsADirectoryError:
        raise BlockError(f"{path}: is a directory, not a lane table") from None
    except OSError as error:
        raise BlockError(f"{path}: cannot read the lane table: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise BlockError(f"{path}: the lane table is not UTF-8 (byte {error.start})") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    return lane_table(data, str(path))


def lane_table(data, source="lane table"):
    known = {"block", "library", "park", "lane"}
    for key in data:
        if key not in known:
            raise BlockError(f"{source}: unknown key {key!r}")
    for key in ("block", "library", "park", "lane"):
        if key not in data:
            raise BlockError(f"{source}: no {key}")
    library = data["library"]
    if not isinstance(library, str) or library not in LIBRARIES:
        raise BlockError(f"{source}: library {library!r} is not one of {', '.join(LIBRARIES)}")
    block = data["block"]
    if not isinstance(block, str):
        raise BlockError(f"{source}: block is {block!r}, not a name in quotes")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", block):
        raise BlockError(f"{source}: block name {block!r} is not a Verilog identifier")
    if block in KEYWORDS:
        raise BlockError(f"{source}: block name {block!r} is a Verilog keyword")
    if block in LIBRARIES[library]:
        raise BlockError(f"{source}: block name {block!r} is a cell of the {library} library")

    park = data["park"]
    if not isinstance(park, dict):
        raise BlockError(f"{source}: park is {park!r}, not a table of driver, data and enable")
    for key in park:
        if key not in ("driver", "data", "enable"):
            raise BlockError(f"{source}: park has an unknown key {key!r}")
    for key in ("driver", "data", "enable"):
        if key not in park:
            raise BlockError(f"{source}: park has no {key}")
        _check_role(park[key], f"park.{key}", library, f"{source}: park")

    if not isinstance(data["lane"], list) or not all(isinstance(entry, dict) for entry in data["lane"]):
        raise BlockError(f"{source}: lane is not an array of tables; write each lane as [[lane]]")
    lanes, owner = [], {}
    width = port(BUS).width
    for index, entry in enumerate(data["lane"]):
        if "name" not in entry:
            raise BlockError(f"{source}: [[lane]] number {index + 1}: no name")
        name = entry["name"]
        if not isinstance(name, str):
            raise BlockError(f"{source}: [[lane]] number {index + 1}: name is {name!r}, not a name in quotes")
        where = f"{source}: {name}"
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise BlockError(f"{where}: lane name is not a Verilog identifier")
        if any(lane.name == name for lane in lanes):
            raise BlockError(f"{source}: two lanes are named {name}")
        for key in entry:
            if key not in ("name", "bits", "pair", "final", "driver", "pad"):
                raise BlockError(f"{where}: unknown key {key!r}")
        for key in ("bits", "pair", "final", "driver"):
            if key not in entry:
                raise BlockError(f"{where}: no {key}")
        bits = _bits(entry["bits"], where)
        for bit in bits:
            if bit >= width:
                raise BlockError(f"{where} bit {bit}: {BUS} has bits {width - 1}:0 only")
            if bit in owner:
                raise BlockError(f"{where} bit {bit}: the bit is already driven by {owner[bit]}")
            owner[bit] = name
        for role in ("pair", "final", "driver"):
            _check_role(entry[role], role, library, where)

        pad = entry.get("pad", {})
        if not isinstance(pad, dict):
            raise BlockError(f"{where}: pad is {pad!r}, not a table of source = tie cell, as pad = {{ d = ... }}")
        pad = dict(pad)
        for source_name, cell in pad.items():
            if source_name not in SOURCES:
                raise BlockError(f"{where}: pad names {source_name!r}, which is not a source ({', '.join(SOURCES)})")
            size = port(source_name).width
            padded = [bit for bit in bits if bit >= size]
            if not padded:
                raise BlockError(f"{where} bit {bits[0]}: pad {source_name} would cover {source_name}[{bits[0]}], "
                                 f"which the port has")
            if CONSTANT.match(str(cell)):
                raise BlockError(f"{where} bit {padded[0]}: pad {source_name} = {cell!r} would be written as a "
                                 f"constant; a missing bit comes only from a tie cell")
            _check_role(cell, "pad", library, where)
        for source_name in SOURCES:
            size = port(source_name).width
            for bit in bits:
                if bit >= size and source_name not in pad:
                    raise BlockError(f"{where} bit {bit}: source {source_name} has bits {size - 1}:0 only, and "
                                     f"the lane names no pad cell for it")
                if bit < size and source_name in pad:
                    raise BlockError(f"{where} bit {bit}: pad {source_name} would cover {source_name}[{bit}], "
                                     f"which the port has")
        lanes.append(Lane(name, tuple(bits), entry["pair"], entry["final"], entry["driver"], pad))

    for bit in range(width):
        if bit not in owner:
            raise BlockError(f"{source}: bit {bit} of {BUS} is in no lane, so nothing drives it")
    return LaneTable(block, library, park["driver"], park["data"], park["enable"], lanes, source)


class Netlist:
    def __init__(self):
        self.wires = []
        self.instances = []

    def wire(self, name):
        self.wires.append(name)
        return name

    def add(self, cell, name, pins):
        for pin, net in pins.items():
            if CONSTANT.match(str(net)):
                raise BlockError(f"{name} ({cell}) pin {pin}: {net} is a constant; constants come only from tie "
                                 f"cells")
            if not isinstance(net, str) or not NET.fullmatch(net):
                raise BlockError(f"{name} ({cell}) pin {pin}: {net!r} is not a net")
        self.instances.append((cell, name, pins))


def _source_net(lane, source_name, bit, pads):
    if bit < port(source_name).width:
        return f"{source_name}[{bit}]"
    return pads[(lane.name, source_name, bit)]


def netlist_text(table):
    netlist = Netlist()
    pads = {}
    for lane in table.lanes:
        one = netlist.wire(f"{lane.name}_one")
        netlist.add(table.park_data, f"{lane.name}_tiehi", {"HI": one})
        park_n = netlist.wire(f"{lane.name}_park_n")
        netlist.add(table.park_enable, f"{lane.name}_park_inv", {"A": "park", "Y": park_n})
        for source_name, cell in lane.pad.items():
            for bit in lane.bits:
                if bit >= port(source_name).width:
                    net = netlist.wire(f"{source_name}_pad_{bit}")
                    netlist.add(cell, f"{source_name}_tielo_{bit}", {"LO": net})
                    pads[(lane.name, source_name, bit)] = net

        for bit in lane.bits:
            ab = netlist.wire(f"pick_ab_{bit}")
            cd = netlist.wire(f"pick_cd_{bit}")
            pick = netlist.wire(f"pick_{bit}")
            netlist.add(lane.pair, f"mux_ab_{bit}", {"A0": _source_net(lane, "a", bit, pads),
                                                      "A1": _source_net(lane, "b", bit, pads),
                                                      "S": "sel[0]", "X": ab})
            netlist.add(lane.pair, f"mux_cd_{bit}", {"A0": _source_net(lane, "c", bit, pads),
                                                      "A1": _source_net(lane, "d", bit, pads),
                                                      "S": "sel[0]", "X": cd})
            netlist.add(lane.final, f"mux_{bit}", {"A0": ab, "A1": cd, "S": "sel[1]", "X": pick})
            netlist.add(lane.driver, f"drive_{bit}", {"A": pick, "TE_B": "oe_n", "Z": f"{BUS}[{bit}]"})
            netlist.add(table.park_driver, f"park_{bit}", {"A": one, "TE_B": park_n, "Z": f"{BUS}[{bit}]"})

    lines = [f"// generated by portage/block.py from {Path(table.source).name}; do not edit",
             f"module {table.block} ({', '.join(entry.name for entry in PORTS)});"]
    for entry in PORTS:
        span = f"[{entry.width - 1}:0] " if entry.width > 1 else ""
        lines.append(f"  {entry.direction} {span}{entry.name};")
    lines.append("")
    lines += [f"  wire {name};" for name in netlist.wires]
    for cell, name, pins in netlist.instances:
        lines.append("")
        connections = ",\n".join(f"    .{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} (\n{connections}\n  );")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def write_netlist(lanes, out):
    """Writes the netlist whole or not at all: a failure leaves no file at out."""
    out = Path(out)
    if out.exists() and Path(lanes).exists() and os.path.samefile(out, lanes):
        raise BlockError(f"{out}: the netlist would overwrite the lane table it is written from; name another --out")
    out.unlink(missing_ok=True)
    text = netlist_text(read_lanes(lanes))
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial")
    try:
        partial.write_text(text)
        os.replace(partial, out)
    finally:
        partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.block")
    parser.add_argument("--lanes", required=True, help="lane table (TOML)")
    parser.add_argument("--out", required=True, help="structural Verilog to write")
    args = parser.parse_args(argv)
    try:
        write_netlist(args.lanes, args.out)
    except (BlockError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print(f"block: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
