+ w=0.42 l=0.15
.subckt portage_one A VGND VNB Y
.ends
