* build/extracted/portage_inv_4.spice as signoff extract wrote it for e574afe
* portage_inv_4, extracted by Magic
.subckt portage_inv_4 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.53 pd=4.53 as=0.28 ps=2.28 w=2 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.53 ps=4.53 w=2 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.3445 pd=3.13 as=0.182 ps=1.58 w=1.3 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.58 as=0.3445 ps=3.13 w=1.3 l=0.15
Cw0 A VGND 6.074e-17
Cw1 A VNB 1.9147e-16
Cw2 A VPB 1.5512e-16
Cw3 A VPWR 8.682e-17
Cw4 A Y 1.1881e-16
Cw5 VGND VNB 4.2457e-16
Cw6 VGND VPB 9.42e-18
Cw7 VGND VPWR 2.451e-17
Cw8 VGND Y 1.5744e-16
Cw9 VNB VPB 7.0118e-16
Cw10 VNB VPWR 3.7472e-16
Cw11 VNB Y 6.612e-17
Cw12 VPB VPWR 1.0248e-16
Cw13 VPB Y 2.465e-17
Cw14 VPWR Y 3.0284e-16
.ends portage_inv_4
