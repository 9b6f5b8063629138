"""The routed block's slew and capacitance limits, read from electrical.rpt, and the report's run stamp."""

import hashlib
import subprocess
import sys
from pathlib import Path

import pytest

from tests import blockscript

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block" / "electrical"
SCRIPT = ROOT / "block" / "electrical_check.py"

electrical = blockscript.load("electrical_check")
ElectricalError = electrical.ElectricalError


def stamped(tmp_path, body, odb_bytes=b"routed block"):
    odb = tmp_path / "block.odb"
    odb.write_bytes(odb_bytes)
    report = tmp_path / "electrical.rpt"
    report.write_text(f"odb_sha256 {hashlib.sha256(odb_bytes).hexdigest()}\n{body}")
    return report, odb


def case(name):
    return (CASES / name).read_text()


def test_report_within_limits_passes(tmp_path):
    least = electrical.check(*stamped(tmp_path, case("within.rpt")))
    assert least["max slew"].pin == "park_0/Z" and least["max slew"].slack == pytest.approx(0.670)
    assert least["max capacitance"].pin == "mux_cd_0/X" and least["max capacitance"].slack == pytest.approx(0.196)


def test_violators_fail_naming_pin_and_limit(tmp_path):
    with pytest.raises(ElectricalError) as error:
        electrical.check(*stamped(tmp_path, case("violated.rpt")))
    message = str(error.value)
    assert message.startswith("17 pins past their limits")
    assert "sel[0] capacitance 0.095 pF against the limit of 0.050 pF" in message
    assert "y[15] slew 0.830 ns against the limit of 0.800 ns" in message


def test_slack_at_the_limit_passes(tmp_path):
    body = case("within.rpt").replace("1.500    0.830    0.670 (MET)", "0.830    0.830    0.000 (MET)")
    least = electrical.check(*stamped(tmp_path, body))
    assert least["max slew"].slack == 0


def test_slack_just_past_the_limit_fails(tmp_path):
    body = case("within.rpt").replace("0.200    0.004    0.196 (MET)", "0.200    0.201   -0.001 (VIOLATED)")
    with pytest.raises(ElectricalError, match=r"1 pins past .*mux_cd_0/X capacitance 0.201 pF against the limit "
                                              r"of 0.200 pF"):
        electrical.check(*stamped(tmp_path, body))


@pytest.mark.parametrize("order", [("a/Z", "b/Z"), ("b/Z", "a/Z")])
def test_least_margin_in_either_order(tmp_path, order):
    rows = {"a/Z": "a/Z                                     1.500    0.900    0.600 (MET)",
            "b/Z": "b/Z                                     1.500    0.700    0.800 (MET)"}
    body = case("within.rpt").replace(
        "park_0/Z                                1.500    0.830    0.670 (MET)",
        "\n".join(rows[pin] for pin in order))
    least = electrical.check(*stamped(tmp_path, body))
    assert least["max slew"].pin == "a/Z"


@pytest.mark.parametrize("section", ["max slew", "max capacitance"])
def test_missing_section_fails(tmp_path, section):
    blocks = case("within.rpt").split("\n\n")
    body = "\n\n".join(block for n, block in enumerate(blocks)
                       if not (block.strip() == section or (n > 0 and blocks[n - 1].strip() == section)))
    with pytest.raises(ElectricalError, match=f"no {section} row"):
        electrical.check(*stamped(tmp_path, body))


@pytest.mark.parametrize("old, new", [
    ("0.670 (MET)", "0.670"),
    ("0.670 (MET)", "-0.670 (MET)"),
    ("0.670 (MET)", "0.670 (VIOLATED)"),
    ("1.500", "1.5e"),
    ("Pin                                     Limit     Slew    Slack", "Pin Limit Cap Slack"),
    ("max slew", "max fanout"),
])
def test_garbled_report_fails(tmp_path, old, new):
    body = case("within.rpt").replace(old, new, 1)
    with pytest.raises(ElectricalError):
        electrical.check(*stamped(tmp_path, body))


def test_empty_report_fails(tmp_path):
    with pytest.raises(ElectricalError, match="no max slew and no max capacitance row"):
        electrical.check(*stamped(tmp_path, ""))


def test_missing_report_fails(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"routed block")
    with pytest.raises(ElectricalError, match="electrical.rpt"):
        electrical.check(tmp_path / "electrical.rpt", odb)


def test_report_without_stamp_fails(tmp_path):
    report, odb = stamped(tmp_path, case("within.rpt"))
    report.write_text(case("within.rpt"))
    with pytest.raises(ElectricalError, match="no odb_sha256 line"):
        electrical.check(report, odb)


def test_report_of_another_run_fails(tmp_path):
    report, odb = stamped(tmp_path, case("within.rpt"))
    odb.write_bytes(b"routed block, a later run")
    with pytest.raises(ElectricalError, match="from another run"):
        electrical.check(report, odb)


def test_missing_odb_fails(tmp_path):
    report, odb = stamped(tmp_path, case("within.rpt"))
    odb.unlink()
    with pytest.raises(ElectricalError, match="block.odb"):
        electrical.check(report, odb)


def test_command_line_names_the_violator(tmp_path):
    report, odb = stamped(tmp_path, case("violated.rpt"))
    result = subprocess.run([sys.executable, str(SCRIPT), "--report", str(report), "--odb", str(odb)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "sel[0] capacitance 0.095 pF against the limit of 0.050 pF" in result.stderr
