"""portage_inv_4 layout: two gate fingers sharing the output drain."""

from portage.builder import RowCell
from portage.cells import schematic
from portage.geometry import Rect

NAME = "portage_inv_4"
SITES = 3
DIRECTIONS = {"A": "input", "Y": "output", "VPWR": "inout", "VGND": "inout", "VPB": "inout", "VNB": "inout"}
MODEL = ["assign Y = ~A;"]


def build(template=None):
    # the schematic is read, and both fingers a side checked, before anything is drawn
    devices = schematic(NAME, template)
    nfet_width = devices.pair_width("MN0", "MN1")
    pfet_width = devices.pair_width("MP0", "MP1")
    cell = RowCell(NAME, SITES, template=template)
    t = cell.template
    h = cell.height

    # device bands
    n_low = t.length("bands", "ndiff_top") - nfet_width
    n_high = t.length("bands", "ndiff_top")
    p_high = h - 440
    p_low = p_high - pfet_width
    left = t.length("bands", "edge_clearance")
    right = cell.width - left
    gates = ((400, 550), (830, 980))
    for low, high, diff, fet in ((n_low, n_high, "ndiff", "scnfet"), (p_low, p_high, "pdiff", "scpfet")):
        edges = (left, gates[0][0], gates[0][1], gates[1][0], gates[1][1], right)
        for index in range(0, 6, 2):
            cell.paint(diff, Rect(edges[index], low, edges[index + 1], high))
        for x0, x1 in gates:
            cell.paint(fet, Rect(x0, low, x1, high), "A")

    # gate poly and input contact
    y_input = t.track_y(7)
    # npc keeps 135 from the side, so cells abut with npc.2 spacing 0.27
    pad = cell.poly_contact(320, y_input, "A")
    for x0, x1 in gates:
        cell.paint("poly", Rect(x0, n_low - 130, x1, n_low), "A")
        cell.paint("poly", Rect(x0, n_high, x1, p_low), "A")
        cell.paint("poly", Rect(x0, p_high, x1, p_high + 130), "A")
    cell.paint("poly", Rect(pad.x1, pad.y0, gates[1][0], pad.y1), "A")
    cell.paint("li", Rect(145, y_input - 85, 405, y_input + 85), "A")

    # sources to the rails, shared drain to Y
    rail = t.length("rails", "local_width") // 2
    for x in (260, 1120):
        cell.contact_strip("ndc", x, n_low, n_high, "VGND", li_low=-rail)
        cell.contact_strip("pdc", x, p_low, p_high, "VPWR", li_high=h + rail)
    n_start, _ = cell.contact_strip("ndc", 690, n_low, n_high, "Y")
    _, p_end = cell.contact_strip("pdc", 690, p_low, p_high, "Y")
    cell.paint("li", Rect(605, n_start - 80, 775, p_end + 80), "Y")

    # pins
    cell.pin("A", 1, t.track_x(0), y_input, "input")
    cell.pin("Y", 6, t.track_x(1), t.track_y(8), "output")
    cell.rail_labels(vgnd_port=2, vpwr_port=5)
    cell.body_labels(vnb_port=3, vpb_port=4)
    return cell.finish()
