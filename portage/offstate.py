"""Off state of a three-state driver: the output current with the driver disabled, for every output level between the rails."""

import argparse
import dataclasses
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from portage.spice import MODELS, ROOT, SpiceError, corners, subckt_ports

# a disabled driver may only leak: 10 nA is about 1e-5 of the on current of the x8 output
LIMIT_AMPS = 10e-9
STEP_VOLTS = 0.01


class OffStateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Driver:
    cell: str
    output: str
    data: str
    disable: dict
    supplies: dict


@dataclass(frozen=True)
class Point:
    corner: str
    data_level: float
    output_volts: float
    amps: float


EBUFN_8 = Driver(
    cell="portage_ebufn_8",
    output="Z",
    data="A",
    disable={"TE_B": "vdd"},
    supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
)


def steps(vdd, step=STEP_VOLTS):
    count = round(vdd / step)
    if count < 1 or not math.isclose(count * step, vdd, abs_tol=1e-9):
        raise OffStateError(f"supply {vdd} V is not a whole number of {step} V steps")
    return count + 1


def deck(driver, netlist, corner, ports, folder):
    levels = {"vdd": f"{corner.vdd}", "0": "0"}
    sources = {port: (f"v{port.lower()}", levels[level]) for port, level in {**driver.supplies, **driver.disable}.items()}
    sources[driver.data] = ("vdata", "0")
    sources[driver.output] = ("vout", "0")
    for port in ports:
        if port not in sources:
            raise OffStateError(f"{driver.cell}: port {port} has no bias")
    missing = set(sources) - set(ports)
    if missing:
        raise OffStateError(f"{driver.cell}: the netlist has no port {', '.join(sorted(missing))}")

    sweeps = []
    for index, level in enumerate((0.0, corner.vdd)):
        sweeps += [
            f"alter vdata dc={level}",
            f"dc vout 0 {corner.vdd} {STEP_VOLTS}",
            f"wrdata {folder / f'data{index}.txt'} i(vout)",
        ]
    return "\n".join([
        f"off state of {driver.cell} at {corner.name}",
        f".lib {MODELS} {corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp}",
        f"xdut {' '.join(ports)} {driver.cell}",
        *(f"{name} {port} 0 {level}" for port, (name, level) in sources.items()),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *sweeps,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path, corner, data_level, vdd, step=STEP_VOLTS):
    """The rows of one wrdata file as points; a short, long or garbled table, or one off the 0 to vdd sweep, is an error."""
    expected = steps(vdd, step)
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise OffStateError(f"{path}: {error}") from None
    points = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            volts, amps = (float(word) for word in words)
        except ValueError:
            raise OffStateError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise OffStateError(f"{path}:{number}: {line.strip()!r} is not a finite number")
        sweep = len(points) * step
        if not math.isclose(volts, sweep, abs_tol=1e-6):
            raise OffStateError(f"{path}:{number}: output at {volts} V where the sweep is at {sweep:.3f} V")
        # ngspice gives the current into the source's positive node, which is the current out of the pin
        points.append(Point(corner, data_level, volts, amps))
    if len(points) != expected:
        raise OffStateError(f"{path}: {len(points)} points, {expected} expected")
    return points


def worst(points):
    if not points:
        raise OffStateError("no point to judge")
    return max(points, key=lambda point: abs(point.amps))


def judge(points, limit=LIMIT_AMPS):
    """(passed, the worst point)."""
    point = worst(points)
    return abs(point.amps) <= limit, point


def simulate(driver, netlist, corner, folder):
    folder = Path(folder).resolve()
    try:
        ports = subckt_ports(netlist, driver.cell)
    except SpiceError as error:
        raise OffStateError(str(error)) from None
    deck_path = folder / "offstate.sp"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("data*.txt"):
            stale.unlink()
        deck_path.write_text(deck(driver, netlist, corner, ports, folder))
    except OSError as error:
        raise OffStateError(f"work folder {folder}: {error.strerror or error}") from None
    log = folder / "ngspice.log"
    try:
        # ngspice leaves bsim4v5.out in its working folder
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise OffStateError(f"ngspice: {error}") from None
    try:
        log.write_text(result.stdout + result.stderr)
    except OSError as error:
        raise OffStateError(f"{log}: {error.strerror or error}") from None
    if result.returncode != 0:
        raise OffStateError(f"ngspice exited {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered:
            raise OffStateError(f"ngspice: {line.strip()} (see {log})")
    points = []
    for index, level in enumerate((0.0, corner.vdd)):
        points += read_sweep(folder / f"data{index}.txt", corner.name, level, corner.vdd)
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.offstate")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{EBUFN_8.cell}.spice"))
    parser.add_argument("--cell", default=EBUFN_8.cell, help="subckt name, for a cell with the pins of portage_ebufn_8")
    parser.add_argument("--work", default=str(ROOT / "build" / "offstate" / EBUFN_8.cell))
    args = parser.parse_args(argv)
    driver = dataclasses.replace(EBUFN_8, cell=args.cell)
    status = 0
    try:
        for corner in corners():
            passed, point = judge(simulate(driver, args.netlist, corner, Path(args.work) / corner.name))
            verdict = "pass" if passed else "FAIL"
            print(f"{verdict} {driver.cell} {corner.name}: worst output current {point.amps * 1e9:.3f} nA "
                  f"at {driver.output} = {point.output_volts:.2f} V, {driver.data} = {point.data_level:.2f} V "
                  f"(limit {LIMIT_AMPS * 1e9:.0f} nA)")
            if not passed:
                status = 1
    except (OffStateError, SpiceError) as error:
        print(f"FAIL offstate: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
