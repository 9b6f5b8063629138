* one nfet in the form of Magic's extraction, with one fault for the netlist reader
.subckt probe A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 ps=1.37 w=0.42 l=0.15
.ends probe
