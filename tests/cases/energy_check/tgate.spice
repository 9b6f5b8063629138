* written for the booking tests: an inverter that drives a pin, and a transmission gate from that pin onto a node that an inverter restores
.subckt drive A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.15 pd=2 as=0.15 ps=2 w=1 l=0.15
Cw0 A Y 1e-16
.ends drive
.subckt tgate D S SB VGND VNB VPB VPWR X
X0 D SB mid VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=1 as=0.06 ps=1 w=0.42 l=0.15
X1 D S mid VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=1 as=0.06 ps=1 w=0.42 l=0.15
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=1 as=0.06 ps=1 w=0.42 l=0.15
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=1 as=0.06 ps=1 w=0.42 l=0.15
Cw0 mid X 2e-16
.ends tgate
