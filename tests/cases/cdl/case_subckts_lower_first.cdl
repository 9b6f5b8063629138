.subckt portage_one A VGND VNB Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* a second subckt of the same name in capitals
.SUBCKT PORTAGE_ONE A VGND VNB Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
