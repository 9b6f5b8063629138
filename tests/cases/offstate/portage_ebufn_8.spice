* portage_ebufn_8 schematic in ngspice form (devices as X instances), written from cells/portage_ebufn_8.cdl
.subckt portage_ebufn_8 A TE_B VGND VNB VPB VPWR Z
* enable inverter
XNE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* PGATE = !(A & TE)
XNP0 PGATE A NSTACK VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNP1 NSTACK TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPP0 PGATE A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP1 PGATE TE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* NGATE = !(A | TE_B)
XNN0 NGATE A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN1 NGATE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPN0 NGATE A PSTACK VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPN1 PSTACK TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output pair, two fingers a side
XNZ0 Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XNZ1 Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XPZ0 Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
XPZ1 Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
.ends
