.subckt portage_one A VGND VNB Y
MN0 w=0.42 l=0.15
.ends
