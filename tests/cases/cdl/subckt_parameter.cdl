.subckt portage_one A VGND VNB Y wn=0.42
.ends
