"""The SDC reader of block/timing_check.py against Tcl's own expr, and the SDC forms that it must refuse."""

import subprocess
import sys
from pathlib import Path

import pytest

from tests import blockscript

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "block" / "sdc"
SDC = ROOT / "block" / "portage_bussel16_central.sdc"

timing_check = blockscript.load("timing_check")
TimingCheckError = timing_check.TimingCheckError

# stand-ins for the SDC commands, so that tclsh prints each figure as Tcl works it out
STAND_INS = r"""
proc create_clock {args} { puts "period [lindex $args [expr {[lsearch -exact $args -period] + 1}]]" }
proc set_input_delay {value args} { puts "input_delay $value" }
proc set_output_delay {value args} { puts "output_delay $value" }
proc set_load {value ports} { puts "load $ports $value" }
proc get_ports {pattern} { return $pattern }
proc all_inputs {} {}
proc all_outputs {} {}
proc set_driving_cell {args} {}
source [lindex $argv 0]
"""

PASSES = {
    # case: figures the reader must give
    "bus_model.sdc": {"load": 1000 * 0.214962e-3 + 3 * 0.00310373},
    "integer_division.sdc": {"load": 0.0},
    "negative_division.sdc": {"load": -4.0},
    "float_division.sdc": {"load": 0.224273},
    "division_then_product.sdc": {"load": 99.0},
    "parentheses.sdc": {"load": 0.128},
    "period_expr.sdc": {"period": 2.0, "input_delay": 1.5, "load": 0.2},
    "integer_limit.sdc": {"load": 9.223372036854775807},
    "float_limit.sdc": {"load": 1.7976931348623157e308},
    "depth_32.sdc": {"load": 0.25},
}

REFUSED = {
    # case: (line the message names, fragments it holds)
    "depth_33.sdc": (5, ["not plain arithmetic", "more than 32 parentheses deep"]),
    "divide_by_zero.sdc": (5, ["divides by zero"]),
    "float_divide_by_zero.sdc": (5, ["divides by zero"]),
    "overflow.sdc": (5, ["not a finite number"]),
    "infinite_number.sdc": (5, ["'1e999' is not a finite number"]),
    "infinite_in_expr.sdc": (5, ["not a finite number"]),
    "integer_past_limit.sdc": (5, ["64-bit integer"]),
    "octal.sdc": (5, ["010", "octal"]),
    "octal_number.sdc": (4, ["010", "octal"]),
    "hexadecimal.sdc": (5, ["0x10 is not a decimal number"]),
    "underscore.sdc": (5, ["1_000 is not a decimal number"]),
    "variable.sdc": (5, ["not plain arithmetic", "'$pin_cap'"]),
    "function.sdc": (5, ["not plain arithmetic", "'abs'"]),
    "unclosed.sdc": (5, ["not plain arithmetic", "not closed"]),
    "missing_operand.sdc": (5, ["not plain arithmetic", "a number is due"]),
    "empty_expr.sdc": (5, ["not plain arithmetic", "a number is due"]),
    "unbraced_expr.sdc": (5, ["neither a number nor an [expr {...}]"]),
    "continued_comment.sdc": (5, ["backslash"]),
    "continued_command.sdc": (5, ["backslash"]),
    "two_commands.sdc": (5, ["two commands"]),
    "load_without_ports.sdc": (5, ["set_load", "not in the form"]),
    "not_utf8.sdc": (None, ["not UTF-8"]),
    "absent.sdc": (None, ["cannot read the SDC"]),
}

# worked apart from the others, since a reader that works the power out hangs
POWER = "power.sdc"


def tcl_figures(path, tmp_path):
    script = tmp_path / "figures.tcl"
    script.write_text(STAND_INS)
    result = subprocess.run(["tclsh", str(script), str(path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = {"load": {}}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "load":
            figures["load"][words[1]] = float(words[2])
        else:
            figures[words[0]] = float(words[1])
    return figures


def test_cases_are_all_listed():
    listed = set(PASSES) | (set(REFUSED) - {"absent.sdc"}) | {POWER}
    assert sorted(path.name for path in CASES.iterdir()) == sorted(listed)


@pytest.mark.parametrize("case", sorted(PASSES))
def test_passes(case):
    figures = timing_check.read_sdc(CASES / case)
    for name, value in PASSES[case].items():
        got = figures["load"]["y[*]"] if name == "load" else figures[name]
        assert got == pytest.approx(value, rel=1e-12), name


@pytest.mark.parametrize("path", [SDC] + [CASES / case for case in sorted(PASSES)], ids=lambda path: path.name)
def test_same_figures_as_tcl(path, tmp_path):
    assert timing_check.read_sdc(path) == tcl_figures(path, tmp_path)


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused(case):
    line, fragments = REFUSED[case]
    path = CASES / case
    with pytest.raises(TimingCheckError) as caught:
        timing_check.read_sdc(path)
    message = str(caught.value)
    prefix = f"{path}:{line}: " if line else f"{path}: "
    assert message.startswith(prefix), message
    for fragment in fragments:
        assert fragment in message[len(prefix):], message


def test_power_is_refused_at_once():
    code = ("import sys\n"
            "from tests import blockscript\n"
            "module = blockscript.load('timing_check')\n"
            "try:\n"
            f"    module.read_sdc({str(CASES / POWER)!r})\n"
            "except module.TimingCheckError as error:\n"
            "    print(error)\n"
            "    sys.exit(3)\n")
    # the time-out is an outer guard only: a reader still working at the end fails
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode == 3, result.stderr
    assert result.stdout.startswith(f"{CASES / POWER}:5: "), result.stdout
    assert "** (power) is not read" in result.stdout
