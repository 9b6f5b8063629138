.subckt portage_bad y VGND VNB
+ A Y
MN0 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
