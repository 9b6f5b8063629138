"""portage_tap_1 layout: one n-tap under VPWR, one p-tap over VGND."""

from portage.builder import RowCell
from portage.geometry import Rect

NAME = "portage_tap_1"
SITES = 1
LEF_CLASS = "CORE WELLTAP"
DIRECTIONS = {"VPWR": "inout", "VGND": "inout"}
MODEL = []

# licon.7: tap encloses a contact by 0.12 at its ends
TAP_ENCLOSURE = 120
# nsdm and psdm enclose a tap by 0.125
IMPLANT_ENCLOSURE = 125


def build(template=None):
    cell = RowCell(NAME, SITES, kind="tap", template=template)
    t = cell.template
    h = cell.height
    rail = t.length("rails", "local_width") // 2
    x = t.track_x(0)
    half = 85

    # p-tap to VGND, n-tap to VPWR, each inside its own implant
    low, high = t.span("implants", "tap_psdm")[0] + IMPLANT_ENCLOSURE, 1265
    cell.paint("psd", Rect(x - half, low, x + half, high))
    cell.contact_strip("psc", x, low, high, "VGND", enclosure=TAP_ENCLOSURE, li_low=-rail)
    low, high = h - 1340, t.span("implants", "tap_nsdm")[1] - IMPLANT_ENCLOSURE
    cell.paint("nsd", Rect(x - half, low, x + half, high))
    cell.contact_strip("nsc", x, low, high, "VPWR", enclosure=TAP_ENCLOSURE, li_high=h + rail)

    cell.rail_labels(vgnd_port=1, vpwr_port=2)
    return cell.finish()
