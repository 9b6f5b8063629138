* portage_tap_1: VPWR ties the n-well, VGND the substrate; no devices
.subckt portage_tap_1 VGND VPWR
.ends
