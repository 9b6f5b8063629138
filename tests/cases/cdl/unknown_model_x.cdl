.subckt portage_bad A VGND VNB Y
X0 Y A VGND VNB nokit_nfet w=420000u l=150000u
.ends
