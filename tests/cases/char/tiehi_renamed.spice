* portage_tiehi_1 with its output port renamed HIGH, written from cells/portage_tiehi_1.cdl
.subckt portage_tiehi_1 HIGH VGND VNB VPB VPWR
XN0 low HIGH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HIGH low VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
