.subckt portage_bad A VGND VNB Y
MN0 Y A VGND VNB nokit_nfet w=0.42 l=0.15
.ends
