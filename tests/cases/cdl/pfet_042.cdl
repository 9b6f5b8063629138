.subckt portage_width A VPB VPWR Y
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
