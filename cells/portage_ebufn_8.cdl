* portage_ebufn_8: Z = A while TE_B is low, else high impedance; NAND and NOR gate one output pair, drive of sky130_fd_sc_hd__ebufn_8
.subckt portage_ebufn_8 A TE_B VGND VNB VPB VPWR Z
* enable inverter
MNE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* PGATE = !(A & TE)
MNP0 PGATE A NSTACK VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
MNP1 NSTACK TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
MPP0 PGATE A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MPP1 PGATE TE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* NGATE = !(A | TE_B)
MNN0 NGATE A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNN1 NGATE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPN0 NGATE A PSTACK VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPN1 PSTACK TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output pair, two fingers a side
MNZ0 Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
MNZ1 Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
MPZ0 Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
MPZ1 Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
.ends
