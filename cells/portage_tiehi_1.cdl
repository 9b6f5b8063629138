* portage_tiehi_1: HI = 1 from a pfet whose gate is held low by an nfet that HI turns on
.subckt portage_tiehi_1 HI VGND VNB VPB VPWR
MN0 LOW HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 HI LOW VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
