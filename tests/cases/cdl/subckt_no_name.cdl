.subckt
.ends
