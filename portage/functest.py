"""Function test of the bus-select block: fixed vectors simulated in Icarus Verilog against the block's own truth table."""

import argparse
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from portage.block import BUS, PORTS, SOURCES, port
from portage.workfolder import owned

SEED = 1601
RANDOM_VECTORS = 6
FIGHT_VECTORS = 3
STEP_NS = 20
SETTLE_NS = 10
TIMEOUT_SECONDS = 120
TESTBENCH = "portage_functest_tb"
WIDTH = port(BUS).width

ERROR = re.compile(r"\berror\b", re.IGNORECASE)
VECTOR_LINE = re.compile(rf"vector (0|[1-9][0-9]*) y ([01xz]{{{WIDTH}}}) moved ([01]{{{WIDTH}}})")
DONE_LINE = re.compile(r"done (0|[1-9][0-9]*)")
FINISH_LINE = re.compile(r"\S+:[0-9]+: \$finish called at ([0-9]+) \((1|10|100)(s|ms|us|ns|ps|fs)\)")
FEMTOSECONDS = {"s": 10**15, "ms": 10**12, "us": 10**9, "ns": 10**6, "ps": 10**3, "fs": 1}


class FunctestError(RuntimeError):
    pass


@dataclass(frozen=True)
class Vector:
    a: int
    b: int
    c: int
    d: int
    sel: int
    oe_n: int
    park: int
    label: str

    def source(self, name):
        return getattr(self, name)


@dataclass
class Report:
    count: int
    failures: list


def _mask(name):
    return (1 << port(name).width) - 1


def _random_sources(rng):
    return {name: rng.getrandbits(port(name).width) for name in SOURCES}


def vectors():
    rng = random.Random(SEED)
    chosen = []

    # each source selected, bus driven
    for sel, name in enumerate(SOURCES):
        for bit in range(port(name).width):
            one = 1 << bit
            values = {other: ~one & _mask(other) for other in SOURCES}
            values[name] = one
            chosen.append(Vector(**values, sel=sel, oe_n=0, park=0, label=f"{name} walking one at bit {bit}"))
        for _ in range(RANDOM_VECTORS):
            chosen.append(Vector(**_random_sources(rng), sel=sel, oe_n=0, park=0, label=f"{name} random"))

    # park and float
    for sel in range(len(SOURCES)):
        chosen.append(Vector(**_random_sources(rng), sel=sel, oe_n=1, park=1, label="park only"))
    for sel in range(len(SOURCES)):
        chosen.append(Vector(**_random_sources(rng), sel=sel, oe_n=1, park=0, label="both disabled"))

    # park against the selected source
    for sel, name in enumerate(SOURCES):
        for _ in range(FIGHT_VECTORS):
            chosen.append(Vector(**_random_sources(rng), sel=sel, oe_n=0, park=1, label=f"{name} against park"))
    return chosen


def expected(vector):
    """y of one vector, MSB first, one of 0, 1, x or z for each bit."""
    selected = vector.source(SOURCES[vector.sel])
    bits = []
    for bit in reversed(range(WIDTH)):
        value = (selected >> bit) & 1
        if not vector.oe_n and vector.park:
            bits.append("1" if value else "x")
        elif not vector.oe_n:
            bits.append(str(value))
        elif vector.park:
            bits.append("1")
        else:
            bits.append("z")
    return "".join(bits)


def testbench(chosen, top):
    lines = ["`timescale 1ns / 1ps", f"module {TESTBENCH};"]
    for entry in PORTS:
        span = f"[{entry.width - 1}:0] " if entry.width > 1 else ""
        kind = "reg" if entry.direction == "input" else "wire"
        lines.append(f"  {kind} {span}{entry.name};")
    lines.append(f"  reg [{WIDTH - 1}:0] moved;")
    connections = ", ".join(f".{entry.name}({entry.name})" for entry in PORTS)
    lines += ["", f"  {top} dut ({connections});", ""]

    # bits that change in the last part of a vector
    lines += ["  genvar place;", f"  for (place = 0; place < {WIDTH}; place = place + 1) begin : watch",
              f"    always @({BUS}[place]) moved[place] = 1'b1;", "  end", "", "  initial begin"]

    for index, vector in enumerate(chosen):
        values = {name: vector.source(name) for name in SOURCES}
        values.update(sel=vector.sel, oe_n=vector.oe_n, park=vector.park)
        assignments = " ".join(f"{entry.name} = {entry.width}'h{values[entry.name]:x};"
                               for entry in PORTS if entry.direction == "input")
        lines.append(f"    {assignments}")
        lines.append(f"    #{STEP_NS - SETTLE_NS} moved = 0;")
        lines.append(f'    #{SETTLE_NS} $display("vector %0d y %b moved %b", {index}, {BUS}, moved);')

    lines += [f'    $display("done %0d", {len(chosen)});', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_output(text, count):
    """(y, moved) of every vector from the testbench's output, in vector order."""
    got = {}
    done = None
    finish = None
    for number, line in enumerate(text.splitlines(), 1):
        vector_line = VECTOR_LINE.fullmatch(line)
        done_line = DONE_LINE.fullmatch(line)
        if vector_line and done is None:
            index = int(vector_line.group(1))
            if index >= count:
                raise FunctestError(f"output line {number}: vector {index} is printed, but the testbench has "
                                    f"only {count} vectors")
            if index in got:
                raise FunctestError(f"output line {number}: vector {index} is repeated")
            got[index] = (vector_line.group(2), vector_line.group(3))
        elif done_line and done is None:
            done = int(done_line.group(1))
        elif (finish_line := FINISH_LINE.fullmatch(line)) and finish is None:
            if done is None:
                raise FunctestError(f"output line {number}: $finish came before the 'done {count}' line")
            value, scale, unit = finish_line.groups()
            finish = int(value) * int(scale) * FEMTOSECONDS[unit]
            if finish != count * STEP_NS * FEMTOSECONDS["ns"]:
                raise FunctestError(f"output line {number}: $finish came at {finish / FEMTOSECONDS['ns']:g} ns, "
                                    f"not at the end of the last vector ({count * STEP_NS} ns)")
        else:
            raise FunctestError(f"garbled output at line {number}: {line!r}")

    missing = [index for index in range(count) if index not in got]
    if missing:
        raise FunctestError(f"vector {missing[0]}: output line missing ({len(missing)} of {count} missing)")
    if done != count:
        raise FunctestError(f"the testbench did not print 'done {count}' before $finish")
    if finish is None:
        raise FunctestError("the testbench did not reach $finish")
    return [got[index] for index in range(count)]


def compare(chosen, got):
    failures = []
    for index, (vector, (value, moved)) in enumerate(zip(chosen, got, strict=True)):
        want = expected(vector)
        wrong = [f"{BUS}[{WIDTH - 1 - place}] expected {want[place]}, got {value[place]}"
                 for place in range(WIDTH) if want[place] != value[place]]
        wrong += [f"{BUS}[{WIDTH - 1 - place}] changed within {SETTLE_NS} ns of the sample"
                  for place in range(WIDTH) if moved[place] == "1"]
        if wrong:
            failures.append(f"vector {index} ({vector.label}, sel {vector.sel}, oe_n {vector.oe_n}, "
                            f"park {vector.park}): {'; '.join(wrong)}")
    return failures


def _call(command, timeout, cwd=None):
    name = Path(command[0]).name
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise FunctestError(f"{name} did not end within {timeout:g} s") from None
    messages = (result.stderr + result.stdout).strip()
    if result.returncode != 0:
        raise FunctestError(f"{name} exited with {result.returncode}: {messages[-2000:]}")
    errors = [line for line in result.stderr.splitlines() if ERROR.search(line)]
    if errors:
        raise FunctestError(f"{name}: {'; '.join(errors)}")
    return result.stdout


def run(netlist, models, top, work, timeout=TIMEOUT_SECONDS):
    netlist = Path(netlist)
    models = [Path(model) for model in models]
    if not models:
        raise FunctestError("no model files given")
    for path in [netlist, *models]:
        if not path.is_file():
            raise FunctestError(f"{path}: no such file")
    tools = {}
    for tool in ("iverilog", "vvp"):
        tools[tool] = shutil.which(tool)
        if tools[tool] is None:
            raise FunctestError(f"{tool} is not on PATH")

    chosen = vectors()
    with owned(Path(work).resolve(), FunctestError) as work:
        bench = work / f"{TESTBENCH}.v"
        image = work / f"{TESTBENCH}.vvp"
        image.unlink(missing_ok=True)
        bench.write_text(testbench(chosen, top))

        # the testbench goes first so that its timescale also covers the netlist, which has none; the cells keep
        # their specify delays, so a loop in the netlist moves simulated time instead of spinning at one instant
        _call([tools["iverilog"], "-g2012", "-gspecify", "-s", TESTBENCH, "-o", str(image), str(bench),
               *map(str, models), str(netlist)], timeout)
        output = _call([tools["vvp"], "-n", str(image)], timeout, cwd=work)
    return Report(len(chosen), compare(chosen, parse_output(output, len(chosen))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.functest")
    parser.add_argument("--netlist", required=True, help="structural Verilog of the block")
    parser.add_argument("--models", required=True, nargs="+", help="Verilog models of the cells")
    parser.add_argument("--top", required=True, help="module name of the block")
    parser.add_argument("--work", required=True, help="folder for the testbench and the simulation")
    args = parser.parse_args(argv)
    try:
        report = run(args.netlist, args.models, args.top, args.work)
    except (FunctestError, OSError) as error:
        print(f"functest: {error}", file=sys.stderr)
        return 1

    passed = report.count - len(report.failures)
    for failure in report.failures:
        print(failure)
    summary = f"functest: {args.top}: {passed} of {report.count} vectors passed"
    if report.failures:
        print(f"{summary}, {len(report.failures)} failed")
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
