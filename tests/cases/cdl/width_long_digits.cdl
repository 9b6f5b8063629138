.subckt portage_bad A VGND VNB Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42000000000000000000000000001 l=0.15
.ends
