* two-input nand, devices split over continuation lines
.SUBCKT portage_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A mid VNB
+ sky130_fd_pr__nfet_01v8 $ lower stack device
+ w=0.65 l=0.15
MN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w = 0.65 l = 0.15 $ spaced equals

MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* comment between a line and its continuation
+ m=2 nf=2
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=1 nf=1
.Ends portage_nand2_1
.global VPWR VGND
.subckt portage_buf_1 A VGND VNB VPB VPWR X
MN0 xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN1 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS
