* portage_inv_4 schematic in ngspice form (devices as X instances), written from cells/portage_inv_4.cdl
.subckt portage_inv_4 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends
