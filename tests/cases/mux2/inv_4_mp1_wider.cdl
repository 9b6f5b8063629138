* portage_inv_4: Y = !A, drive of sky130_fd_sc_hd__inv_4 in two fingers a side
.subckt portage_inv_4 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.2 l=0.15
.ends
