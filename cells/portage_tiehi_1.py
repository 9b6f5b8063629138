"""portage_tiehi_1 layout."""

from portage import tiecell

NAME = "portage_tiehi_1"
DIRECTIONS = {"HI": "output", "VPWR": "inout", "VGND": "inout", "VPB": "inout", "VNB": "inout"}
MODEL = ["assign HI = 1'b1;"]


def build(template=None):
    return tiecell.draw(NAME, nfet_drain="LOW", pfet_drain="HI", output="HI", track=(0, 8), template=template)
