.subckt portage_narrow A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=360000u l=150000u
.ends
