.subckt portage_inv_4 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3u l=0.15um
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2u l=0.15u
.ends portage_inv_4
