.subckt portage_wide A VPB VPWR Y
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.82 l=0.15
.ends
