* portage_tiehi_1 as drawn in its schematic, written from cells/portage_tiehi_1.cdl with the devices as subcircuit calls
.subckt portage_tiehi_1 HI VGND VNB VPB VPWR
XN0 low HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HI low VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
