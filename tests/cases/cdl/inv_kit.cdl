.subckt portage_inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2e+06u l=150000u
.ends
