* build/extracted/portage_mux2_4.spice as signoff extract wrote it for the 7-site layout of dea0448
* portage_mux2_4, extracted by Magic
.subckt portage_mux2_4 A0 A1 S VGND VNB VPB VPWR X
X0 A1 sb mux VPB sky130_fd_pr__pfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 VGND muxb X VNB sky130_fd_pr__nfet_01v8 ad=0.299 pd=2.82 as=0.15525 ps=1.42 w=1.15 l=0.15
X2 VPWR S sb VPB sky130_fd_pr__pfet_01v8 ad=0.21075 pd=1.835 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 X muxb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.15525 pd=1.42 as=0.16525 ps=1.485 w=1.15 l=0.15
X4 A1 S mux VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 mux S A0 VPB sky130_fd_pr__pfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X6 VPWR muxb X VPB sky130_fd_pr__pfet_01v8 ad=0.39 pd=3.52 as=0.2025 ps=1.77 w=1.5 l=0.15
X7 X muxb VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2025 pd=1.77 as=0.21075 ps=1.835 w=1.5 l=0.15
X8 VGND S sb VNB sky130_fd_pr__nfet_01v8 ad=0.16525 pd=1.485 as=0.1092 ps=1.36 w=0.42 l=0.15
X9 mux sb A0 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X10 muxb mux VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X11 muxb mux VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.62 as=0.143 ps=1.62 w=0.55 l=0.15
Cw0 A0 S 5.09e-18
Cw1 A0 VGND 5.32e-18
Cw2 A0 VNB 6.318e-17
Cw3 A0 VPB 1.441e-17
Cw4 A0 VPWR 3.57e-18
Cw5 A0 mux 1.1359e-16
Cw6 A0 sb 1.092e-17
Cw7 A1 S 1.352e-17
Cw8 A1 VGND 2.23e-18
Cw9 A1 VNB 1.078e-17
Cw10 A1 VPB 1.178e-17
Cw11 A1 VPWR 3.99e-18
Cw12 A1 mux 1.1412e-16
Cw13 A1 muxb 9.63e-18
Cw14 A1 sb 1.1117e-16
Cw15 S VGND 6.942e-17
Cw16 S VNB 2.7808e-16
Cw17 S VPB 2.5436e-16
Cw18 S VPWR 2.588e-17
Cw19 S X 5.87e-18
Cw20 S mux 7.516e-17
Cw21 S muxb 8.756e-17
Cw22 S sb 1.5683e-16
Cw23 VGND VNB 6.1085e-16
Cw24 VGND VPB 1.869e-17
Cw25 VGND VPWR 5.294e-17
Cw26 VGND X 1.5513e-16
Cw27 VGND mux 4.358e-17
Cw28 VGND muxb 2.8049e-16
Cw29 VGND sb 2.484e-17
Cw30 VNB VPB 1.43424e-15
Cw31 VNB VPWR 5.1476e-16
Cw32 VNB X 2.827e-17
Cw33 VNB mux 1.8572e-16
Cw34 VNB muxb 3.508e-16
Cw35 VNB sb 1.1373e-16
Cw36 VPB VPWR 2.7369e-16
Cw37 VPB X 1.438e-17
Cw38 VPB mux 1.2849e-16
Cw39 VPB muxb 2.9097e-16
Cw40 VPB sb 1.2408e-16
Cw41 VPWR X 1.9471e-16
Cw42 VPWR mux 4.517e-17
Cw43 VPWR muxb 1.9545e-16
Cw44 VPWR sb 3.493e-17
Cw45 X muxb 6.295e-17
Cw46 X sb 1.964e-17
Cw47 mux muxb 3.616e-17
Cw48 mux sb 4.877e-17
Cw49 muxb sb 1.331e-17
.ends portage_mux2_4
