"""Figures of the energy bench (benches/energy.sp) from its ngspice log, printed for signoff as 'name = number'.

A measurement that is missing, failed or not finite stops the post-processing with the cell, the figure and the
corner named, so that no figure stands in for one that was not measured. So does a log that stops before the deck's
end line, or a window that ngspice printed other than the deck's own.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SIDES = ("own", "kit")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(.*)")
BAD_LINE = re.compile(r"\berror\b|\bfailed\b|\bfail\b", re.IGNORECASE)
# the measure that a bad line is about: 'name = failed', or ngspice's 'Error: measure  name ...' and its
# echo ' .meas tran name ... failed!'
NAMED = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.meas\w*\s+\w+\s+(\w+)|(\w+)\s*=)", re.IGNORECASE)
PRINTED_WINDOW = re.compile(r"\bfrom=\s*(\S+)\s+to=\s*(\S+)")
PRINTED_AT = re.compile(r"\bat=\s*(\S+)")
DECK_MEASURE = re.compile(r"(?im)^\.meas\w*\s+tran\s+(\w+)\s+(\w+)\b(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# the deck's last measure, the run's last time point
END = "run_end"


class EnergyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pair:
    cell: str          # the row's name in the limits file: energy.CELL_own_ratio
    key: str           # the deck's name for the pair in its measures: q_KEY_own
    load: str          # the deck's measure that holds the load's capacitance
    inverting: bool = False
    toggle: str = ""   # "select" or "enable": a toggle with the output held
    leakage: bool = False


PAIRS = (
    Pair("inv_4", "inv", "load", inverting=True),
    Pair("mux2_4", "mux", "load", toggle="select"),
    Pair("ebufn_8", "buf", "bus", toggle="enable", leakage=True),
)

# the deck's measure prefixes for a toggle: supply charge and the toggling pin's charge, with the data at 0 and 1
TOGGLE_MEASURES = {"select": ("qsel", "qinsel"), "enable": ("qen", "qinen")}


@dataclass
class Log:
    values: dict       # {name: value} of the lines 'name = number'
    faults: dict       # {name or None: what is wrong}, fatal whether or not the name is read
    unreadable: dict   # {name: what is wrong}, fatal only where the name is read
    lines: dict        # {name: its line}
    last: tuple = (0, "")


def scan_log(text):
    log = Log({}, {}, {}, {})
    lines = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip():
            log.last = (number, line.strip())
        if BAD_LINE.search(line) and not line.lstrip().startswith("*"):
            named = NAMED.match(line)
            name = next((group.lower() for group in named.groups() if group), None) if named else None
            log.faults.setdefault(name, f"line {number} of the log says: {line.strip()[:120]}")
            continue
        match = VALUE.match(line)
        if not match:
            continue
        name, word, rest = match[1].lower(), match[2], match[3]
        if name in lines:
            log.faults.setdefault(name, f"the measure {name} is printed twice (lines {lines[name]} and {number})")
            continue
        lines[name] = number
        log.lines[name] = line.strip()
        try:
            value = float(word)
        except ValueError:
            log.unreadable[name] = f"the measure {name} reads {word!r}, not a number (line {number})"
            continue
        # ngspice prints an integral whose window lies past the end of the run as 0 with from= nan
        if "nan" in rest.lower().split():
            log.unreadable[name] = f"the measure {name} has nan in its line (line {number}): {line.strip()[:120]}"
        log.values[name] = value
    return log


def raise_first_fault(log, corner):
    if log.faults:
        raise EnergyError(f"{corner}: {next(iter(log.faults.values()))}")


def read_log(text, corner):
    """{name: value} of the lines 'name = number'; a failed, erroneous or repeated line is an error."""
    log = scan_log(text)
    raise_first_fault(log, corner)
    return log.values


class Figures:
    """The raw measures of one run, read by name, each of which must be there, readable and finite."""

    def __init__(self, log, corner):
        self.log = log
        self.corner = corner

    def raw(self, name, cell, figure):
        where = f"{cell} {figure} at {self.corner}"
        if name in self.log.faults:
            raise EnergyError(f"{where}: {self.log.faults[name]}")
        if name in self.log.unreadable:
            raise EnergyError(f"{where}: {self.log.unreadable[name]}")
        if name not in self.log.values:
            raise EnergyError(f"{where}: the measure {name} is missing from the log")
        value = self.log.values[name]
        if not math.isfinite(value):
            raise EnergyError(f"{where}: the measure {name} is {value}")
        return value

    def positive(self, value, cell, figure):
        if not math.isfinite(value) or value <= 0:
            raise EnergyError(f"{cell} {figure} at {self.corner}: {value:.4g} is not above zero")
        return value


def cycle_energy(supply_charge, pin_charge, vdd):
    """Energy of a full cycle: the supply's charge (negative while it delivers) and the pin's charge while high."""
    return vdd * (pin_charge - supply_charge)


def own_energy(supply_charge, pin_charge, vdd, load):
    """Energy per output transition beyond the load's C V^2/2, averaged over a rising and a falling output."""
    return cycle_energy(supply_charge, pin_charge, vdd) / 2 - load * vdd * vdd / 2


def toggle_energy(cycles, vdd):
    """Energy per toggle, averaged over both edges of each (supply charge, pin charge) cycle."""
    return sum(cycle_energy(supply, pin, vdd) for supply, pin in cycles) / (2 * len(cycles))


def worse_leakage(at_zero, at_one):
    """The larger magnitude of the currents into the bus at 0 and at 1."""
    return max(abs(at_zero), abs(at_one))


def pair_figures(figures, pair):
    """{figure name: value} for one pair; energies in fJ, delays in ps, leakage in pA."""
    out = {}
    vdd = figures.positive(figures.raw("supply", pair.cell, "supply"), pair.cell, "supply")
    load = figures.positive(figures.raw(pair.load, pair.cell, "load"), pair.cell, "load")
    side_values = {}
    for side in SIDES:
        values = {}
        what = "own energy"
        supply = figures.raw(f"q_{pair.key}_{side}", pair.cell, what)
        pin = figures.raw(f"qin_{pair.key}_{side}", pair.cell, what)
        values["energy"] = figures.positive(own_energy(supply, pin, vdd, load) * 1e15, pair.cell, f"{what} ({side})")
        rise = figures.positive(figures.raw(f"trise_{pair.key}_{side}", pair.cell, "delay"), pair.cell, f"rising delay ({side})")
        fall = figures.positive(figures.raw(f"tfall_{pair.key}_{side}", pair.cell, "delay"), pair.cell, f"falling delay ({side})")
        values["delay"] = (rise + fall) / 2 * 1e12
        values["input"] = figures.positive(vdd * pin / 2 * 1e15, pair.cell, f"input energy ({side})")
        high = figures.raw(f"qhigh_{pair.key}_{side}", pair.cell, "falling energy")
        # half of the cycle in which the output falls and the supply charges no load
        values["falling"] = -vdd * (high if pair.inverting else supply - high) * 1e15
        if pair.toggle:
            supply_name, pin_name = TOGGLE_MEASURES[pair.toggle]
            what = f"{pair.toggle} energy"
            cycles = [(figures.raw(f"{supply_name}{data}_{pair.key}_{side}", pair.cell, what),
                       figures.raw(f"{pin_name}{data}_{pair.key}_{side}", pair.cell, what)) for data in (0, 1)]
            values[pair.toggle] = figures.positive(toggle_energy(cycles, vdd) * 1e15, pair.cell, f"{what} ({side})")
        if pair.leakage:
            currents = [figures.raw(f"ileak{data}_{pair.key}_{side}", pair.cell, "off leakage") for data in (0, 1)]
            values["off_leakage"] = figures.positive(worse_leakage(*currents) * 1e12, pair.cell, f"off leakage ({side})")
        side_values[side] = values
    units = {"energy": "fj", "delay": "ps", "input": "fj", "falling": "fj", "select": "fj", "enable": "fj",
             "off_leakage": "pa"}
    ratio_names = {"energy": "own_ratio", "delay": "delay_ratio", "select": "select_ratio", "enable": "enable_ratio",
                   "off_leakage": "off_leakage_ratio"}
    for kind, unit in units.items():
        if kind not in side_values["own"]:
            continue
        own, kit = side_values["own"][kind], side_values["kit"][kind]
        out[f"{pair.cell}_{kind}_{unit}"] = own
        out[f"{pair.cell}_kit_{kind}_{unit}"] = kit
        if kind in ratio_names:
            out[f"{pair.cell}_{ratio_names[kind]}"] = own / kit
    return out


def seconds(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", word.lower())
    return float(match[1]) * SCALE[match[2]] if match else None


def deck_windows(deck, corner):
    """{measure: (from, to)} in s of the deck's measures over a window. An integral or average must have one."""
    windows = {}
    for name, kind, rest in DECK_MEASURE.findall(deck):
        name = name.lower()
        start = re.search(r"\bfrom\s*=\s*(\S+)", rest, re.IGNORECASE)
        stop = re.search(r"\bto\s*=\s*(\S+)", rest, re.IGNORECASE)
        if not (start and stop):
            if kind.lower().startswith(("integ", "avg")):
                raise EnergyError(f"{corner}: the deck's measure {name} has no window (from= and to=)")
            continue
        window = (seconds(start[1]), seconds(stop[1]))
        if None in window:
            raise EnergyError(f"{corner}: the deck's measure {name} has the window from={start[1]} to={stop[1]}, "
                              f"which is not two times")
        windows[name] = window
    return windows


def ns(value):
    return f"{value * 1e9:.6g}"


def check_end(log, corner):
    """The deck's end line is in the log and whole. A log without it was cut short or comes from another deck."""
    if END not in log.values or END in log.faults or END in log.unreadable:
        number, line = log.last
        raise EnergyError(f"{corner}: the log stops before its end line {END}; its last line, {number}, reads: {line}")
    # a line cut in its time would still read as a number, so its at= must repeat it
    at = PRINTED_AT.search(log.lines[END])
    try:
        whole = at is not None and float(at[1]) == log.values[END]
    except ValueError:
        whole = False
    if not whole or not math.isfinite(log.values[END]):
        raise EnergyError(f"{corner}: the end line is not whole: {log.lines[END]}")


def check_windows(log, windows, corner):
    """Each window as ngspice printed it is the deck's, and the run ends after the last one."""
    for name, (start, stop) in windows.items():
        if name not in log.values or name in log.faults or name in log.unreadable:
            continue
        asked = f"{ns(start)} to {ns(stop)} ns"
        printed = PRINTED_WINDOW.search(log.lines[name])
        if not printed:
            raise EnergyError(f"{corner}: the measure {name} prints no window in the log; the deck asks {asked}")
        try:
            got = (float(printed[1]), float(printed[2]))
        except ValueError:
            raise EnergyError(f"{corner}: the measure {name} prints the window {printed[0]}, which is not two "
                              f"numbers") from None
        if not all(math.isclose(value, want, rel_tol=1e-6) for value, want in zip(got, (start, stop))):
            raise EnergyError(f"{corner}: the measure {name} has the window {ns(got[0])} to {ns(got[1])} ns in the "
                              f"log, not the deck's {asked}")
    end = log.values[END]
    last = max(windows, key=lambda name: windows[name][1], default=None)
    if last and end < windows[last][1] and not math.isclose(end, windows[last][1], rel_tol=1e-6):
        raise EnergyError(f"{corner}: the run ends at {ns(end)} ns, before the window of {last} ends at "
                          f"{ns(windows[last][1])} ns")


def figures_of(text, deck, corner):
    log = scan_log(text)
    if None in log.faults:
        raise EnergyError(f"{corner}: {log.faults[None]}")
    check_end(log, corner)
    check_windows(log, deck_windows(deck, corner), corner)
    figures = Figures(log, corner)
    out = {}
    for pair in PAIRS:
        out |= pair_figures(figures, pair)

    # a failed measure is fatal even where no figure reads it
    raise_first_fault(log, corner)
    return out


def post(folder, corner):
    """The figures of the run in folder, from its log and the deck that signoff wrote beside it."""
    texts = []
    for path in (Path(folder) / "run.log", Path(folder) / "run.sp"):
        try:
            texts.append(path.read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise EnergyError(f"{corner}: can't read {path}: {error}") from None
    return figures_of(*texts, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.energy")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("post", help="print the figures of one run of the deck, in $SIGNOFF_DIR")
    run.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    run.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "the corner"))
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise EnergyError("no run folder: set SIGNOFF_DIR or give --dir")
        for name, value in post(args.dir, args.corner).items():
            print(f"{name} = {value:.6g}")
    except EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
