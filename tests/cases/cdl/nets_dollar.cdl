.subckt portage_tie A$1 VGND VNB VPB VPWR
MN0 A$1 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ name keeps its dollar
.ends
