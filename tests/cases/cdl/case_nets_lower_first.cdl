* two inner nets, mid and MID, that SPICE reads as one
.subckt portage_bad A B VGND VNB VPB VPWR Y
MN0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 MID B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
