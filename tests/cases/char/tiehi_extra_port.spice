* portage_tiehi_1 with its inner node brought out as a port, written from cells/portage_tiehi_1.cdl
.subckt portage_tiehi_1 HI VGND VNB VPB VPWR LOW
XN0 LOW HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HI LOW VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
