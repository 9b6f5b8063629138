.subckt portage_width A VPWR VPB Y
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.415 l=0.15
.ends
