"""Sweep netlists of the central cells: devices from a point's sizes, diffusion and sites by the generators' column
rules, and the wiring capacitance of the current extraction."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
GRID_UM = 0.005

# column rules of the generators, in nm: a contact centre keeps 260 from the cell edge (135 clearance, 40 diffusion
# enclosure, half a 170 contact); contacts on either side of a gate are 280 plus the gate length apart (430 at
# 0.15 um); a diffusion break between nets that differ costs 520 (two half contacts, two enclosures, 270 spacing)
SITE_NM = 460
ROW_NM = 5440
EDGE_NM = 260
BESIDE_GATE_NM = 280
BREAK_NM = 520

# diffusion beside a gate runs to the end of a strip (the gap to the contact, the contact, 40 nm enclosure), or is
# half of what lies between two gates where a strip is shared or a series node runs at contact pitch. The gap is
# 55 nm in inv_4 and ebufn_8 and 50 nm in mux2_4.
GAP_UM = 0.055
MUX_GAP_UM = 0.05
CONTACT_UM = 0.17
ENCLOSURE_UM = 0.04

# finger heights that the bands of the current generators allow, in um. The nfet band ends at ndiff_top (1.97);
# below it a gate keeps its 0.13 end cap and half a poly space (0.105) from the flipped row, or in ebufn_8 clears
# the NGATE line by 0.075. The pfet band starts at pdiff_bottom (2.49) and ends at 5.0, or in ebufn_8 0.075 under
# the PGATE line at 4.285. mux2_4 on 9 sites started its output pfets at 2.725, above the MUXB contact.
BANDS = {
    "inv_4": {"n": 1.735, "p": 2.51},
    "mux2_4": {"n": 1.735, "p": 2.275},
    "ebufn_8": {"n": 1.635, "p": 1.72},
}
# the logic of ebufn_8 hangs below n_top = 0.93 + the NOR nfet, and its pfets stay 0.075 under the TE_B line at 3.76
EBUFN_LOGIC = {"n": 1.04, "p": 1.195}
MUX_FLOORPLAN_SITES = 7


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str               # "n" or "p"
    width: float
    length: float = MIN_LENGTH
    drain_side: str = "end"
    source_side: str = "end"
    gap: float = GAP_UM

    @property
    def model(self):
        return NFET if self.kind == "n" else PFET

    @property
    def body(self):
        return "VNB" if self.kind == "n" else "VPB"


@dataclass
class Circuit:
    cell: str
    ports: tuple
    devices: list = field(default_factory=list)
    sites: int = 0
    fits: str = ""          # empty, or why the devices do not fit the bands

    def nets(self):
        names = dict.fromkeys(self.ports)
        for device in self.devices:
            names.update(dict.fromkeys((device.drain, device.gate, device.source, device.body)))
        return tuple(names)


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def diffusion(width, side, gap=GAP_UM):
    """(area um2, perimeter um) of one side of a device, as Magic extracts the current cells."""
    length = {"end": gap + CONTACT_UM + ENCLOSURE_UM, "shared": gap + CONTACT_UM / 2}[side]
    area = length * width
    perimeter = (2 * width if side == "end" else width) + 2 * length
    return area, perimeter


def check_size(cell, name, value, floor):
    if not (isinstance(value, (int, float)) and math.isfinite(value)) or value < floor - 1e-9:
        raise CircuitError(f"{cell}: {name} = {value!r} um is under the floor of {floor} um")
    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise CircuitError(f"{cell}: {name} = {value} um is off the 5 nm grid")


def gate_pitch(length):
    return BESIDE_GATE_NM + round(length * 1000)


def sites_of(width_nm):
    return math.ceil(width_nm / SITE_NM)


def strip(gates):
    """Side of each contact column in a strip of gates: the first and last are ends."""
    return ["end" if column in (0, gates) else "shared" for column in range(gates + 1)]


# inv_4: supply, Y, supply ... in one strip

def inv_4(sizes):
    fingers = sizes["fingers"]
    for name in ("n", "p"):
        check_size("inv_4", name, sizes[name], MIN_WIDTH)
    circuit = Circuit("portage_inv_4", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    sides = strip(fingers)
    for kind, supply in (("n", "VGND"), ("p", "VPWR")):
        for k in range(fingers):
            # even columns hold the supply, odd ones Y
            output, rail = (k + 1, k) if k % 2 == 0 else (k, k + 1)
            circuit.devices.append(Device(f"M{kind.upper()}{k}", "Y", "A", supply, kind, sizes[kind],
                                          drain_side=sides[output], source_side=sides[rail]))
    circuit.sites = sites_of(2 * EDGE_NM + fingers * gate_pitch(MIN_LENGTH))
    circuit.fits = over_band("inv_4", {"n": sizes["n"], "p": sizes["p"]}, BANDS["inv_4"])
    return circuit


def over_band(cell, heights, band):
    for kind in ("n", "p"):
        if heights[kind] > band[kind] + 1e-9:
            return f"a {kind}fet {um(heights[kind])} um high passes the {cell} band of {um(band[kind])} um"
    return ""


# mux2_4 on the 7-site floorplan: transmission gates, a break, the select inverter on the first supply column of two
# output fingers, and the restoring inverter's halves in strips of their own below and above the gates

def mux2_4(sizes):
    fingers = sizes["fingers"]
    for name in ("sel_n", "sel_p", "tg_n", "tg_p", "res_n", "res_p", "out_n", "out_p"):
        check_size("mux2_4", name, sizes[name], MIN_WIDTH)
    circuit = Circuit("portage_mux2_4", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"))

    def add(*args, **sides):
        circuit.devices.append(Device(*args, gap=MUX_GAP_UM, **sides))

    add("MNS", "SB", "S", "VGND", "n", sizes["sel_n"], source_side="shared")
    add("MPS", "SB", "S", "VPWR", "p", sizes["sel_p"], source_side="shared")
    add("MNT0", "A0", "SB", "MUX", "n", sizes["tg_n"], source_side="shared")
    add("MPT0", "A0", "S", "MUX", "p", sizes["tg_p"], source_side="shared")
    add("MNT1", "A1", "S", "MUX", "n", sizes["tg_n"], source_side="shared")
    add("MPT1", "A1", "SB", "MUX", "p", sizes["tg_p"], source_side="shared")
    add("MNB", "MUXB", "MUX", "VGND", "n", sizes["res_n"])
    add("MPB", "MUXB", "MUX", "VPWR", "p", sizes["res_p"])
    # supply, X, supply ...: the first supply column is the select inverter's too
    sides = ["shared"] + strip(fingers)[1:]
    for kind, supply in (("n", "VGND"), ("p", "VPWR")):
        for k in range(fingers):
            output, rail = (k + 1, k) if k % 2 == 0 else (k, k + 1)
            add(f"M{kind.upper()}X{k}", "X", "MUXB", supply, kind, sizes[f"out_{kind}"], drain_side=sides[output],
                source_side=sides[rail])

    circuit.fits = mux_floorplan(sizes)
    if circuit.fits:
        # the column rule with the select inverter in columns of its own, as the 9-site generator drew it
        pitch = gate_pitch(MIN_LENGTH)
        circuit.sites = sites_of(2 * EDGE_NM + 2 * BREAK_NM + (4 + fingers) * pitch)
        circuit.fits = over_band("mux2_4", {kind: max(sizes[f"res_{kind}"], sizes[f"out_{kind}"]) for kind in "np"},
                                 BANDS["mux2_4"])
    else:
        circuit.sites = MUX_FLOORPLAN_SITES
    return circuit


def mux_floorplan(sizes):
    """Why the devices do not fit the 7-site floorplan of cells/portage_mux2_4.py, or nothing where they do."""
    nm = {key: round(value * 1000) for key, value in sizes.items() if key != "fingers"}
    # the upper MUXB contact sits halfway up MPB, which starts 1.155 over MPT; the 0.005 grid rounds it down
    muxb_high = 3870 + nm["tg_p"] + nm["res_p"] // 2
    muxb_high -= muxb_high % 5
    rules = (
        (sizes["fingers"] == 2, "it draws two output fingers a side"),
        (nm["tg_n"] + nm["res_n"] <= 985, "MNT and MNB share the n band, 0.985 um together"),
        (nm["sel_n"] <= 625, "MNS keeps its SB contact off the S pin up to 0.625 um"),
        (nm["sel_n"] <= nm["out_n"], "MNS is no wider than the output fingers whose supply column it shares"),
        (nm["out_n"] <= 1455, "the output nfets keep 0.075 from the lower MUXB bar up to 1.455 um"),
        (nm["tg_p"] + nm["res_p"] <= 1250, "MPT and MPB share the p band under the rail, 1.25 um together"),
        (muxb_high + 170 <= 5100, "the upper MUXB contact keeps an li1 space under the rail"),
        (nm["sel_p"] <= nm["tg_p"] + 360, "MPS stays under the S jog above MPT, 0.36 um more than MPT"),
        (nm["out_p"] >= nm["sel_p"] + 215, "MPS lies within the output fingers whose supply column it shares"),
        (nm["out_p"] <= muxb_high - 2495, "the output pfets keep 0.075 from the upper MUXB bar"),
    )
    for holds, rule in rules:
        if not holds:
            return f"the 7-site floorplan of mux2_4 does not hold it: {rule}"
    return ""


# ebufn_8: enable inverter and NAND in one island, NOR and output fingers in the next

def ebufn_8(sizes):
    """The output devices take the length given, and the output pfets p_length where it is given."""
    fingers, stacked = sizes["fingers"], sizes.get("stacked", False)
    lengths = {"n": sizes.get("length", MIN_LENGTH)}
    lengths["p"] = sizes.get("p_length", lengths["n"])
    for name in ("en_n", "en_p", "nand_n", "nand_p", "nor_n", "nor_p", "out_n", "out_p"):
        check_size("ebufn_8", name, sizes[name], MIN_WIDTH)
    for kind, length in lengths.items():
        check_size("ebufn_8", f"{kind}fet output length", length, MIN_LENGTH)
    circuit = Circuit("portage_ebufn_8", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"))
    add = circuit.devices.append
    add(Device("MNE", "TE", "TE_B", "VGND", "n", sizes["en_n"], source_side="shared"))
    add(Device("MPE", "TE", "TE_B", "VPWR", "p", sizes["en_p"], source_side="shared"))
    add(Device("MNP0", "PGATE", "A", "NSTACK", "n", sizes["nand_n"], source_side="shared"))
    add(Device("MNP1", "NSTACK", "TE", "VGND", "n", sizes["nand_n"], drain_side="shared", source_side="shared"))
    add(Device("MPP0", "PGATE", "A", "VPWR", "p", sizes["nand_p"], drain_side="shared"))
    add(Device("MPP1", "PGATE", "TE", "VPWR", "p", sizes["nand_p"], drain_side="shared", source_side="shared"))
    add(Device("MNN0", "NGATE", "A", "VGND", "n", sizes["nor_n"], drain_side="shared"))
    add(Device("MNN1", "NGATE", "TE_B", "VGND", "n", sizes["nor_n"], drain_side="shared", source_side="shared"))
    add(Device("MPN0", "NGATE", "A", "PSTACK", "p", sizes["nor_p"], source_side="shared"))
    add(Device("MPN1", "PSTACK", "TE_B", "VPWR", "p", sizes["nor_p"], drain_side="shared", source_side="shared"))
    gates = 2 * fingers if stacked else fingers
    # column 0 is the supply that the NOR's last gate shares, then Z and supply alternate, with a series node
    # between them in a stacked stage
    sides = ["shared"] + strip(gates)[1:]
    for kind, supply, gate in (("n", "VGND", "NGATE"), ("p", "VPWR", "PGATE")):
        width, length = sizes[f"out_{kind}"], lengths[kind]
        for k in range(fingers):
            name = f"M{kind.upper()}Z{k}"
            if not stacked:
                output, rail = (k + 1, k) if k % 2 == 0 else (k, k + 1)
                add(Device(name, "Z", gate, supply, kind, width, length, drain_side=sides[output],
                           source_side=sides[rail]))
                continue
            middle = f"Z{kind.upper()}{k}"
            output, rail = (2 * k + 2, 2 * k) if k % 2 == 0 else (2 * k, 2 * k + 2)
            add(Device(f"{name}A", middle, gate, supply, kind, width, length, drain_side="shared",
                       source_side=sides[rail]))
            add(Device(f"{name}B", "Z", gate, middle, kind, width, length, drain_side=sides[output],
                       source_side="shared"))

    pitch = gate_pitch(MIN_LENGTH)
    first = EDGE_NM + pitch + (pitch + 45) + pitch
    # the NOR starts on a track, so the A and TE_B pins sit over its first contact
    nor = first + BREAK_NM
    nor = 230 + SITE_NM * math.ceil((nor - 230) / SITE_NM)
    # the output supply contact steps 60 to run the full finger height clear of the NOR gate
    outputs = nor + 2 * pitch + 60
    # an output column holds an nfet and a pfet, so the longer gate sets its pitch
    circuit.sites = sites_of(outputs + gates * gate_pitch(max(lengths.values())) + EDGE_NM)
    circuit.fits = (over_band("ebufn_8", {"n": sizes["out_n"], "p": sizes["out_p"]}, BANDS["ebufn_8"])
                    or over_band("ebufn_8", {"n": max(sizes["nor_n"], sizes["nand_n"]), "p": sizes["nor_p"]},
                                 EBUFN_LOGIC))
    return circuit


CIRCUITS = {"inv_4": inv_4, "mux2_4": mux2_4, "ebufn_8": ebufn_8}
CAPACITOR = re.compile(r"^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def wiring(path, cell, nets):
    """The extraction's capacitors of a cell, on the circuit's nets by name in any case."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CircuitError(f"{path}: {error}") from None
    by_name = {net.lower(): net for net in nets}
    inside, found, capacitors = False, False, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise CircuitError(f"{path}:{number}: can't read the capacitor {line.strip()!r}")
        name, first, second, value = match.groups()
        try:
            farads = float(value)
        except ValueError:
            raise CircuitError(f"{path}:{number}: capacitor {name} has the value {value!r}") from None
        if not (math.isfinite(farads) and farads >= 0):
            raise CircuitError(f"{path}:{number}: capacitor {name} has the value {value}")
        ends = []
        for net in (first, second):
            if net.lower() not in by_name:
                raise CircuitError(f"{path}:{number}: capacitor {name} is on net {net}, which the sweep netlist "
                                   f"of {cell} does not have")
            ends.append(by_name[net.lower()])
        capacitors.append((name, *ends, farads))
    if not found:
        raise CircuitError(f"{path}: no .subckt {cell}")
    if not capacitors:
        raise CircuitError(f"{path}: .subckt {cell} holds no capacitor, so it gives no wiring estimate")
    return capacitors


def netlist(circuit, capacitors, title):
    lines = [f"* {title}", f".subckt {circuit.cell} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        drain_area, drain_perimeter = diffusion(device.width, device.drain_side, device.gap)
        source_area, source_perimeter = diffusion(device.width, device.source_side, device.gap)
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"ad={drain_area:.5g} pd={drain_perimeter:.5g} as={source_area:.5g} ps={source_perimeter:.5g} "
                     f"w={um(device.width)} l={um(device.length)}")
    lines += [f"{name} {first} {second} {farads:.6g}" for name, first, second, farads in capacitors]
    lines += [f".ends {circuit.cell}", ""]
    return "\n".join(lines)


def cdl(circuit):
    """The devices as lines of the cell's CDL schematic."""
    return [f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
            f"w={um(device.width)} l={um(device.length)}" for device in circuit.devices]
