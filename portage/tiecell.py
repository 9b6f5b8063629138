"""Tie-cell drawing shared by portage_tiehi_1 and portage_tielo_1."""

from portage.builder import RowCell
from portage.cells import schematic
from portage.geometry import Rect

SITES = 3


def draw(name, nfet_drain, pfet_drain, output, track, template=None):
    """A cross-coupled pair: the nfet drain drives the pfet gate and the pfet drain the nfet gate.

    output is the drain net that is the cell's pin, placed on the li1 track point track = (column, row).
    """
    cell = RowCell(name, SITES, template=template)
    t = cell.template
    h = cell.height
    devices = schematic(name, cell.template)
    nfet_width = devices.width("MN0")
    pfet_width = devices.width("MP0")
    rail = t.length("rails", "local_width") // 2
    left = t.length("bands", "edge_clearance")

    # nfet on the left, pfet on the right, drains sharing x = 690
    n_high = t.length("bands", "ndiff_top")
    n_low = n_high - nfet_width
    # the pfet sits high enough for the nfet gate's poly contact to pass below it (licon.9 with psdm.5a)
    p_low = 3250
    p_high = p_low + pfet_width
    nfet_gate, pfet_gate = (400, 550), (830, 980)
    cell.paint("ndiff", Rect(left, n_low, nfet_gate[0], n_high))
    cell.paint("scnfet", Rect(nfet_gate[0], n_low, nfet_gate[1], n_high), pfet_drain)
    cell.paint("ndiff", Rect(nfet_gate[1], n_low, 815, n_high))
    cell.paint("pdiff", Rect(565, p_low, pfet_gate[0], p_high))
    cell.paint("scpfet", Rect(pfet_gate[0], p_low, pfet_gate[1], p_high), nfet_drain)
    cell.paint("pdiff", Rect(pfet_gate[1], p_low, cell.width - left, p_high))

    # sources
    cell.contact_strip("ndc", 260, n_low, n_high, "VGND", li_low=-rail)
    cell.contact_strip("pdc", 1120, p_low, p_high, "VPWR", li_high=h + rail)

    # nfet drain up to the pfet gate contact
    y_low = t.track_y(7)
    start, _ = cell.contact_strip("ndc", 690, n_low, n_high, nfet_drain)
    pad = cell.poly_contact(1060, y_low, nfet_drain)
    cell.paint("poly", Rect(pfet_gate[0], pad.y0, pad.x1, pad.y1), nfet_drain)
    cell.paint("poly", Rect(pfet_gate[0], pad.y1, pfet_gate[1], p_low), nfet_drain)
    cell.paint("poly", Rect(pfet_gate[0], p_high, pfet_gate[1], p_high + 130), nfet_drain)
    cell.paint("li", Rect(605, start - 80, 775, y_low + 85), nfet_drain)
    cell.paint("li", Rect(775, y_low - 85, 1145, y_low + 85), nfet_drain)

    # pfet drain down to the nfet gate contact
    y_high = t.track_y(8)
    _, end = cell.contact_strip("pdc", 690, p_low, p_high, pfet_drain)
    pad = cell.poly_contact(320, y_high, pfet_drain)
    cell.paint("poly", Rect(pad.x0, pad.y0, nfet_gate[1], pad.y1), pfet_drain)
    cell.paint("poly", Rect(nfet_gate[0], n_high, nfet_gate[1], pad.y0), pfet_drain)
    cell.paint("poly", Rect(nfet_gate[0], n_low - 130, nfet_gate[1], n_low), pfet_drain)
    cell.paint("li", Rect(605, y_high - 85, 775, end + 80), pfet_drain)
    cell.paint("li", Rect(145, y_high - 85, 605, y_high + 85), pfet_drain)

    # ports in schematic order
    column, row = track
    cell.pin(output, 1, t.track_x(column), t.track_y(row), "output")
    cell.rail_labels(vgnd_port=2, vpwr_port=5)
    cell.body_labels(vnb_port=3, vpb_port=4)
    return cell.finish()
