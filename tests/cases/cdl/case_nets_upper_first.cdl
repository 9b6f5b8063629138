* a buffer whose inner net X is its output x to SPICE
.subckt portage_bad A VGND VNB VPB VPWR x
MN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN1 x X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 x X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
