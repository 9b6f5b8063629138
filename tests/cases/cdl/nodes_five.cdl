.subckt portage_bad A VGND VNB Y
X0 Y A VGND VNB VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
