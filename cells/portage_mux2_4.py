"""portage_mux2_4 layout: select inverter, transmission gates onto MUX, restoring and output inverters."""

from portage.builder import CONTACT, DIFF_SIDE_ENCLOSURE, RowCell
from portage.cells import schematic
from portage.geometry import Rect, Region

NAME = "portage_mux2_4"
SITES = 9
DIRECTIONS = {"A0": "input", "A1": "input", "S": "input", "X": "output", "VPWR": "inout", "VGND": "inout", "VPB": "inout", "VNB": "inout"}
MODEL = ["assign X = S ? A1 : A0;"]

ENDCAP = 130
DIFF_SPACING = 270


def diffusion(cell, kind, shapes, gates):
    """Diffusion shapes with (x0, x1, low, high, net) gates cut across them."""
    diff, fet = ("ndiff", "scnfet") if kind == "n" else ("pdiff", "scpfet")
    area = Region(shapes)
    for x0, x1, low, high, net in gates:
        gate = Rect(x0, low, x1, high)
        cell.paint(fet, gate, net)
        area = area - Region([gate])
    cell.paint(diff, area)


def column(cell, gate, spans, net):
    for low, high in spans:
        cell.paint("poly", Rect(gate[0], low, gate[1], high), net)


def build(template=None):
    # the schematic is read, and the devices drawn in pairs checked, before anything is drawn
    devices = schematic(NAME, template)
    width = devices.width
    output_n_width = devices.pair_width("MNX0", "MNX1", "output fingers")
    output_p_width = devices.pair_width("MPX0", "MPX1", "output fingers")
    tg_n_width = devices.pair_width("MNT0", "MNT1", "transmission gates")
    tg_p_width = devices.pair_width("MPT0", "MPT1", "transmission gates")
    cell = RowCell(NAME, SITES, template=template)
    t = cell.template
    h = cell.height
    rail = t.length("rails", "local_width") // 2
    half = CONTACT // 2
    reach = half + DIFF_SIDE_ENCLOSURE
    left = t.length("bands", "edge_clearance")
    right = cell.width - left
    n_top = t.length("bands", "ndiff_top")

    # contact and gate columns
    supply_x, sb_x = 260, 690
    tg0_x, mux_x, tg1_x = 1150, 1580, 2010
    muxb_x, shared_x, output_x, outer_x = 2530, 3020, 3450, 3880
    select_gate = (400, 550)
    tg0_gate, tg1_gate = (1290, 1440), (1720, 1870)
    restore_gate = (2670, 2820)
    output_gates = ((3160, 3310), (3590, 3740))
    # the shared supply column is 340 wide, so the tall output diffusion keeps 75 from the restoring gate poly
    step = restore_gate[1] + 75

    # device rows
    # both transmission gates a side share one diffusion strip, drawn from one width
    tg_n = (n_top - tg_n_width, n_top)
    select_n = (tg_n[0] - DIFF_SPACING - width("MNS"), tg_n[0] - DIFF_SPACING)
    restore_n = (n_top - width("MNB"), n_top)
    # both output fingers a side are drawn from one width
    output_n = (n_top - output_n_width, n_top)
    tg_p = (2800, 2800 + tg_p_width)
    restore_p = (2725, 2725 + width("MPB"))
    output_p = (2725, 2725 + output_p_width)
    select_p = (4000, 4000 + width("MPS"))

    # diffusion
    diffusion(cell, "n", [Rect(left, select_n[0], sb_x + reach, select_n[1])], [(*select_gate, *select_n, "S")])
    diffusion(cell, "p", [Rect(left, select_p[0], sb_x + reach, select_p[1])], [(*select_gate, *select_p, "S")])
    diffusion(cell, "n", [Rect(tg0_x - reach, tg_n[0], tg1_x + reach, tg_n[1])],
              [(*tg0_gate, *tg_n, "SB"), (*tg1_gate, *tg_n, "S")])
    diffusion(cell, "p", [Rect(tg0_x - reach, tg_p[0], tg1_x + reach, tg_p[1])],
              [(*tg0_gate, *tg_p, "S"), (*tg1_gate, *tg_p, "SB")])
    for kind, restore, output in (("n", restore_n, output_n), ("p", restore_p, output_p)):
        shapes = [Rect(muxb_x - reach, restore[0], step, restore[1]), Rect(step, output[0], right, output[1])]
        gates = [(*restore_gate, *restore, "MUX")] + [(*gate, *output, "MUXB") for gate in output_gates]
        diffusion(cell, kind, shapes, gates)

    # poly contacts
    # the S contact sits between the bands, where a via from met1 clears both rails; npc keeps 135 from the
    # side, so cells abut with npc.2 spacing 0.27
    # the MUXB contact between the bands sits above y = 2310, inside psdm, and 0.235 below the pdiff
    s_y = t.track_y(7)
    s_contact = cell.poly_contact(320, s_y, "S")
    sb_low = cell.poly_contact(tg0_x, 1260, "SB")
    sb_high = cell.poly_contact(sum(tg1_gate) // 2, 3885, "SB")
    mux_contact = cell.poly_contact(muxb_x, 3465, "MUX")
    muxb_contact = cell.poly_contact(3195, 2405, "MUXB")

    # select gate and the S bar between the bands
    bar = (2310, 2460)
    column(cell, select_gate, [(select_n[0] - ENDCAP, select_n[0]), (select_n[1], select_p[0]), (select_p[1], select_p[1] + ENDCAP)], "S")
    cell.paint("li", Rect(145, s_y - half, 405, s_y + half), "S")
    cell.paint("poly", Rect(select_gate[0], bar[0], tg1_gate[1], bar[1]), "S")

    # transmission gates, crossed at the bar
    column(cell, tg0_gate, [(sb_low.y0, tg_n[0]), (tg_n[1], tg_n[1] + ENDCAP)], "SB")
    column(cell, tg0_gate, [(bar[1], tg_p[0]), (tg_p[1], tg_p[1] + ENDCAP)], "S")
    column(cell, tg1_gate, [(tg_n[0] - ENDCAP, tg_n[0]), (tg_n[1], bar[0])], "S")
    column(cell, tg1_gate, [(tg_p[0] - ENDCAP, tg_p[0]), (tg_p[1], sb_high.y1)], "SB")

    # restoring and output gates
    column(cell, restore_gate, [(restore_n[0] - ENDCAP, restore_n[0]), (restore_n[1], restore_p[0]), (restore_p[1], mux_contact.y1)], "MUX")
    for gate in output_gates:
        column(cell, gate, [(output_n[0] - ENDCAP, output_n[0]), (output_n[1], output_p[0]), (output_p[1], output_p[1] + ENDCAP)], "MUXB")
    cell.paint("poly", Rect(output_gates[0][0], 2330, output_gates[1][1], 2480), "MUXB")

    # select inverter wiring
    cell.contact_strip("ndc", supply_x, *select_n, "VGND", li_low=-rail)
    cell.contact_strip("pdc", supply_x, *select_p, "VPWR", li_high=h + rail)
    start, _ = cell.contact_strip("ndc", sb_x, *select_n, "SB")
    _, end = cell.contact_strip("pdc", sb_x, *select_p, "SB")
    cell.paint("li", Rect(sb_x - half, start - 80, sb_x + half, end + 80), "SB")
    cell.paint("li", Rect(sb_x - half, sb_low.y0 + 50, tg0_x + half, sb_low.y1 - 50), "SB")
    cell.paint("li", Rect(sb_x - half, sb_high.y0 + 50, tg1_gate[1] + 10, sb_high.y1 - 50), "SB")

    # transmission gate wiring; A0 passes through the gate that SB turns on
    data = {"A0": tg0_x, "A1": tg1_x}
    spans = {}
    for net, x in (*data.items(), ("MUX", mux_x)):
        start, _ = cell.contact_strip("ndc", x, *tg_n, net)
        _, end = cell.contact_strip("pdc", x, *tg_p, net)
        spans[net] = (start - 80, end + 80)
    for net, x in data.items():
        cell.paint("li", Rect(x - half, spans[net][0], x + half, spans[net][1]), net)
    cell.paint("li", Rect(mux_x - half, spans["MUX"][0], mux_x + half, mux_contact.y1 - 50), "MUX")
    cell.paint("li", Rect(mux_x - half, mux_contact.y0 + 50, muxb_x + half, mux_contact.y1 - 50), "MUX")

    # restoring and output wiring
    for x in (shared_x, outer_x):
        cell.contact_strip("ndc", x, *output_n, "VGND", li_low=-rail)
        cell.contact_strip("pdc", x, *output_p, "VPWR", li_high=h + rail)
    start, _ = cell.contact_strip("ndc", muxb_x, *restore_n, "MUXB")
    _, end = cell.contact_strip("pdc", muxb_x, *restore_p, "MUXB")
    cell.paint("li", Rect(muxb_x - half, start - 80, muxb_x + half, end + 80), "MUXB")
    cell.paint("li", Rect(muxb_x - half, muxb_contact.y0 + 50, 3280, muxb_contact.y1 - 50), "MUXB")
    start, n_end = cell.contact_strip("ndc", output_x, *output_n, "X")
    p_start, end = cell.contact_strip("pdc", output_x, *output_p, "X")
    cell.paint("li", Rect(output_x - half, start - 80, output_x + half, n_end + 80), "X")
    cell.paint("li", Rect(output_x - half, p_start - 80, output_x + half, end + 80), "X")
    # X steps right across the gap to clear the MUXB contact. The step overlaps each strip well past
    # its end, since a short overlap leaves a diagonal neck under 0.17 that Magic reports as li.1
    cell.paint("li", Rect(output_x, n_end - 340, output_x + 170, p_start + 340), "X")

    # pins; the right-hand data pin sits on a pad one track off its strip
    pin_points = {tg0_x: (t.track_x(2), t.track_y(7)), tg1_x: (t.track_x(4), t.track_y(6))}
    for port, (net, x) in enumerate(data.items(), 1):
        pin_x, pin_y = pin_points[x]
        cell.paint("li", Rect(x - half, pin_y - half, pin_x + half, pin_y + half), net)
        cell.pin(net, port, pin_x, pin_y, "input")
    cell.pin("S", 3, t.track_x(0), s_y, "input")
    cell.pin("X", 8, t.track_x(7), t.track_y(10), "output")
    cell.rail_labels(vgnd_port=4, vpwr_port=7)
    cell.body_labels(vnb_port=5, vpb_port=6)
    return cell.finish()
