"""portage_ebufn_8 layout: enable inverter, NAND and NOR in a shared row, driving two output fingers a side."""

import math

from portage.builder import (CONTACT, DIFF_ENCLOSURE, DIFF_SIDE_ENCLOSURE, LI_END_ENCLOSURE, POLY_CONTACT_ENCLOSURE,
                             POLY_CONTACT_END_ENCLOSURE, POLY_ENDCAP, RowCell)
from portage.cells import schematic
from portage.geometry import Rect, Region

NAME = "portage_ebufn_8"
SITES = 10
DIRECTIONS = {"A": "input", "TE_B": "input", "Z": "output", "VPWR": "inout", "VGND": "inout", "VPB": "inout", "VNB": "inout"}
MODEL = ["assign Z = TE_B ? 1'bz : A;"]

GATE = 150
GATE_TO_CONTACT = 55
DIFF_SPACING = 270
POLY_TO_DIFF = 75
POLY_SPACING = 210
DRAIN_OVERHANG = 250
LI_SPACING = 170

# gate columns: n device, p device, gate net
COLUMNS = (
    ("MNE", "MPE", "TE_B"),
    ("MNP1", "MPP1", "TE"),
    ("MNP0", "MPP0", "A"),
    ("MNN0", "MPN0", "A"),
    ("MNN1", "MPN1", "TE_B"),
    ("MNZ0", "MPZ0", None),
    ("MNZ1", "MPZ1", None),
)

# contact columns: n net, p net
CONTACTS = (
    ("TE", "TE"),
    ("VGND", "VPWR"),
    (None, "PGATE"),
    ("PGATE", "VPWR"),
    ("VGND", "NGATE"),
    ("NGATE", None),
    ("VGND", "VPWR"),
    ("Z", "Z"),
    ("VGND", "VPWR"),
)


def gate_contact(cell, x, y, net, li_sideways=False):
    """A poly contact whose poly pad is 0.08 longer up and down, so it sits on a gate column between neighbours."""
    half = CONTACT // 2
    cut = Rect(x - half, y - half, x + half, y + half)
    side, end = POLY_CONTACT_ENCLOSURE, POLY_CONTACT_END_ENCLOSURE
    pad = Rect(cut.x0 - side, cut.y0 - end, cut.x1 + side, cut.y1 + end)
    cell.paint("poly", pad, net)
    cell.paint("pc", cut, net)
    li = LI_END_ENCLOSURE
    if li_sideways:
        cell.paint("li", Rect(cut.x0 - li, cut.y0, cut.x1 + li, cut.y1), net)
    else:
        cell.paint("li", Rect(cut.x0, cut.y0 - li, cut.x1, cut.y1 + li), net)
    return pad


def diffusion_spans(columns, spans, islands):
    """Diffusion rects, one a gate, each reaching its contacts; a taller piece keeps clear of a shorter neighbour's poly."""
    rects = []
    for first, last in islands:
        for index in range(first, last + 1):
            x0, x1 = columns[index]
            low, high = spans[index]
            left = x0 - GATE_TO_CONTACT - CONTACT - DIFF_SIDE_ENCLOSURE
            right = x1 + GATE_TO_CONTACT + CONTACT + DIFF_SIDE_ENCLOSURE
            if index > first:
                neighbour_low, neighbour_high = spans[index - 1]
                if neighbour_low > low or neighbour_high < high:
                    left = max(left, columns[index - 1][1] + POLY_TO_DIFF)
            if index < last:
                neighbour_low, neighbour_high = spans[index + 1]
                if neighbour_low > low or neighbour_high < high:
                    right = min(right, columns[index + 1][0] - POLY_TO_DIFF)
            rects.append(Rect(left, low, right, high))
    return rects


def contact_span(rects, x):
    """The height of diffusion that covers a whole contact column at x."""
    half = CONTACT // 2 + DIFF_SIDE_ENCLOSURE
    lows, highs = [], []
    for rect in rects:
        if rect.x0 <= x - half and rect.x1 >= x + half:
            lows.append(rect.y0)
            highs.append(rect.y1)
    return min(lows), max(highs)


def build(template=None):
    cell = RowCell(NAME, SITES, template=template)
    t = cell.template
    devices = schematic(NAME, cell.template)
    h = cell.height
    rail = t.length("rails", "local_width") // 2
    edge = t.length("bands", "edge_clearance")
    n_ceiling = t.length("bands", "ndiff_top")
    p_floor = t.length("bands", "pdiff_bottom")
    pitch = t.length("tracks", "x_pitch")

    # columns: contact, gate, contact, with a diffusion break after the NAND
    contacts = []
    columns = []
    x = edge + DIFF_SIDE_ENCLOSURE + CONTACT // 2
    contacts.append(x)
    for index in range(len(COLUMNS)):
        if index == 3:
            # the NOR starts on a track, so the A and TE_B pins sit over its first contact
            x += CONTACT // 2 + 2 * DIFF_SIDE_ENCLOSURE + DIFF_SPACING + CONTACT // 2
            x = t.track_x(math.ceil((x - t.track_x(0)) / pitch))
            contacts.append(x)
        gate = x + CONTACT // 2 + GATE_TO_CONTACT
        if index == 1:
            # the NAND drain steps down beside the inverter gate; poly.7 wants 0.25 of it past the NAND gate
            gate += POLY_TO_DIFF + DRAIN_OVERHANG - 2 * GATE_TO_CONTACT - CONTACT
        columns.append((gate, gate + GATE))
        x = gate + GATE + GATE_TO_CONTACT + CONTACT // 2
        if index == 4:
            # the output supply contact runs the full finger height, clear of the shorter NOR gate
            x += POLY_TO_DIFF + DIFF_SIDE_ENCLOSURE - GATE_TO_CONTACT
        contacts.append(x)
    used = contacts[-1] + CONTACT // 2 + DIFF_SIDE_ENCLOSURE + edge
    if used > cell.width:
        raise ValueError(f"{NAME}: the columns need {used}, the cell is {cell.width}")

    # lower channel: NGATE contact over the rail li, NOR gates above its pad
    ngate_cut = rail + LI_SPACING + CONTACT // 2
    ngate_pad_top = ngate_cut + CONTACT // 2 + POLY_CONTACT_END_ENCLOSURE
    # the flipped row below mirrors this poly, so half a poly space clears both
    poly_floor = POLY_SPACING // 2
    n_top = ngate_pad_top + POLY_SPACING + POLY_ENDCAP + devices.width("MNN0")

    # device spans: logic n devices hang from n_top, output fingers fill the band
    n_spans, p_spans = [], []
    for n_name, p_name, net in COLUMNS:
        n_width, p_width = devices.width(n_name), devices.width(p_name)
        if net is None:
            n_spans.append((n_ceiling - n_width, n_ceiling))
        else:
            n_spans.append((n_top - n_width, n_top))
        p_spans.append((p_floor, p_floor + p_width))

    # diffusion and gates
    islands = ((0, 2), (3, 6))
    n_rects = diffusion_spans(columns, n_spans, islands)
    p_rects = diffusion_spans(columns, p_spans, islands)
    n_gates = [Rect(x0, low, x1, high) for (x0, x1), (low, high) in zip(columns, n_spans)]
    p_gates = [Rect(x0, low, x1, high) for (x0, x1), (low, high) in zip(columns, p_spans)]
    cell.paint("ndiff", Region(n_rects) - Region(n_gates))
    cell.paint("pdiff", Region(p_rects) - Region(p_gates))
    output_n, output_p = "NGATE", "PGATE"
    for (_, _, net), n_gate, p_gate in zip(COLUMNS, n_gates, p_gates):
        cell.paint("scnfet", n_gate, net or output_n)
        cell.paint("scpfet", p_gate, net or output_p)

    # channel heights; the TE and A contacts keep an li space above the n contacts
    y_gate_contact = 1705
    y_jog = p_floor + DIFF_ENCLOSURE - LI_END_ENCLOSURE - LI_SPACING - CONTACT
    y_enable = t.track_y(11)
    enable_line = (y_enable - GATE, y_enable)
    enable_pad_top = y_enable + CONTACT // 2 + POLY_CONTACT_END_ENCLOSURE
    pgate_line = (enable_pad_top + POLY_SPACING, enable_pad_top + POLY_SPACING + GATE)
    y_pgate = sum(pgate_line) // 2

    # gate poly: logic columns run through both bands, output columns are cut between them
    for index, ((x0, x1), n_gate, p_gate) in enumerate(zip(columns, n_gates, p_gates)):
        net = COLUMNS[index][2]
        if net is None:
            cell.paint("poly", Rect(x0, poly_floor, x1, n_gate.y0), output_n)
            cell.paint("poly", Rect(x0, n_gate.y1, x1, n_gate.y1 + POLY_ENDCAP), output_n)
            cell.paint("poly", Rect(x0, p_gate.y0 - POLY_ENDCAP, x1, p_gate.y0), output_p)
            cell.paint("poly", Rect(x0, p_gate.y1, x1, pgate_line[1]), output_p)
            continue
        top = enable_line[1] if net == "TE_B" else p_gate.y1 + POLY_ENDCAP
        column = Region([Rect(x0, n_gate.y0 - POLY_ENDCAP, x1, top)])
        cell.paint("poly", column - Region([n_gate, p_gate]), net)

    # diffusion contacts; supplies run to their rails
    strips = {}
    for x, (n_net, p_net) in zip(contacts, CONTACTS):
        if n_net is not None:
            low, high = contact_span(n_rects, x)
            strips[x, "n"] = cell.contact_strip("ndc", x, low, high, n_net, li_low=-rail if n_net == "VGND" else None)
        if p_net is not None:
            low, high = contact_span(p_rects, x)
            strips[x, "p"] = cell.contact_strip("pdc", x, low, high, p_net, li_high=h + rail if p_net == "VPWR" else None)
    half = CONTACT // 2
    li_end = LI_END_ENCLOSURE

    # TE: inverter drains to the NAND gate
    c = contacts
    te_pad = gate_contact(cell, sum(columns[1]) // 2, y_gate_contact, "TE")
    cell.paint("li", Rect(c[0] - half, strips[c[0], "n"][0] - li_end, c[0] + half, strips[c[0], "p"][1] + li_end), "TE")
    cell.paint("li", Rect(c[0] - half, y_gate_contact - half, te_pad.x1 - POLY_CONTACT_ENCLOSURE, y_gate_contact + half), "TE")

    # A: one contact on a poly bridge between the NAND and NOR gates
    x_a = (c[3] + c[4]) // 10 * 5
    # the bridge is as tall as the contact pad; a narrower one leaves a poly.2 notch beside the NOR gate
    cell.paint("poly", Rect(columns[2][1], y_gate_contact - 165, columns[3][0], y_gate_contact + 165), "A")
    gate_contact(cell, x_a, y_gate_contact, "A")
    y_a = t.track_y(5)
    cell.paint("li", Rect(x_a - half, y_gate_contact - half - li_end, c[4] + half, y_a + half), "A")

    # PGATE: NAND drains joined in the middle, then up to a poly line over the output fingers
    cell.paint("li", Rect(c[3] - half, strips[c[3], "n"][1], c[3] + half, y_jog + CONTACT), "PGATE")
    cell.paint("li", Rect(c[2] - half, y_jog, c[3] + half, y_jog + CONTACT), "PGATE")
    pgate_pad = gate_contact(cell, c[2], y_pgate, "PGATE")
    cell.paint("li", Rect(c[2] - half, y_jog, c[2] + half, pgate_pad.y1), "PGATE")
    cell.paint("poly", Rect(pgate_pad.x1, pgate_line[0], columns[6][1], pgate_line[1]), "PGATE")

    # NGATE: NOR drains joined in the middle, then down to a poly line under the output fingers
    cell.paint("li", Rect(c[4] - half, y_jog, c[4] + half, strips[c[4], "p"][0]), "NGATE")
    cell.paint("li", Rect(c[4] - half, y_jog, c[5] + half, y_jog + CONTACT), "NGATE")
    ngate_pad = gate_contact(cell, c[5], ngate_cut, "NGATE", li_sideways=True)
    cell.paint("poly", Rect(ngate_pad.x0, poly_floor, columns[6][1], ngate_pad.y0), "NGATE")
    cell.paint("li", Rect(c[5] - half, ngate_cut - half, c[5] + half, y_jog), "NGATE")

    # TE_B: poly line over both TE_B columns, its contact beside the NOR
    cell.paint("poly", Rect(columns[0][0], enable_line[0], columns[4][1], enable_line[1]), "TE_B")
    gate_contact(cell, c[4], y_enable, "TE_B")

    # Z: shared drains, widened between the bands for the pin
    z_low = strips[c[7], "n"][1] + li_end
    z_high = strips[c[7], "p"][0] - li_end
    z_half = 175
    cell.paint("li", Rect(c[7] - z_half, z_low, c[7] + z_half, z_high), "Z")

    # pins
    cell.pin("A", 1, c[4], y_a, "input")
    cell.pin("TE_B", 2, c[4], y_enable, "input")
    cell.pin("Z", 7, t.track_x(round((c[7] - t.track_x(0)) / pitch)), t.track_y(6), "tristate")
    cell.rail_labels(vgnd_port=3, vpwr_port=6)
    cell.body_labels(vnb_port=4, vpb_port=5)
    return cell.finish()
