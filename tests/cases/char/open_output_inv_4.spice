* portage_inv_4 whose devices drive an inner net, not the Y port, so Y never moves and every measurement fails
.subckt portage_inv_4 A VGND VNB VPB VPWR Y
XN0 YI A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XP0 YI A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
RY Y VGND 1e9
.ends
