.subckt portage_buf_1 A VGND VNB VPB VPWR X
Xfirst A mid VGND VNB VPB VPWR portage_inv_1
Xsecond mid X VGND VNB VPB VPWR portage_inv_1
.ends
.subckt portage_inv_1 A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
