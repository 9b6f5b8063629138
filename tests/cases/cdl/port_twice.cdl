.subckt portage_one A VGND VNB A
.ends
