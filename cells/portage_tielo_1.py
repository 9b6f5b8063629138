"""portage_tielo_1 layout."""

from portage import tiecell

NAME = "portage_tielo_1"
DIRECTIONS = {"LO": "output", "VPWR": "inout", "VGND": "inout", "VPB": "inout", "VNB": "inout"}
MODEL = ["assign LO = 1'b0;"]


def build(template=None):
    return tiecell.draw(NAME, nfet_drain="LO", pfet_drain="HIGH", output="LO", track=(1, 6), template=template)
