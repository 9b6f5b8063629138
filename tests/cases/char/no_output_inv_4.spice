* portage_inv_4 with its output port left out, so the arc A to Y names a pin that the netlist lacks
.subckt portage_inv_4 A VGND VNB VPB VPWR
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends
