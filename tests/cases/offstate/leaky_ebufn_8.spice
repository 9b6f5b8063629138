* a three-state buffer whose pull-down is not gated by the enable: Z is pulled low while A is low and TE_B is high
.subckt portage_ebufn_8 A TE_B VGND VNB VPB VPWR Z
XNE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNP0 PGATE A NSTACK VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNP1 NSTACK TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPP0 PGATE A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP1 PGATE TE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNZ Z AB VGND VNB sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
XPZ Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=2.9 l=0.15
.ends
