"""portage_mux2_4 layout: transmission gates with the restoring inverter's halves below and above them, the select
inverter beside them on the output stage's supply column, and the output inverter."""

from portage.builder import (CONTACT, DIFF_SIDE_ENCLOSURE, LI_END_ENCLOSURE, POLY_CONTACT_ENCLOSURE,
                             POLY_CONTACT_END_ENCLOSURE, POLY_ENDCAP, RowCell)
from portage.cells import schematic
from portage.geometry import Rect, Region

NAME = "portage_mux2_4"
SITES = 7
DIRECTIONS = {"A0": "input", "A1": "input", "S": "input", "X": "output", "VPWR": "inout", "VGND": "inout", "VPB": "inout", "VNB": "inout"}
MODEL = ["assign X = S ? A1 : A0;"]

GATE = 150
# licon.11 allows 0.05 from a diffusion contact to a gate inside areaid.standardc; the 0.055 of other gates would
# not fit the strip in seven sites
GATE_TO_CONTACT = 50
DIFF_SPACING = 270
DIRECTIONAL_ENCLOSURE = 60
POLY_TO_DIFF = 75
POLY_SPACING = 210
LI_SPACING = 170
POLY_CONTACT_TO_NDIFF = 190
POLY_CONTACT_TO_PDIFF = 235


class FloorplanError(ValueError):
    pass


def diffusion(cell, kind, shapes, gates):
    """Diffusion shapes with (x0, x1, low, high, net) gates cut across them."""
    diff, fet = ("ndiff", "scnfet") if kind == "n" else ("pdiff", "scpfet")
    area = Region(shapes)
    for x0, x1, low, high, net in gates:
        gate = Rect(x0, low, x1, high)
        cell.paint(fet, gate, net)
        area = area - Region([gate])
    cell.paint(diff, area)


def poly_contact(cell, cut, net, wide):
    """A poly contact on a cut, with its poly pad and li1 0.08 longer left and right (wide) or up and down."""
    side, end = POLY_CONTACT_ENCLOSURE, POLY_CONTACT_END_ENCLOSURE
    x_pad, y_pad = (end, side) if wide else (side, end)
    pad = Rect(cut.x0 - x_pad, cut.y0 - y_pad, cut.x1 + x_pad, cut.y1 + y_pad)
    cell.paint("poly", Region([pad]) - Region([cut]), net)
    cell.paint("pc", cut, net)
    x_li, y_li = (LI_END_ENCLOSURE, 0) if wide else (0, LI_END_ENCLOSURE)
    li = Rect(cut.x0 - x_li, cut.y0 - y_li, cut.x1 + x_li, cut.y1 + y_li)
    cell.paint("li", li, net)
    return pad, li


def poly(cell, rect, net):
    """Poly over a rectangle, less the gates already drawn across it."""
    gates = cell.layout.region("scnfet") | cell.layout.region("scpfet")
    cell.paint("poly", Region([rect]) - gates, net)


def square(x0, y0):
    return Rect(x0, y0, x0 + CONTACT, y0 + CONTACT)


def check(condition, what):
    if not condition:
        raise FloorplanError(f"{NAME}: {what}")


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
    p_bottom = t.length("bands", "pdiff_bottom")
    pitch = CONTACT + 2 * GATE_TO_CONTACT + GATE

    def gate_after(x):
        x0 = x + half + GATE_TO_CONTACT
        return x0, x0 + GATE

    # contact and gate columns: transmission gates, then the select inverter one diffusion space away on the
    # output stage's first supply column
    tg0_x = left + reach
    mux_x, tg1_x = tg0_x + pitch, tg0_x + 2 * pitch
    tg0_gate, tg1_gate = gate_after(tg0_x), gate_after(mux_x)
    tg_right = tg1_x + reach
    sb_x = tg_right + DIFF_SPACING + reach
    select_gate = gate_after(sb_x)
    # the output diffusion keeps 75 from the select gate, which runs on past the select devices
    step = select_gate[1] + POLY_TO_DIFF
    shared_x = step + reach
    output_x, outer_x = shared_x + pitch, shared_x + 2 * pitch
    output_gates = (gate_after(shared_x), gate_after(output_x))
    check(outer_x + reach <= right, f"the strip ends at {outer_x + reach}, past the diffusion edge at {right}")

    # restoring inverter, its halves below and above the transmission gates
    low = POLY_SPACING // 2 + POLY_ENDCAP
    restore_n = (low, low + width("MNB"))
    restore_right = mux_x + reach
    # MUXB leaves on the lowest contact whose li1 clears the rail
    muxb_low = rail + LI_SPACING
    check(restore_n[0] + DIRECTIONAL_ENCLOSURE <= muxb_low <= restore_n[1] - DIRECTIONAL_ENCLOSURE - CONTACT,
          f"MNB (w={width('MNB') / 1000:g} um) cannot hold its MUXB contact at y = {muxb_low}")
    # the MUX contacts sit left of the gate, so that their pads keep 0.21 from the S poly at the next one
    mux_cut_x0 = tg1_gate[0] - POLY_SPACING - POLY_CONTACT_END_ENCLOSURE - CONTACT
    mux_low_cut = square(mux_cut_x0, restore_n[1] + POLY_CONTACT_TO_NDIFF)

    # n band
    tg_n = (n_top - tg_n_width, n_top)
    select_n = (n_top - width("MNS"), n_top)
    output_n = (n_top - output_n_width, n_top)
    room = n_top - low - POLY_CONTACT_TO_NDIFF - CONTACT - POLY_CONTACT_ENCLOSURE - POLY_SPACING - POLY_ENDCAP
    check(tg_n_width + width("MNB") <= room,
          f"MNT0 (w={tg_n_width / 1000:g} um) and MNB (w={width('MNB') / 1000:g} um) leave no room between them "
          f"for the MUX contact; together they may be {room / 1000:g} um")
    check(width("MNS") <= output_n_width, f"MNS (w={width('MNS') / 1000:g} um) is wider than the output fingers "
          f"(w={output_n_width / 1000:g} um) whose supply column it shares")
    # S jog below the transmission gates
    s_jog = (min(tg_n[0], select_n[0]) - POLY_TO_DIFF - GATE, min(tg_n[0], select_n[0]) - POLY_TO_DIFF)
    check(s_jog[0] >= restore_n[1] + POLY_TO_DIFF, f"MNS (w={width('MNS') / 1000:g} um) and MNB "
          f"(w={width('MNB') / 1000:g} um) leave no room for the S jog between them")
    check(s_jog[0] >= muxb_low + CONTACT + POLY_CONTACT_ENCLOSURE + POLY_SPACING, "the S jog runs into the lower MUXB pad")

    # MUXB reaches the output gates through poly bars under the supply columns, below and above the fingers
    muxb_low_cut = square(sb_x - half, muxb_low)
    check(muxb_low_cut.x0 >= restore_right + POLY_CONTACT_TO_NDIFF, "the lower MUXB contact is too near MNB")
    low_bar = (muxb_low_cut.y0 - POLY_CONTACT_ENCLOSURE, muxb_low_cut.y0 - POLY_CONTACT_ENCLOSURE + GATE)
    check(low_bar[1] + POLY_TO_DIFF <= output_n[0],
          f"the output fingers (w={output_n_width / 1000:g} um) reach down to the MUXB bar")

    # S contact below the select gate, its pin a track above
    s_pin = (t.track_x(3), t.track_y(3))
    s_cut = square(step - POLY_CONTACT_TO_NDIFF - CONTACT,
                   muxb_low_cut.y1 + POLY_CONTACT_ENCLOSURE + POLY_SPACING + POLY_CONTACT_END_ENCLOSURE)

    # SB bar between the bands, fed from the SB column
    bar = (n_top + POLY_ENDCAP + POLY_SPACING, n_top + POLY_ENDCAP + POLY_SPACING + GATE)
    sb_cut = square(sb_x - reach - CONTACT, (bar[0] + bar[1]) // 2 - half)
    check(sb_cut.x1 + POLY_CONTACT_ENCLOSURE + POLY_SPACING <= select_gate[0], "the SB contact runs into the select gate")
    check(sb_cut.y0 >= n_top + POLY_CONTACT_TO_NDIFF, "the SB contact is too near the n band")

    # p band
    select_p = (sb_cut.y1 + POLY_CONTACT_TO_PDIFF, sb_cut.y1 + POLY_CONTACT_TO_PDIFF + width("MPS"))
    tg_p_low = max(bar[1] + POLY_SPACING + POLY_ENDCAP, sb_cut.y1 + POLY_CONTACT_TO_PDIFF)
    tg_p = (tg_p_low, tg_p_low + tg_p_width)
    output_p = (p_bottom, p_bottom + output_p_width)
    check(output_p[0] <= select_p[0] and select_p[1] <= output_p[1], f"MPS (w={width('MPS') / 1000:g} um) does not "
          f"lie within the output fingers (w={output_p_width / 1000:g} um) whose supply column it shares")
    # S jog above the transmission gates
    p_jog = (tg_p[1] + POLY_ENDCAP + POLY_SPACING, tg_p[1] + POLY_ENDCAP + POLY_SPACING + GATE)
    check(p_jog[0] >= select_p[1] + POLY_TO_DIFF,
          f"MPS (w={width('MPS') / 1000:g} um) reaches past the S jog above MPT0 (w={tg_p_width / 1000:g} um)")
    mux_high_cut = square(mux_cut_x0, p_jog[1] + POLY_SPACING + POLY_CONTACT_ENCLOSURE)
    restore_p = (mux_high_cut.y1 + POLY_CONTACT_TO_PDIFF, mux_high_cut.y1 + POLY_CONTACT_TO_PDIFF + width("MPB"))
    muxb_high = (sum(restore_p) - CONTACT) // 2
    muxb_high -= muxb_high % 5
    check(muxb_high + CONTACT <= h - rail - LI_SPACING and restore_p[1] + POLY_ENDCAP <= h - POLY_SPACING // 2,
          f"MPT0 (w={tg_p_width / 1000:g} um) and MPB (w={width('MPB') / 1000:g} um) do not fit under the rail")
    muxb_high_cut = square(sb_x - half, muxb_high)
    high_bar = (muxb_high_cut.y1 + POLY_CONTACT_ENCLOSURE - GATE, muxb_high_cut.y1 + POLY_CONTACT_ENCLOSURE)
    check(high_bar[0] >= output_p[1] + POLY_TO_DIFF,
          f"the output fingers (w={output_p_width / 1000:g} um) reach up to the MUXB bar")
    check(muxb_high_cut.y0 - POLY_CONTACT_ENCLOSURE >= p_jog[1] + POLY_SPACING, "the upper MUXB pad runs into the S jog")

    # diffusion
    for kind, restore in (("n", restore_n), ("p", restore_p)):
        diffusion(cell, kind, [Rect(tg0_x - reach, restore[0], restore_right, restore[1])], [(*tg0_gate, *restore, "MUX")])
    for kind, band, first, second in (("n", tg_n, "SB", "S"), ("p", tg_p, "S", "SB")):
        diffusion(cell, kind, [Rect(tg0_x - reach, band[0], tg_right, band[1])],
                  [(*tg0_gate, *band, first), (*tg1_gate, *band, second)])
    for kind, select, output in (("n", select_n, output_n), ("p", select_p, output_p)):
        shapes = [Rect(sb_x - reach, select[0], step, select[1]), Rect(step, output[0], outer_x + reach, output[1])]
        gates = [(*select_gate, *select, "S")] + [(*gate, *output, "MUXB") for gate in output_gates]
        diffusion(cell, kind, shapes, gates)

    # poly contacts
    mux_low_pad, _ = poly_contact(cell, mux_low_cut, "MUX", wide=True)
    mux_high_pad, _ = poly_contact(cell, mux_high_cut, "MUX", wide=True)
    muxb_low_pad, _ = poly_contact(cell, muxb_low_cut, "MUXB", wide=True)
    muxb_high_pad, _ = poly_contact(cell, muxb_high_cut, "MUXB", wide=True)
    s_pad, s_li = poly_contact(cell, s_cut, "S", wide=False)
    sb_pad, sb_li = poly_contact(cell, sb_cut, "SB", wide=False)

    # restoring gates
    poly(cell, Rect(tg0_gate[0], restore_n[0] - POLY_ENDCAP, tg0_gate[1], mux_low_pad.y0), "MUX")
    poly(cell, Rect(tg0_gate[0], mux_high_pad.y1, tg0_gate[1], restore_p[1] + POLY_ENDCAP), "MUX")

    # transmission gates
    poly(cell, Rect(tg0_gate[0], tg_n[0] - POLY_ENDCAP, tg0_gate[1], bar[1]), "SB")
    poly(cell, Rect(tg1_gate[0], bar[0], tg1_gate[1], tg_p[1] + POLY_ENDCAP), "SB")
    poly(cell, Rect(tg0_gate[0], bar[0], sb_pad.x0, bar[1]), "SB")
    poly(cell, Rect(tg1_gate[0], s_jog[0], tg1_gate[1], tg_n[1] + POLY_ENDCAP), "S")
    poly(cell, Rect(tg0_gate[0], tg_p[0] - POLY_ENDCAP, tg0_gate[1], p_jog[1]), "S")

    # select gate and the S jogs
    poly(cell, Rect(select_gate[0], s_pad.y0, select_gate[1], p_jog[1]), "S")
    poly(cell, Rect(tg1_gate[0], s_jog[0], select_gate[1], s_jog[1]), "S")
    # a jog that comes down near the S pad joins it, so that no notch narrower than the poly spacing is left
    if s_pad.y1 < s_jog[0] < s_pad.y1 + POLY_SPACING:
        poly(cell, Rect(s_pad.x0, s_pad.y1, select_gate[1], s_jog[0]), "S")
    poly(cell, Rect(tg0_gate[0], p_jog[0], select_gate[1], p_jog[1]), "S")

    # output gates and MUXB bars
    for gate in output_gates:
        poly(cell, Rect(gate[0], low_bar[0], gate[1], high_bar[1]), "MUXB")
    poly(cell, Rect(muxb_low_pad.x1, low_bar[0], output_gates[1][1], low_bar[1]), "MUXB")
    poly(cell, Rect(muxb_high_pad.x1, high_bar[0], output_gates[1][1], high_bar[1]), "MUXB")

    # restoring inverter wiring
    cell.contact_strip("ndc", tg0_x, *restore_n, "VGND", li_low=-rail)
    cell.contact_strip("pdc", tg0_x, *restore_p, "VPWR", li_high=h + rail)
    cell.paint("ndc", square(mux_x - half, muxb_low), "MUXB")
    cell.paint("pdc", square(mux_x - half, muxb_high), "MUXB")
    for contact_y, pad in ((muxb_low, muxb_low_pad), (muxb_high, muxb_high_pad)):
        cell.paint("li", Rect(mux_x - half - LI_END_ENCLOSURE, contact_y, pad.x1, contact_y + CONTACT), "MUXB")

    # transmission gate wiring; A0 passes through the gate that SB turns on
    data = {"A0": tg0_x, "A1": tg1_x}
    spans = {}
    for net, x in (*data.items(), ("MUX", mux_x)):
        start, _ = cell.contact_strip("ndc", x, *tg_n, net)
        _, end = cell.contact_strip("pdc", x, *tg_p, net)
        spans[x] = (start - LI_END_ENCLOSURE, end + LI_END_ENCLOSURE)
    column_net = {x: net for net, x in data.items()}
    cell.paint("li", Rect(tg0_x - half, spans[tg0_x][0], tg0_x + half, spans[tg0_x][1]), column_net[tg0_x])
    # the right-hand column steps left between the bands to clear the SB contact
    step_left = sb_li.x0 - LI_SPACING - CONTACT
    column = Region([Rect(step_left, spans[tg1_x][0], tg1_x + half, spans[tg1_x][1])])
    notch = Rect(step_left + CONTACT, sb_li.y0 - LI_SPACING, tg1_x + half, sb_li.y1 + LI_SPACING)
    cell.paint("li", column - Region([notch]), column_net[tg1_x])
    cell.paint("li", Rect(mux_x - half, mux_low_cut.y0, mux_x + half, mux_high_cut.y1), "MUX")
    for cut in (mux_low_cut, mux_high_cut):
        cell.paint("li", Rect(cut.x0 - LI_END_ENCLOSURE, cut.y0, mux_x + half, cut.y1), "MUX")

    # select inverter wiring
    start, _ = cell.contact_strip("ndc", sb_x, *select_n, "SB")
    check(start - LI_END_ENCLOSURE >= s_pin[1] + half + LI_SPACING,
          f"MNS (w={width('MNS') / 1000:g} um) brings SB down onto the S pin")
    _, end = cell.contact_strip("pdc", sb_x, *select_p, "SB")
    cell.paint("li", Rect(sb_x - half, start - LI_END_ENCLOSURE, sb_x + half, end + LI_END_ENCLOSURE), "SB")
    cell.paint("li", Rect(sb_li.x0, sb_li.y0, sb_x, sb_li.y1), "SB")

    # output wiring
    for x in (shared_x, outer_x):
        cell.contact_strip("ndc", x, *output_n, "VGND", li_low=-rail)
        cell.contact_strip("pdc", x, *output_p, "VPWR", li_high=h + rail)
    start, _ = cell.contact_strip("ndc", output_x, *output_n, "X")
    _, end = cell.contact_strip("pdc", output_x, *output_p, "X")
    cell.paint("li", Rect(output_x - half, start - LI_END_ENCLOSURE, output_x + half, end + LI_END_ENCLOSURE), "X")

    # pins; the right-hand data pin sits on a pad at the upper transmission gates, S on a pad above its contact
    middle = t.track_y(7)
    pin_points = {tg0_x: (t.track_x(0), middle), tg1_x: (t.track_x(2), t.track_y(8))}
    for port, (net, x) in enumerate(data.items(), 1):
        pin_x, pin_y = pin_points[x]
        cell.paint("li", Rect(min(pin_x, x) - half, pin_y - half, max(pin_x, x) + half, pin_y + half), net)
        cell.pin(net, port, pin_x, pin_y, "input")
    cell.paint("li", Rect(s_pin[0] - half, s_li.y0, s_li.x1, s_pin[1] + half), "S")
    cell.pin("S", 3, *s_pin, "input")
    x_pin = (t.track_x(5), middle)
    cell.paint("li", Rect(output_x - half, x_pin[1] - half, x_pin[0] + half, x_pin[1] + half), "X")
    cell.pin("X", 8, *x_pin, "output")
    cell.rail_labels(vgnd_port=4, vpwr_port=7)
    cell.body_labels(vnb_port=5, vpb_port=6)
    return cell.finish()
