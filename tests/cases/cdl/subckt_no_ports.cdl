.subckt portage_one
.ends
