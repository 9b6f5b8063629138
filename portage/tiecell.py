"""Tie-cell drawing shared by portage_tiehi_1 and portage_tielo_1."""

from portage.builder import RowCell
from portage.geometry import Rect

SITES = 3


def draw(name, nfet_drain, pfet_drain, pin, template=None):
    """A cross-coupled pair: the nfet drain drives the pfet gate and the pfet drain the nfet gate."""
    from portage.cells import schematic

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
    p_low = 3250
    p_high = p_low + pfet_width
    nfet_gate, pfet_gate = (400, 550), (830, 980)
    cell.paint("ndiff", Rect(left, n_low, nfet_gate[0], n_high))
    cell.paint("scnfet", Rect(*nfet_gate[:1], n_low, nfet_gate[1], n_high), pfet_drain)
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

    output = pin["name"]
    x, y = pin["at"]
    cell.pin(output, pin["port"], t.track_x(x), t.track_y(y), "output")
    ports = {"VGND": 1, "VNB": 2, "VPB": 3, "VPWR": 4}
    cell.rail_labels(vgnd_port=ports["VGND"], vpwr_port=ports["VPWR"])
    cell.body_labels(vnb_port=ports["VNB"], vpb_port=ports["VPB"])
    return cell.finish()
