* portage_mux2_4: X = S ? A1 : A0, transmission-gate core, then two inverters to the drive of sky130_fd_sc_hd__mux2_4
.subckt portage_mux2_4 A0 A1 S VGND VNB VPB VPWR X
* select inverter
MNS SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPS SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* transmission gates onto MUX
MNT0 A0 SB MUX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT0 A0 S MUX VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNT1 A1 S MUX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT1 A1 SB MUX VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* restoring inverter
MNB MUXB MUX VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
MPB MUXB MUX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter, two fingers a side
MNX0 X MUXB VGND VNB sky130_fd_pr__nfet_01v8 w=1.15 l=0.15
MNX1 X MUXB VGND VNB sky130_fd_pr__nfet_01v8 w=1.15 l=0.15
MPX0 X MUXB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
MPX1 X MUXB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends
