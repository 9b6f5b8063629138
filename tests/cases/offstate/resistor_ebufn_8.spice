* the ports of portage_ebufn_8 with only a 1 Mohm resistor from Z to VGND, for a current known by hand
.subckt portage_ebufn_8 A TE_B VGND VNB VPB VPWR Z
R1 Z VGND 1meg
.ends
