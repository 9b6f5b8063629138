* two nfets in the form of Magic's extraction, the second wrapped onto a continuation line
.subckt probe A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37
+ as=0.0588 ps=0.7 w=0.84 l=0.15
Cw0 A Y 1.2e-17
.ends probe
