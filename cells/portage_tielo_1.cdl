* portage_tielo_1: LO = 0 from an nfet whose gate is held high by a pfet that LO turns on
.subckt portage_tielo_1 LO VGND VNB VPB VPWR
MN0 LO HIGH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 HIGH LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
