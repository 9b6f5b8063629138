"""Slew and capacitance limits of the routed block, read from block/report.tcl's electrical.rpt."""

import argparse
import hashlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

STAMP = re.compile(r"odb_sha256 ([0-9a-f]{64})")
CHECKS = {"max slew": "Slew", "max capacitance": "Cap"}
UNITS = {"max slew": "ns", "max capacitance": "pF"}
NUMBER = r"-?\d+(?:\.\d+)?"
ROW = re.compile(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)")


class ElectricalError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limit:
    check: str
    pin: str
    limit: float
    value: float
    slack: float
    violated: bool
    line: int

    def text(self):
        unit = UNITS[self.check]
        return (f"{self.pin} {self.check.removeprefix('max ')} {self.value:.3f} {unit} against the limit of "
                f"{self.limit:.3f} {unit}")


def odb_digest(odb):
    try:
        return hashlib.sha256(Path(odb).read_bytes()).hexdigest()
    except OSError as error:
        raise ElectricalError(f"{odb}: {error.strerror or error}") from None


def check_stamp(report, odb):
    """The report's first line must carry the digest of the ODB that it was made from."""
    try:
        first = Path(report).read_text().partition("\n")[0]
    except (OSError, UnicodeDecodeError) as error:
        raise ElectricalError(f"{report}: {getattr(error, 'strerror', None) or error}") from None
    stamp = STAMP.fullmatch(first)
    if not stamp:
        raise ElectricalError(f"{report}:1: no odb_sha256 line, so the report's run is unknown")
    digest = odb_digest(odb)
    if stamp.group(1) != digest:
        raise ElectricalError(f"{report}: made from an ODB with digest {stamp.group(1)[:12]}, not from {odb} "
                              f"({digest[:12]}); the report is from another run")


def read_report(path):
    """Every row of every max slew and max capacitance section; both checks must be there with a row each."""
    source = str(path)
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ElectricalError(f"{source}: {getattr(error, 'strerror', None) or error}") from None
    rows, check, header, counts = [], None, False, {name: 0 for name in CHECKS}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if number == 1 and STAMP.fullmatch(text) or not text:
            continue
        if text in CHECKS:
            check, header = text, False
            continue
        if check and not header:
            if text.split() != ["Pin", "Limit", CHECKS[check], "Slack"]:
                raise ElectricalError(f"{source}:{number}: not the column header of {check}: {text!r}")
            header = True
            continue
        if header and set(text) == {"-"}:
            continue
        match = ROW.fullmatch(text)
        if not (check and header and match):
            raise ElectricalError(f"{source}:{number}: not a line of the report: {text!r}")
        limit, value, slack = (float(match.group(n)) for n in (2, 3, 4))
        violated = match.group(5) == "VIOLATED"
        if (slack < 0 and not violated) or (slack > 0 and violated):
            raise ElectricalError(f"{source}:{number}: slack {match.group(4)} marked {match.group(5)}")
        rows.append(Limit(check, match.group(1), limit, value, slack, violated, number))
        counts[check] += 1
    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise ElectricalError(f"{source}: no {' and no '.join(missing)} row, so that check was not reported")
    return rows


def check(report, odb):
    """The least margin of each check; any pin past its limit fails, with every such pin named."""
    check_stamp(report, odb)
    rows = read_report(report)
    violators = list(dict.fromkeys(row.text() for row in rows if row.violated))
    if violators:
        raise ElectricalError(f"{len(violators)} pins past their limits: {'; '.join(violators)}")
    least = {}
    for row in rows:
        if row.check not in least or row.slack < least[row.check].slack:
            least[row.check] = row
    return least


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/electrical_check.py")
    parser.add_argument("--report", required=True, help="electrical.rpt of block/report.tcl")
    parser.add_argument("--odb", required=True, help="the routed block that the report was made from")
    args = parser.parse_args(argv)
    try:
        least = check(args.report, args.odb)
    except ElectricalError as error:
        print(f"electrical: {error}", file=sys.stderr)
        return 1
    margins = ", ".join(f"{row.slack:.3f} {UNITS[name]} on {row.pin} ({name})" for name, row in least.items())
    print(f"electrical: every pin within its slew and capacitance limits; least margins {margins}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
