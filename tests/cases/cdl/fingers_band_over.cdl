.subckt portage_wide A VGND VNB Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=3.68 l=0.15 nf=2
.ends
