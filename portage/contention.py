"""Bus contention bench: two portage_ebufn_8 on the long bus, each case a run of benches/contention.sp, judged by
one detector on the recorded waveforms, and the fight current held to a hand calculation of the weaker device."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from portage import cells, modelcard
from portage.template import ROOT

TEMPLATE = ROOT / "benches" / "contention.sp"
ENERGY_DECK = ROOT / "benches" / "energy.sp"
CELL = "portage_ebufn_8"
COLUMNS = ("te1", "te2", "a1", "a2", "bus1", "bus2", "ipwr1", "ipwr2", "ignd1", "ignd2")
VECTORS = ("v(te1)", "v(te2)", "v(a1)", "v(a2)", "v(bus1)", "v(bus2)", "i(vpwr1)", "i(vpwr2)", "i(vgnd1)",
           "i(vgnd2)")
END_MARK = "contention run end"
# an outer guard only: a case runs in about 2 s
GUARD_SECONDS = 300
RAMP_S = 50e-12
NS = 1e-9
PS = 1e-12

# a handover places the enable this long after the disable, both at 50 % at the pins
HANDOVER_GAP_S = 5 * PS
SHORT_OVERLAP_S = 100 * PS
# every pin edge lies this close to its planned time, which is less than the handover's gap
PLACE_TOLERANCE_S = 2 * PS
# the calibration run's own edges are placed without its delays
CALIBRATION_TOLERANCE_S = 200 * PS

# the opposite case: leakage before the enables, then each driver high in turn once the bus has settled
LEAK_WINDOW_S = (0.5 * NS, 0.9 * NS)
FIGHT_PHASES = ((1, 2, (3.5 * NS, 3.9 * NS)), (2, 1, (6.5 * NS, 6.9 * NS)))
SETTLED_SHARE = 0.01

# the hand calculation lies within this factor of the bench: the widest band in which every passing ratio fails
# once either side is doubled or halved
HAND_FACTOR = math.sqrt(2)
EPSILON0 = 8.8541878128e-12
CARD_NAMES = ("vth0", "kt1", "u0", "ute", "ua", "ub", "ua1", "ub1", "vsat", "at", "toxe", "epsrox", "lint", "wint",
              "tnom", "mobmod")


class ContentionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limits:
    enable_share: float = 0.5       # a TE_B pin below this share of VDD is asserted
    overlap_s: float = 50 * PS      # both asserted for longer than this is contention
    fight_a: float = 0.2e-3         # one driver's supply and the other's ground both above this
    fight_s: float = 200 * PS       # for longer than this is contention


LIMITS = Limits()


@dataclass(frozen=True)
class Pin:
    start: int                      # level before the first edge, 0 or 1
    edges: tuple = ()               # (time of the 50 % crossing at the pin, level after)


@dataclass(frozen=True)
class Case:
    name: str
    pins: dict                      # {"a1", "te1", "a2", "te2": Pin}
    stop: float


def case(name, stop, **pins):
    return Case(name, {pin: pins.get(pin, Pin(1)) for pin in ("a1", "te1", "a2", "te2")}, stop)


# single runs first, and its edges calibrate the pin delays that place the edges of the others
CASES = (
    case("single", 10 * NS,
         a1=Pin(0, ((2 * NS, 1), (5 * NS, 0), (8 * NS, 1))),
         a2=Pin(1, ((2 * NS, 0), (5 * NS, 1))),
         te1=Pin(1, ((1 * NS, 0), (9 * NS, 1)))),
    case("handover", 8 * NS,
         a2=Pin(0),
         te1=Pin(1, ((1 * NS, 0), (3 * NS, 1), (5 * NS + HANDOVER_GAP_S, 0), (7 * NS, 1))),
         te2=Pin(1, ((3 * NS + HANDOVER_GAP_S, 0), (5 * NS, 1)))),
    case("short", 8 * NS,
         a2=Pin(0),
         te1=Pin(1, ((1 * NS, 0), (3 * NS, 1), (5 * NS - SHORT_OVERLAP_S, 0), (7 * NS, 1))),
         te2=Pin(1, ((3 * NS - SHORT_OVERLAP_S, 0), (5 * NS, 1)))),
    case("opposite", 8 * NS,
         a1=Pin(1, ((4 * NS, 0),)),
         a2=Pin(0, ((4 * NS, 1),)),
         te1=Pin(1, ((1 * NS, 0), (7 * NS, 1))),
         te2=Pin(1, ((1 * NS, 0), (7 * NS, 1)))),
    case("equal", 8 * NS,
         a1=Pin(1, ((4 * NS, 0),)),
         a2=Pin(1, ((4 * NS, 0),)),
         te1=Pin(1, ((1 * NS, 0), (7 * NS, 1))),
         te2=Pin(1, ((1 * NS, 0), (7 * NS, 1)))),
)
FLAGGED = ("opposite", "equal", "short")
HEALTHY = ("single", "handover")


@dataclass
class Waves:
    time: np.ndarray
    values: dict                    # {column: np.ndarray}
    where: str

    def __getitem__(self, column):
        return self.values[column]

    def source(self, driver):
        """Current out of a driver's supply."""
        return -self.values[f"ipwr{driver}"]

    def sink(self, driver):
        """Current into a driver's ground."""
        return self.values[f"ignd{driver}"]


@dataclass(frozen=True)
class Verdict:
    overlap_s: float                # longest time with both enables asserted
    fight_s: float                  # longest time with the fight current above its limit
    fight_peak_a: float
    by_enables: bool
    by_current: bool

    @property
    def flagged(self):
        return self.by_enables or self.by_current


# template and deck

def long_bus(text, where=ENERGY_DECK):
    """The .param lines of rsection and csection and the longbus subckt of the energy bench."""
    params = []
    for name in ("rsection", "csection"):
        lines = re.findall(rf"(?m)^\.param {name}=\S+\s*$", text)
        if len(lines) != 1:
            raise ContentionError(f"{where}: {len(lines)} lines '.param {name}=', one expected")
        params.append(lines[0].strip())
    subckts = re.findall(r"(?ms)^\.subckt longbus near tap3 tap6 far\s*$.*?^\.ends\b", text)
    if len(subckts) != 1:
        raise ContentionError(f"{where}: {len(subckts)} subckts 'longbus near tap3 tap6 far', one expected")
    return "\n".join(params + [subckts[0]])


def fill(template, fields, where=TEMPLATE):
    text = template
    for name, value in fields.items():
        if f"@{name}@" not in text:
            raise ContentionError(f"{where}: the template has no field @{name}@")
        text = text.replace(f"@{name}@", value)
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise ContentionError(f"{where}: the template's field {', '.join('@' + name + '@' for name in left)} "
                              f"is not filled")
    return text


def source_points(pin, vdd, delays):
    """PWL points of the ideal source that feeds a pin's edge inverter, so each level is the pin's complement.

    delays holds {rising at the pin: time from the start of the source's ramp to the pin's 50 % crossing}.
    """
    level = pin.start
    points = [(0.0, 0.0 if level else vdd)]
    for time, after in pin.edges:
        if after == level:
            raise ContentionError(f"an edge at {time / NS:g} ns leaves the pin at {after}")
        start = time - delays[bool(after)]
        if start <= points[-1][0]:
            raise ContentionError(f"the edge at {time / NS:g} ns starts at {start / NS:g} ns, before the one ahead")
        points += [(start, 0.0 if level else vdd), (start + RAMP_S, 0.0 if after else vdd)]
        level = after
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)


def deck(template, bus, item, corner, vdd, header, netlist, delays, waves):
    fields = {"TITLE": f"* contention case {item.name} at {corner}", "HEADER": str(Path(header).resolve()),
              "NETLIST": str(Path(netlist).resolve()), "LONGBUS": bus, "STOP": f"{item.stop:.9g}", "WAVES": waves}
    for pin in item.pins:
        fields[pin.upper()] = source_points(item.pins[pin], vdd, delays[pin.rstrip("12")])
    return fill(template, fields)


# waveforms

def read_waves(path, where, stop=None):
    """The wrdata table of a run: a header naming VECTORS after the time, then rows of numbers.

    Comment lines starting with '#' may come first. A missing file, another header, a short or garbled row, a value
    that is not finite, time that goes back, or a record that ends before stop is an error.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ContentionError(f"{where}: can't read the waveforms {path}: {error}") from None
    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines):
        raise ContentionError(f"{where}: {path} has no header line")
    names = lines[number].split()
    if names != ["time", *VECTORS]:
        raise ContentionError(f"{where}: {path}:{number + 1}: the header reads {' '.join(names)[:120]!r}, not time "
                              f"and {' '.join(VECTORS)}")
    rows = []
    for index in range(number + 1, len(lines)):
        line = lines[index]
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ContentionError(f"{where}: {path}:{index + 1}: can't read {line.strip()[:120]!r}") from None
        if len(row) != len(VECTORS) + 1:
            raise ContentionError(f"{where}: {path}:{index + 1}: {len(row)} values, {len(VECTORS) + 1} expected")
        if not all(math.isfinite(value) for value in row):
            raise ContentionError(f"{where}: {path}:{index + 1}: a value is not finite: {line.strip()[:120]!r}")
        if rows and row[0] < rows[-1][0]:
            raise ContentionError(f"{where}: {path}:{index + 1}: time {row[0]:g} s goes back from {rows[-1][0]:g} s")
        rows.append(row)
    if len(rows) < 2:
        raise ContentionError(f"{where}: {path} holds {len(rows)} rows")
    table = np.array(rows)
    if table[0, 0] != 0.0:
        raise ContentionError(f"{where}: {path} starts at {table[0, 0]:g} s, not at 0")
    if stop is not None and not math.isclose(table[-1, 0], stop, rel_tol=1e-6):
        raise ContentionError(f"{where}: {path} ends at {table[-1, 0] / NS:.6g} ns, not at the run's "
                              f"{stop / NS:.6g} ns")
    return Waves(table[:, 0], {column: table[:, index + 1] for index, column in enumerate(COLUMNS)}, where)


def check_log(text, where):
    """An ngspice log that says nothing of an error and reaches the deck's last line."""
    for number, line in enumerate(text.splitlines(), 1):
        if re.search(r"\berror\b|\bfailed\b|\babort", line, re.IGNORECASE):
            raise ContentionError(f"{where}: line {number} of the log says: {line.strip()[:120]}")
    if not any(line.strip() == END_MARK for line in text.splitlines()):
        raise ContentionError(f"{where}: the log stops before '{END_MARK}'")


# detector

def spans(time, values, level):
    """(start, end) of each stretch where values lie above level, its ends interpolated between samples."""
    above = values > level
    out = []
    start = time[0] if above[0] else None
    for index in range(1, len(time)):
        if above[index] == above[index - 1]:
            continue
        earlier, later = values[index - 1], values[index]
        crossing = time[index - 1] + (time[index] - time[index - 1]) * (level - earlier) / (later - earlier)
        if above[index]:
            start = crossing
        else:
            out.append((start, crossing))
            start = None
    if start is not None:
        out.append((start, time[-1]))
    return out


def meet(first, second):
    out = []
    for start, end in first:
        for other_start, other_end in second:
            low, high = max(start, other_start), min(end, other_end)
            if high > low:
                out.append((low, high))
    return out


def longest(stretches):
    return max((end - start for start, end in stretches), default=0.0)


def fight(waves):
    """At each sample, the current that flows from one driver's supply into the other's ground, the larger of the
    two ways: the lesser of the supply current of one and the ground current of the other."""
    return np.maximum(np.minimum(waves.source(1), waves.sink(2)), np.minimum(waves.source(2), waves.sink(1)))


def detect(waves, vdd, limits=LIMITS):
    """Contention on a recorded run, from the enables at the pins and the supply and ground currents.

    Flagged when both TE_B pins lie below limits.enable_share of VDD at once for longer than limits.overlap_s, or
    when the fight current stays above limits.fight_a for longer than limits.fight_s.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ContentionError(f"{waves.where}: supply {vdd} V is not above 0")
    level = limits.enable_share * vdd
    asserted = [spans(waves.time, -waves[pin], -level) for pin in ("te1", "te2")]
    overlap = longest(meet(*asserted))
    current = fight(waves)
    fighting = longest(spans(waves.time, current, limits.fight_a))
    return Verdict(float(overlap), float(fighting), float(current.max()), bool(overlap > limits.overlap_s),
                   bool(fighting > limits.fight_s))


def flag_figures(verdicts):
    """{case: 0 or 1}; a flagged single driver or handover sets every contention case to 0."""
    for name in FLAGGED + HEALTHY:
        if name not in verdicts:
            raise ContentionError(f"no verdict for the case {name}")
    healthy_flagged = any(verdicts[name].flagged for name in HEALTHY)
    return {name: int(verdicts[name].flagged and not (healthy_flagged and name in FLAGGED))
            for name in FLAGGED + HEALTHY}


# pin placement

def crossings(time, values, level):
    """(time, rising) of every crossing of level."""
    out = []
    for start, end in spans(time, values, level):
        if start > time[0]:
            out.append((start, True))
        if end < time[-1]:
            out.append((end, False))
    return sorted(out)


def pin_delays(waves, item, vdd):
    """{pin kind: {rising: delay}} from a run placed without delays: each pin's 50 % crossing less its planned time.
    The kinds are a and te; both drivers' pins of a kind see the same load."""
    delays = {"a": {}, "te": {}}
    for pin, plan in item.pins.items():
        seen = crossings(waves.time, waves[pin], vdd / 2)
        if len(seen) != len(plan.edges):
            raise ContentionError(f"{waves.where}: pin {pin} crosses 50 % {len(seen)} times, "
                                  f"{len(plan.edges)} planned")
        for (time, rising), (planned, after) in zip(seen, plan.edges):
            if rising != bool(after):
                raise ContentionError(f"{waves.where}: pin {pin} moves the wrong way at {time / NS:.4f} ns")
            delays[pin.rstrip("12")].setdefault(rising, time - planned)
    for kind, found in delays.items():
        if set(found) != {True, False}:
            raise ContentionError(f"{waves.where}: the calibration run has no rising and falling edge of {kind}")
    return delays


def check_placement(waves, item, vdd, tolerance):
    """Every pin crosses 50 % as planned, each crossing within tolerance of its time."""
    for pin, plan in item.pins.items():
        seen = crossings(waves.time, waves[pin], vdd / 2)
        planned = [(time, bool(after)) for time, after in plan.edges]
        if len(seen) != len(planned) or any(a[1] != b[1] for a, b in zip(seen, planned)):
            raise ContentionError(f"{waves.where}: pin {pin} crosses 50 % at "
                                  f"{', '.join(f'{t / NS:.4f}' for t, _ in seen) or 'no time'} ns, not as planned")
        for (time, _), (want, _) in zip(seen, planned):
            if abs(time - want) > tolerance:
                raise ContentionError(f"{waves.where}: pin {pin} crosses 50 % at {time / NS:.4f} ns, "
                                      f"{(time - want) / PS:+.1f} ps from its planned {want / NS:.4f} ns")


# fight current

@dataclass(frozen=True)
class Fight:
    high: int                       # the driver that drives high
    current_a: float                # its supply current, settled, less its leakage
    bus_high_v: float               # the bus at the driver that drives high
    bus_low_v: float                # and at the one that drives low


def average(waves, values, window):
    start, end = window
    if not (waves.time[0] <= start < end <= waves.time[-1]):
        raise ContentionError(f"{waves.where}: the window {start / NS:g} to {end / NS:g} ns lies outside the run")
    grid = np.linspace(start, end, 201)
    samples = np.interp(grid, waves.time, values)
    return float(np.trapezoid(samples, grid) / (end - start)), samples


def fight_currents(waves):
    """The settled fight current of each phase of the opposite case: the supply current of the driver that drives
    high, averaged over the phase's window, less that driver's supply current before the enables."""
    out = []
    for high, low, window in FIGHT_PHASES:
        current, samples = average(waves, waves.source(high), window)
        leak, _ = average(waves, waves.source(high), LEAK_WINDOW_S)
        spread = float(samples.max() - samples.min())
        if not current > 0 or spread > SETTLED_SHARE * current:
            raise ContentionError(f"{waves.where}: driver {high}'s supply current moves by {spread * 1e6:.3g} uA "
                                  f"about {current * 1e6:.4g} uA from {window[0] / NS:g} to {window[1] / NS:g} ns, "
                                  f"so the fight has not settled")
        bus_high, _ = average(waves, waves[f"bus{high}"], window)
        bus_low, _ = average(waves, waves[f"bus{low}"], window)
        out.append(Fight(high, current - leak, bus_high, bus_low))
    return out


# hand calculation

@dataclass(frozen=True)
class Stack:
    """The output devices of one side, all alike: a pull-up of pfets or a pull-down of nfets."""
    model: str
    width_um: float                 # of one finger, as drawn
    length_um: float
    fingers: int


def output_stacks(schematic, output="Z", supply="VPWR", ground="VGND"):
    """(pull-up, pull-down) from the devices with a terminal on the output and the other on a rail."""
    sides = {}
    for device in schematic.devices:
        ends = {device.drain, device.source}
        if output not in ends:
            continue
        other = (ends - {output}) or {output}
        side = {supply: "up", ground: "down"}.get(other.pop())
        if side is None:
            continue
        sides.setdefault(side, []).append(device)
    stacks = []
    for side in ("up", "down"):
        devices = sides.get(side, [])
        if not devices:
            raise ContentionError(f"{schematic.name}: no pull-{side} device between {output} and a rail")
        sizes = {(device.model, device.width_nm / device.fingers, device.length_nm) for device in devices}
        if len(sizes) != 1:
            raise ContentionError(f"{schematic.name}: the pull-{side} devices differ in model or size")
        model, width_nm, length_nm = sizes.pop()
        count = sum(device.fingers * device.multiplier for device in devices)
        stacks.append(Stack(model, width_nm / 1000, length_nm / 1000, count))
    return tuple(stacks)


def drain_current(card, stack, vgs, vds, temp_c, where):
    """Drain current of a stack by the velocity-saturated square law, with the card's mobility degradation
    (mobmod 0, no body bias) and its first-order temperature terms. Voltages are magnitudes."""
    for name in CARD_NAMES:
        value = card.get(name)
        if value is None or not math.isfinite(value):
            raise ContentionError(f"{where}: the model card value {name} can't be read")
    if card["mobmod"] != 0:
        raise ContentionError(f"{where}: the model card has mobmod {card['mobmod']:g}; the hand calculation "
                              f"takes mobmod 0")
    if not 200 < card["tnom"] < 400:
        raise ContentionError(f"{where}: tnom {card['tnom']:g} K is not a temperature in kelvin")
    if not (card["toxe"] > 0 and card["u0"] > 0 and card["vsat"] > 0):
        raise ContentionError(f"{where}: toxe, u0 and vsat must be above 0")
    ratio = (temp_c + 273.15) / card["tnom"] - 1
    threshold = abs(card["vth0"]) + card["kt1"] * ratio
    overdrive = vgs - threshold
    mobility = card["u0"] * (1 + ratio) ** card["ute"]
    vertical = (overdrive + 2 * threshold) / card["toxe"]
    mobility /= (1 + (card["ua"] + card["ua1"] * ratio) * vertical
                 + (card["ub"] + card["ub1"] * ratio) * vertical ** 2)
    vsat = card["vsat"] - card["at"] * ratio
    oxide = card["epsrox"] * EPSILON0 / card["toxe"]
    length = stack.length_um * 1e-6 - 2 * card["lint"]
    width = (stack.width_um * 1e-6 - 2 * card["wint"]) * stack.fingers
    if not (overdrive > 0 and mobility > 0 and vsat > 0 and length > 0 and width > 0):
        raise ContentionError(f"{where}: overdrive {overdrive:.3g} V, mobility {mobility:.3g} m2/Vs, vsat "
                              f"{vsat:.3g} m/s, Leff {length:.3g} m or Weff {width:.3g} m is not above 0")
    saturation = 2 * vsat / mobility * length
    vdsat = overdrive * saturation / (overdrive + saturation)
    if vds >= vdsat:
        return width * vsat * oxide * overdrive ** 2 / (overdrive + saturation)
    return mobility * oxide * width / length * (overdrive - vds / 2) * vds / (1 + vds / saturation)


def hand_current(cards, stacks, phase, vdd, temp_c, corner):
    """The current of the weaker of the pull-up of the high driver and the pull-down of the low one, at their
    saturation with VDD across each; the weaker is then taken at its own drain voltage from the run."""
    up, down = stacks
    where = f"hand calculation of case opposite at {corner}"
    full = {side: drain_current(cards[side], stack, vdd, vdd, temp_c, f"{where}, {stack.model}")
            for side, stack in (("up", up), ("down", down))}
    weaker = min(full, key=full.get)
    stack = up if weaker == "up" else down
    vds = vdd - phase.bus_high_v if weaker == "up" else phase.bus_low_v
    if not 0 < vds <= vdd:
        raise ContentionError(f"{where}: the bus gives the pull-{weaker} {vds:.3g} V across it, outside 0 to "
                              f"{vdd:g} V")
    return drain_current(cards[weaker], stack, vdd, vds, temp_c, f"{where}, {stack.model}"), weaker


def compare(fight_a, hand_a, corner, factor=HAND_FACTOR):
    """The bench's fight current within factor of the hand calculation, either way."""
    if not (math.isfinite(fight_a) and math.isfinite(hand_a) and fight_a > 0 and hand_a > 0):
        raise ContentionError(f"{corner}: fight current {fight_a * 1e3:.4g} mA or hand calculation "
                              f"{hand_a * 1e3:.4g} mA is not above 0")
    ratio = fight_a / hand_a
    if not 1 / factor <= ratio <= factor:
        raise ContentionError(f"{corner}: fight current {fight_a * 1e3:.4g} mA against the hand calculation's "
                              f"{hand_a * 1e3:.4g} mA, a ratio of {ratio:.3f}, outside 1/{factor:.3g} to {factor:.3g}")
    return ratio


# runs

def simulate(text, folder, name, item, where):
    folder = Path(folder)
    waves_path = folder / f"{name}.txt"
    try:
        waves_path.unlink(missing_ok=True)
        (folder / f"{name}.sp").write_text(text)
    except OSError as error:
        raise ContentionError(f"{where}: work folder {folder}: {error.strerror or error}") from None
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace", env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=GUARD_SECONDS)
    except FileNotFoundError:
        raise ContentionError(f"{where}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ContentionError(f"{where}: ngspice ran past the guard of {GUARD_SECONDS} s") from None
    log = result.stdout + result.stderr
    try:
        (folder / f"{name}.log").write_text(log)
    except OSError as error:
        raise ContentionError(f"{where}: {folder / name}.log: {error.strerror or error}") from None
    if result.returncode != 0:
        raise ContentionError(f"{where}: ngspice exited {result.returncode}; see {folder / name}.log")
    check_log(log, where)
    return read_waves(waves_path, where, item.stop)


def run(folder, header, netlist, corner, vdd):
    """{case: waves}, each case placed with the pin delays of the first."""
    folder = Path(folder)
    try:
        template = TEMPLATE.read_text()
        bus = long_bus(ENERGY_DECK.read_text())
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    except OSError as error:
        raise ContentionError(f"{corner}: {error}") from None
    delays = {"a": {True: 0.0, False: 0.0}, "te": {True: 0.0, False: 0.0}}
    waves = {}
    for index, item in enumerate(CASES):
        where = f"case {item.name} at {corner}"
        text = deck(template, bus, item, corner, vdd, header, netlist, delays, f"{item.name}.txt")
        waves[item.name] = simulate(text, folder, item.name, item, where)
        if index == 0:
            check_placement(waves[item.name], item, vdd, CALIBRATION_TOLERANCE_S)
            delays = pin_delays(waves[item.name], item, vdd)
        else:
            check_placement(waves[item.name], item, vdd, PLACE_TOLERANCE_S)
    return waves


def cards_at(header, stacks, folder, corner):
    try:
        found = modelcard.cards(header, [(stack.model, stack.width_um, stack.length_um) for stack in stacks],
                                CARD_NAMES, folder, corner)
    except modelcard.ModelCardError as error:
        raise ContentionError(f"hand calculation of case opposite at {corner}: {error}") from None
    return {side: found[(stack.model, stack.width_um, stack.length_um)] for side, stack in zip(("up", "down"), stacks)}


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise ContentionError(f"{name} is not set")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise ContentionError(f"{name} is {values[name]!r}, not a number") from None
    return values


def bench(env):
    corner, vdd, temp = env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]
    waves = run(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner, vdd)
    verdicts = {name: detect(item, vdd) for name, item in waves.items()}
    figures = {f"flagged_{name}": value for name, value in flag_figures(verdicts).items()}
    for name, verdict in verdicts.items():
        figures[f"overlap_{name}_ps"] = verdict.overlap_s / PS
        figures[f"fight_{name}_ps"] = verdict.fight_s / PS
        figures[f"fight_peak_{name}_ma"] = verdict.fight_peak_a * 1e3

    try:
        stacks = output_stacks(cells.schematic(CELL).subckt)
    except (OSError, ValueError, KeyError) as error:
        raise ContentionError(f"hand calculation of case opposite at {corner}: {error}") from None
    cards = cards_at(env["SIGNOFF_HEADER"], stacks, Path(env["SIGNOFF_DIR"]) / "modelcard", corner)
    phases = [(phase, *hand_current(cards, stacks, phase, vdd, temp, corner))
              for phase in fight_currents(waves["opposite"])]
    phase, hand, _ = greater(phases)
    figures["fight_current_ma"] = phase.current_a * 1e3
    figures["hand_current_ma"] = hand * 1e3
    figures["hand_ratio"] = phase.current_a / hand
    return figures, phases


def greater(phases):
    """The (phase, hand current, weaker side) of the greater fight current; the first of equal ones."""
    if not phases:
        raise ContentionError("no phase of the fight was measured")
    return max(phases, key=lambda entry: entry[0].current_a)


# recorded runs for the tests

def decimate(waves, volts=5e-3, amps=10e-6):
    """Indices of the samples to keep, so that a straight line between kept samples misses none of the others by
    more than volts on a voltage or amps on a current."""
    time = waves.time
    scale = np.array([amps if column.startswith("i") else volts for column in COLUMNS])
    table = np.column_stack([waves[column] for column in COLUMNS]) / scale
    keep = {0, len(time) - 1}
    pending = [(0, len(time) - 1)]
    while pending:
        first, last = pending.pop()
        if last - first < 2:
            continue
        if time[last] == time[first]:
            keep.update(range(first, last + 1))
            continue
        fraction = (time[first + 1:last] - time[first]) / (time[last] - time[first])
        line = table[first] + fraction[:, None] * (table[last] - table[first])
        error = np.abs(table[first + 1:last] - line).max(axis=1)
        worst = int(error.argmax())
        if error[worst] > 1:
            middle = first + 1 + worst
            keep.add(middle)
            pending += [(first, middle), (middle, last)]
    return sorted(keep)


def record(folder, out, corner, volts=5e-3, amps=10e-6):
    """Each case's waveforms of a bench run in folder, decimated, as out/CASE.txt."""
    out = Path(out)
    for item in CASES:
        waves = read_waves(Path(folder) / f"{item.name}.txt", f"case {item.name} at {corner}", item.stop)
        keep = decimate(waves, volts, amps)
        lines = [f"# generated by python -m portage.contention record from the {item.name} run of the contention "
                 f"bench at {corner}: {len(keep)} of {len(waves.time)} samples, the others within "
                 f"{volts * 1e3:g} mV and {amps * 1e6:g} uA of a straight line", " ".join(["time", *VECTORS])]
        for index in keep:
            lines.append(" ".join(f"{value:.7e}" for value in
                                  [waves.time[index], *(waves[column][index] for column in COLUMNS)]))
        try:
            out.mkdir(parents=True, exist_ok=True)
            (out / f"{item.name}.txt").write_text("\n".join(lines) + "\n")
        except OSError as error:
            raise ContentionError(f"{out}: {error.strerror or error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.contention",
                                     description="run the bench in $SIGNOFF_DIR, or record a run's waveforms")
    commands = parser.add_subparsers(dest="command")
    recorder = commands.add_parser("record", help="decimate the waveforms of a run for the tests")
    recorder.add_argument("run", help="the run folder")
    recorder.add_argument("out", help="the folder for CASE.txt")
    recorder.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    if args.command == "record":
        try:
            record(args.run, args.out, args.corner)
        except ContentionError as error:
            print(f"contention: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        env = environment()
        figures, phases = bench(env)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        for phase, hand, _ in phases:
            compare(phase.current_a, hand, f"{env['SIGNOFF_CORNER']}, driver {phase.high} high")
    except ContentionError as error:
        print(f"contention: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
